import hashlib
import json

import pytest

from nanoquad import bench, signoff_run
from nanoquad.signoff_run import RunError, SignoffRun

SIZING = "design/vco.sizing.toml"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def stamp(folder, root, sizing=SIZING):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bench.STAMP).write_text(digest(root / sizing) + "\n")


@pytest.fixture
def root(tmp_path):
    """A project whose signoff run is that of its present layout, netlist and sizing."""
    for name, text in (("build/gds/integrator.gds", "layout"), ("cells/integrator.spice", "netlist"),
                       (SIZING, "[gm_unit]\n")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    folder = tmp_path / "build/signoff/vco"
    run = folder / "spec/int_ac/tt"
    stamp(run, tmp_path)
    (run / "command.log").write_text("f_int_mhz = 39.0777\ndc_gain_db = 32.9782\n* a comment line\n")
    for seed in (1, 2, 10):
        stamp(folder / f"spec/int_ac/tt_sample_{seed}", tmp_path)
    report = {"verdict": "OPEN", "checks": {"spec": {"status": "fail"}},
              "inputs": {name: digest(tmp_path / name) for name in ("build/gds/integrator.gds", "cells/integrator.spice")}}
    (folder / "report.json").write_text(json.dumps(report))
    return tmp_path


def rewrite(root, change):
    path = root / "build/signoff/vco/report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_the_present_run_gives_its_figures_and_samples(root):
    run = SignoffRun(root)
    assert run.verdict == "OPEN"
    assert run.figure("int_ac", "tt", "f_int_mhz") == pytest.approx(39.0777)
    assert run.printed("int_ac", "tt") == {"f_int_mhz": 39.0777, "dc_gain_db": 32.9782}
    assert [path.name for path in run.samples("int_ac", "tt")] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_a_missing_report_fails(root):
    (root / "build/signoff/vco/report.json").unlink()
    with pytest.raises(RunError, match="report.json is missing; `make signoff` writes it"):
        SignoffRun(root)


def test_a_garbled_report_fails(root):
    (root / "build/signoff/vco/report.json").write_text('{"verdict": "OPEN", ')
    with pytest.raises(RunError, match="garbled report"):
        SignoffRun(root)


@pytest.mark.parametrize("section", ["verdict", "inputs", "checks"])
def test_a_report_without_a_section_fails(root, section):
    rewrite(root, lambda report: report.pop(section))
    with pytest.raises(RunError, match=f"has no {section} section"):
        SignoffRun(root)


def test_a_report_whose_benches_did_not_run_fails(root):
    rewrite(root, lambda report: report["checks"].pop("spec"))
    with pytest.raises(RunError, match="no spec check"):
        SignoffRun(root)


def test_a_report_that_names_no_layout_fails(root):
    rewrite(root, lambda report: report["inputs"].pop("build/gds/integrator.gds"))
    with pytest.raises(RunError, match="names no layout"):
        SignoffRun(root)


@pytest.mark.parametrize("name", ["build/gds/integrator.gds", "cells/integrator.spice"])
def test_a_report_of_another_layout_or_netlist_fails(root, name):
    (root / name).write_text("changed after the run")
    with pytest.raises(RunError, match=f"made from another {name}"):
        SignoffRun(root)


def test_a_report_whose_input_is_gone_fails(root):
    (root / "cells/integrator.spice").unlink()
    with pytest.raises(RunError, match="which is gone"):
        SignoffRun(root)


def test_a_run_of_another_sizing_fails(root):
    (root / SIZING).write_text("[gm_unit]\nratio = 8\n")
    run = SignoffRun(root)
    with pytest.raises(RunError, match="simulated from another sizing"):
        run.printed("int_ac", "tt")
    with pytest.raises(RunError, match="simulated from another sizing"):
        run.samples("int_ac", "tt")


def test_a_run_folder_without_its_stamp_fails(root):
    (root / "build/signoff/vco/spec/int_ac/tt" / bench.STAMP).unlink()
    with pytest.raises(RunError, match="records no sizing"):
        SignoffRun(root).printed("int_ac", "tt")


def test_a_figure_that_the_run_lacks_fails(root):
    with pytest.raises(RunError, match="printed no phase_40mhz_deg at tt"):
        SignoffRun(root).figure("int_ac", "tt", "phase_40mhz_deg")


def test_a_bench_that_did_not_run_at_a_corner_fails(root):
    with pytest.raises(RunError, match="bench int_ac did not run at ss_hot_low"):
        SignoffRun(root).printed("int_ac", "ss_hot_low")


def test_a_garbled_figure_fails(root):
    (root / "build/signoff/vco/spec/int_ac/tt/command.log").write_text("f_int_mhz = 39.1MHz\n")
    with pytest.raises(RunError, match="cannot read 'f_int_mhz = 39.1MHz'"):
        SignoffRun(root).printed("int_ac", "tt")


def test_a_missing_log_fails(root):
    (root / "build/signoff/vco/spec/int_ac/tt/command.log").unlink()
    with pytest.raises(RunError, match="command.log is missing"):
        signoff_run.printed(root / "build/signoff/vco/spec/int_ac/tt/command.log")


def test_a_command_bench_stamps_its_folder_with_the_sizing(tmp_path, monkeypatch):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[gm_unit]\n")
    monkeypatch.setattr(bench.render, "load", lambda path: {"gm_unit": {"tail_ua_40mhz": {"tt": 6.0},
                                                                        "tail_ua_max": {"tt": 12.0}}})
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: "")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    bench.main("integrator", {"ac": lambda sizing, corner, paths: "* deck\n"}, ["ac", "--sizing", str(sizing)])
    assert (tmp_path / bench.STAMP).read_text().strip() == digest(sizing)
