import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nanoquad import measure, render, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gm_unit as bench  # noqa: E402

DRIVE = 0.16
FREQUENCY = 1e6


def header(folder):
    path = folder / "header.spice"
    path.write_text(f"{spice.model_library('sky130', 'tt')}\n.temp 27\n.param vdd=1.2\n")
    return path


def test_bench_refuses_to_run_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/gm_unit.py", "dc"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


def test_bench_refuses_an_unknown_corner(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="nokit_corner", SIGNOFF_HEADER=str(header(tmp_path)),
                       SIGNOFF_NETLIST=str(ROOT / "cells/gm_unit.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/gm_unit.py", "dc"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no tail current for corner nokit_corner" in done.stderr


def test_dc_figures_agree_with_a_sine_drive_transient(tmp_path):
    unit = render.load(ROOT / "design/vco.sizing.toml")["gm_unit"]
    paths = {"header": header(tmp_path), "netlist": ROOT / "cells/gm_unit.spice"}

    spice.run(bench.deck_dc(unit, "tt", paths), tmp_path / "dc", "gm_unit_dc")
    curve = spice.table(tmp_path / "dc/gm_unit_dc.txt", 2)
    gm = measure.balance_gm(curve[:, 0], curve[:, 1])
    describing = measure.describing_gm(curve[:, 0], curve[:, 1], DRIVE)
    distortion = measure.hd3(curve[:, 0], curve[:, 1], DRIVE)

    # Second method: a slow sine drive, the output current's Fourier coefficients over its last period.
    # The servo has no dynamics, so the transient holds the tail gate at the level it settles to in DC.
    deck = bench.deck_dc(unit, "tt", paths)
    settled = deck.replace("dc vd -0.25 0.25 0.002", "op\necho \"tail_gate = $&v(vbn)\"").replace("wrdata gm_unit_dc.txt idiff", "")
    text = spice.run(settled, tmp_path / "op", "gm_unit_op")
    gate = spice.values(text, ["tail_gate"], "gm_unit_op")["tail_gate"]
    deck = deck.replace("eservo vbn 0 tail_drain target 200", f"vservo vbn 0 {gate}")
    deck = deck.replace("vd vd 0 dc 0 ac 1", f"vd vd 0 sin(0 {DRIVE} {FREQUENCY:g})")
    deck = deck.replace("dc vd -0.25 0.25 0.002", f"tran 2n {3 / FREQUENCY:g} {2 / FREQUENCY:g} 2n")
    deck = deck.replace("wrdata gm_unit_dc.txt idiff", "linearize idiff\nwrdata gm_unit_tran.txt idiff")
    spice.run(deck, tmp_path / "tran", "gm_unit_tran")
    wave = spice.table(tmp_path / "tran/gm_unit_tran.txt", 2)
    phase = 2 * np.pi * FREQUENCY * wave[:, 0]
    first = 2 * np.mean(wave[:, 1] * np.sin(phase))
    third = 2 * np.mean(wave[:, 1] * np.sin(3 * phase))

    assert gm > 0
    assert first / DRIVE == pytest.approx(describing, rel=0.01)
    assert abs(third / first) == pytest.approx(distortion, abs=0.001)
    assert describing / gm == pytest.approx((first / DRIVE) / gm, rel=0.01)


def test_headroom_listing_agrees_with_direct_probes(tmp_path):
    unit = render.load(ROOT / "design/vco.sizing.toml")["gm_unit"]
    paths = {"header": header(tmp_path), "netlist": ROOT / "cells/gm_unit.spice"}
    deck = bench.deck_op(unit, "tt", paths)
    probes = []
    for device in ("xt2_1", "xb2_1", "xa1_1"):
        model = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8_lvt"
        probes.append(f"let {device}_margin = abs({model}[vds]) - abs({model}[vdsat])")
        probes.append(f'echo "{device}_margin = $&{device}_margin"')
    last = deck.rindex(".endc")
    deck = deck[:last] + "\n".join(probes) + "\n" + deck[last:]
    text = spice.run(deck, tmp_path, "gm_unit_op")

    listing = measure.show_listing((tmp_path / "op_max_4.txt").read_text())
    direct = spice.values(text, [f"{device}_margin" for device in ("xt2_1", "xb2_1", "xa1_1")], "gm_unit_op")
    for device in ("xt2_1", "xb2_1", "xa1_1"):
        rows = dict(listing)[f"m.xdut.{device}.msky130_"]
        parsed = abs(float(rows["vds"])) - abs(float(rows["vdsat"]))
        assert parsed == pytest.approx(direct[f"{device}_margin"], abs=1e-6)
    assert measure.headroom((tmp_path / "op_max_4.txt").read_text(), "m.xdut.")[0] <= min(direct.values()) + 1e-9
