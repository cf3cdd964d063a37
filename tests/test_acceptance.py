import json
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from nanoquad import measure, spice, tables
from nanoquad.signoff_run import RunError, SignoffRun, printed

ROOT = Path(__file__).resolve().parents[1]
PREDICTIONS = ROOT / "build/predictions/vco.json"
# The schematic runs, which `signoff run` does not make; the extracted figures are read from that run
SCHEMATIC = {"int_ac": ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high"),
             "int_op": ("ss_cold_low", "ss_hot_low", "ff_hot_low"),
             "gm_ac": ("tt", "ss_hot_low", "ff_cold_high")}
EXTRACTED = {"int_ac": ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high"), "gm_ac": ("tt", "ss_hot_low", "ff_cold_high"),
             "int_quad": ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low"), "int_sine": ("tt", "ss_hot_low"),
             "trim_dc": ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")}
CONDUCTANCE_CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high")
FREQUENCY_CORNERS = ("tt", "ss_cold_low", "ss_hot_low")
PHASE_CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
DEVICE_CORNERS = ("tt", "ss_cold_low", "ss_hot_low")

# Instance names of the integrator under the bench's xdut, and the tool's device each one is
GROUPS = {
    "input": r"xg\d+\.x[ab]\d_\d+", "tail": r"xg\d+\.xt\d_\d+", "load": r"xl\.xl[pn]_\d+",
    "sense": r"xl\.x[sr][pn]_\d+", "sense_tail": r"xl\.xt[ab]_\d+", "mirror_diode": r"xl\.xd[sf]_\d+",
    "mirror_to_g": r"xl\.xms_\d+", "mirror_to_m": r"xl\.xmf_\d+", "sink_diode": r"xl\.xdm_\d+",
    "sink_from_g": r"xl\.xmm_\d+", "trim_input": r"xt\.x[ab]\d_\d+", "trim_tail": r"xt\.xt\d_\d+",
}

# Listed misses: each case with the figure it gave, kept in and expected to fail until the design changes
MISSES = {
    "headroom-load-ff_hot_low": "tool 126.2 mV against the bench's 113.5 mV at IABC max (signoff/pending)",
}


def case(name):
    if name in MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
    return name


def simulate(bench, corners, folder, workers=1, schematic=True):
    """One bench on the schematic netlists (or the extracted ones) at these corners, without its Monte Carlo
    rows; the figures that it printed and the run folder at each corner."""
    command = ["signoff", "sim", "signoff/vco.toml", bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(workers), "--out", str(folder)] + (["--schematic"] if schematic else [])
    # signoff sim exits non-zero when a row misses, which the integrator's pending rows do, so the
    # run is judged by the figures it left
    # The benches run under this interpreter's environment, as `make test` gives them the venv
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    found = {}
    for corner in corners:
        run = folder / "spec" / bench / corner
        try:
            found[corner] = printed(run / "command.log"), run
        except RunError as error:
            raise AssertionError(f"{' '.join(command)} failed ({error}):\n{done.stdout[-2000:]}"
                                 f"{done.stderr[-2000:]}") from None
    return found


@pytest.fixture(scope="module")
def predictions():
    if not PREDICTIONS.is_file():
        raise AssertionError(f"{PREDICTIONS} is missing; `make size` writes it")
    return json.loads(PREDICTIONS.read_text())["corners"]


@pytest.fixture(scope="module")
def signed():
    return SignoffRun(ROOT)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, signed):
    """(bench, netlist, corner) -> the figures printed and the run folder: the schematic runs of this
    module, and the extracted ones of the same commit's `signoff run`."""
    folder = tmp_path_factory.mktemp("acceptance")
    with ThreadPoolExecutor(max_workers=tables.workers_allowed(2)) as pool:
        runs = {(bench, "schematic", corner): pool.submit(simulate, bench, (corner,), folder / f"{bench}_{corner}")
                for bench, corners in SCHEMATIC.items() for corner in corners}
        found = {run: future.result()[run[2]] for run, future in runs.items()}
    for bench, corners in EXTRACTED.items():
        for corner in corners:
            found[bench, "layout", corner] = signed.printed(bench, corner), signed.run_folder(bench, corner)
    return found


# Each figure of int_ac: the bench's figure, the tool's figure, the tolerance and the corners it is held at
FIGURES = {
    "frequency": ("f_int_mhz", "f_int_mhz", {"rel": 0.10}, FREQUENCY_CORNERS),
    "phase": ("phase_40mhz_deg", "phase_40mhz_deg", {"abs": 0.2}, PHASE_CORNERS),
}


@pytest.mark.parametrize("name", [case(f"{figure}-{netlist}-{corner}") for figure, (*_, corners) in FIGURES.items()
                                  for netlist in ("schematic", "layout") for corner in corners])
def test_integrator_against_int_ac(predictions, simulated, name):
    figure, netlist, corner = name.split("-")
    row, key, tolerance, _ = FIGURES[figure]
    measured = simulated["int_ac", netlist, corner][0][row]
    predicted = predictions[corner][key]["schematic" if netlist == "schematic" else "extracted"]
    assert predicted == pytest.approx(measured, **tolerance), \
        f"the tool's {figure} {predicted:+.3f} against the bench's {measured:+.3f}"


@pytest.mark.parametrize("corner", FREQUENCY_CORNERS)
def test_extracted_integration_frequency_within_3_percent(predictions, simulated, corner):
    measured = simulated["int_ac", "layout", corner][0]["f_int_mhz"]
    predicted = predictions[corner]["f_int_mhz"]["extracted"]
    assert predicted == pytest.approx(measured, rel=0.03), \
        f"the tool's f_int {predicted:.2f} MHz against the loaded extracted bench's {measured:.2f} MHz"


@pytest.mark.parametrize("netlist", ["schematic", "layout"])
@pytest.mark.parametrize("corner", PHASE_CORNERS)
def test_gm_unit_phase_against_gm_ac(predictions, simulated, netlist, corner):
    measured = simulated["gm_ac", netlist, corner][0]["phase_40mhz_deg"]
    predicted = predictions[corner]["gm_unit"]["phase_40mhz_deg"]["schematic" if netlist == "schematic" else "extracted"]
    assert predicted == pytest.approx(measured, abs=0.2), \
        f"the tool's gm_unit phase {predicted:+.3f} against the bench's {measured:+.3f} degrees"


def devices(listing):
    found = {group: [] for group in GROUPS}
    for name, values in measure.listing_values(listing.read_text(), ("id", "gm"), str(listing)).items():
        match = re.fullmatch(r"m\.xdut\.(.+)\.m\w+", name)
        if not match:
            continue
        for group, pattern in GROUPS.items():
            if re.fullmatch(pattern, match.group(1)):
                found[group].append(values)
    return found


@pytest.mark.parametrize("corner", DEVICE_CORNERS)
@pytest.mark.parametrize("group", list(GROUPS))
def test_gm_and_id_of_every_biased_device_within_10_percent(predictions, simulated, corner, group):
    _, folder = simulated["int_ac", "schematic", corner]
    found = devices(folder / "integrator_devices.txt")[group]
    assert found, f"no {group} device in the listing"
    tool = predictions[corner]["devices"][group]
    for values in found:
        assert abs(values["id"]) * 1e6 == pytest.approx(tool["id_ua"], rel=0.10), "id"
        assert values["gm"] * 1e6 == pytest.approx(tool["gm_us"], rel=0.10), "gm"


@pytest.mark.parametrize("name", [case(f"conductance-{netlist}-{corner}") for netlist in ("schematic", "layout")
                                  for corner in CONDUCTANCE_CORNERS])
def test_net_conductance_at_40mhz_within_half_a_percent_of_gm(predictions, simulated, name):
    _, netlist, corner = name.split("-")
    frequency, (admittance,) = measure.read_ac(simulated["int_ac", netlist, corner][1] / "integrator_node.txt")
    measured = measure.node_admittance(frequency, admittance, 40e6)[0] * 1e6
    found = predictions[corner]["node"]["40mhz"]["balance"]
    # The schematic node has none of what the layout adds
    tool = found["net"] - (found["layout"] if netlist == "schematic" else 0.0)
    assert tool == pytest.approx(measured, abs=0.005 * found["g_us"]), \
        f"the tool's net conductance {tool:+.2f} uS against the bench's {measured:+.2f} uS"


def test_the_mismatch_line_against_the_monte_carlo_of_int_ac(predictions, signed):
    samples = signed.samples("int_ac", "tt")
    assert len(samples) == 40, f"{len(samples)} Monte Carlo samples of int_ac at tt, against 40"
    values = []
    for path in samples:
        frequency, (admittance,) = measure.read_ac(path / "integrator_node.txt")
        values.append(measure.node_admittance(frequency, admittance, 40e6)[0] * 1e6)
    sigma = statistics.stdev(values)
    tool = predictions["tt"]["node_mismatch"]["sigma_us"]
    # 19 times in 20 a 40-sample sigma lies within 1.96 / sqrt(2 * 39), 22%, of the one it samples
    assert sigma == pytest.approx(tool, rel=0.22), \
        f"the 40 samples' sigma {sigma:.3f} uS against the tool's mismatch line of {tool:.3f} uS"


@pytest.mark.parametrize("name", [case(f"fundamental-{corner}") for corner in ("tt", "ss_hot_low")])
def test_net_conductance_at_160mv_within_half_a_percent_of_gm(predictions, simulated, name):
    corner = name.split("-")[1]
    data = spice.table(simulated["int_sine", "layout", corner][1] / "integrator_sine.txt", 4)
    # i(vdrive) runs from OUTP through the source, against the node's own current
    measured = -measure.in_phase_conductance(data[:, 0], data[:, 1], data[:, 3], 40e6, 8)[0] * 1e6
    found = predictions[corner]["node"]["40mhz"]["160mv"]
    assert found["net"] == pytest.approx(measured, abs=0.005 * found["g_us"]), \
        f"the tool's conductance at 160 mV {found['net']:+.2f} uS against the sine drive's {measured:+.2f} uS"


@pytest.mark.parametrize("name", [case(f"quadrature-{corner}") for corner in
                                  ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")])
def test_quadrature_against_int_quad(predictions, simulated, name):
    corner = name.split("-")[1]
    measured = simulated["int_quad", "layout", corner][0]["quadrature_deg"]
    predicted = predictions[corner]["quadrature_deg"]["balance"]
    assert predicted == pytest.approx(measured, abs=0.3), \
        f"the tool's theta_A - phi1 {predicted:+.2f} against the bench's {measured:+.2f} degrees"


@pytest.mark.parametrize("corner", ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low"))
def test_trim_describing_function_within_2_percent(predictions, simulated, corner):
    measured = simulated["trim_dc", "layout", corner][0]["g_ratio_160mv"]
    predicted = predictions[corner]["loss_trim"]["g_ratio_160mv"]
    assert predicted == pytest.approx(measured, abs=0.02), \
        f"the tool's Gm(160 mV)/gm {predicted:.3f} against the bench's {measured:.3f}"


def test_node_loss_against_the_dc_gain(predictions, simulated):
    measured = simulated["int_ac", "schematic", "tt"][0]["dc_gain_db"]
    predicted = predictions["tt"]["dc_gain_db"]
    # At the same transconductance the loss goes as the inverse of the gain
    assert 10 ** ((measured - predicted) / 20) == pytest.approx(1.0, rel=0.20)


def least(folder, pattern):
    margins = []
    for listing in sorted(folder.glob("op_max_*.txt")):
        values = measure.listing_values(listing.read_text(), ("vds", "vdsat"), str(listing))
        margins += [abs(v["vds"]) - abs(v["vdsat"]) for name, v in values.items()
                    if re.fullmatch(rf"m\.xdut\.{pattern}\.m\w+", name)]
    assert margins, f"{folder}: no device matches {pattern}"
    return min(margins) * 1e3


@pytest.mark.parametrize("name", [case(f"headroom-{group}-{corner}") for group in ("load", "tail")
                                  for corner in ("ss_cold_low", "ss_hot_low", "ff_hot_low")])
def test_load_and_tail_headroom_at_iabc_max_within_10_mv(predictions, simulated, name):
    _, group, corner = name.split("-")
    _, folder = simulated["int_op", "schematic", corner]
    predicted = predictions[corner]["window"]["max"]["window_mv"] if group == "load" \
        else predictions[corner]["tail_headroom_max_mv"]
    measured = least(folder, GROUPS[group])
    assert predicted == pytest.approx(measured, abs=10), \
        f"the tool's {group} headroom {predicted:.1f} mV against the bench's {measured:.1f} mV"
