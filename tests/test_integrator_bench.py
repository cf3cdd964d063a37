import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nanoquad import measure, render, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import integrator as bench  # noqa: E402
import integrator_sine_post as sine_post  # noqa: E402

CELLS = ("gm_unit", "node_load", "loss_trim", "integrator")


def header(folder, process="tt", temp=27, vdd=1.2):
    path = folder / "header.spice"
    path.write_text(f"{spice.model_library('sky130', process)}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def schematic(folder, text=None):
    path = folder / "cells.spice"
    path.write_text(text if text is not None else "\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS))
    return path


def environment(folder, corner="tt"):
    return dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(header(folder)),
                SIGNOFF_NETLIST=str(schematic(folder)), SIGNOFF_DIR=str(folder))


# BENCH SCRIPT

def test_bench_refuses_to_run_outside_signoff():
    outside = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/integrator.py", "ac"], cwd=ROOT, env=outside,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


def test_bench_refuses_an_unknown_corner(tmp_path):
    done = subprocess.run([sys.executable, "benches/integrator.py", "op"], cwd=ROOT,
                          env=environment(tmp_path, "nokit_corner"), capture_output=True, text=True)
    assert done.returncode != 0
    assert "no tail current for corner nokit_corner" in done.stderr


def test_bench_fails_when_ngspice_fails(tmp_path):
    env = environment(tmp_path)
    schematic(tmp_path, (ROOT / "cells/gm_unit.spice").read_text())
    done = subprocess.run([sys.executable, "benches/integrator.py", "ac"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "integrator_ac.sp" in done.stderr


# TRANSIENT DECKS

def tran_line(deck):
    found = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert len(found) == 1, deck
    return [float(word) for word in found[0]]


def test_sine_deck_records_whole_periods_in_whole_steps():
    sizing = render.load(ROOT / "design/vco.sizing.toml")
    step, stop, largest = tran_line(bench.deck_sine(sizing, "tt", {"header": "h", "netlist": "n"}))
    period = 1 / bench.SINE_HZ
    assert isinstance(bench.SINE_STEPS, int)
    assert step == largest == pytest.approx(period / bench.SINE_STEPS, rel=1e-6)
    assert stop / period == pytest.approx(bench.SINE_PERIODS, rel=1e-9)
    assert bench.SINE_PERIODS > sine_post.MEASURED_PERIODS


# COMMON-MODE LOOP AGAINST TIAN'S PROBE

def test_common_mode_loop_agrees_with_a_probe_at_the_load_gates(tmp_path):
    sizing = render.load(ROOT / "design/vco.sizing.toml")
    paths = {"header": header(tmp_path), "netlist": schematic(tmp_path), "dir": tmp_path}
    spice.run(bench.deck_ac(sizing, "tt", paths), tmp_path, "integrator_ac")
    frequency, (follow,) = measure.read_ac(tmp_path / "integrator_cm.txt")
    closed = measure.follower_loop_gain(follow)

    # Second method: Tian's probe where the amplifier's output G meets the load gates and the
    # Miller capacitors, so that every path round the loop crosses it.
    load = (ROOT / "cells/node_load.spice").read_text()
    broken = load.replace(" G VDD VDD ", " GL VDD VDD ").replace(" OUTP G ", " OUTP GL ").replace(" OUTN G ", " OUTN GL ")
    assert broken.count(" GL ") == 2 * sizing["node_load"]["load_fingers"] + 2
    broken = broken.replace(".ends node_load", "vprobe G GL dc 0 ac 1\niprobe GL 0 dc 0 ac 0\n.ends node_load")
    cells = "\n".join([(ROOT / "cells/gm_unit.spice").read_text(), broken, (ROOT / "cells/loss_trim.spice").read_text(),
                       (ROOT / "cells/integrator.spice").read_text()])
    probe = tmp_path / "probe"
    probe.mkdir()
    paths = {"header": header(probe), "netlist": schematic(probe, cells), "dir": probe}
    deck = bench.deck_ac(sizing, "tt", paths)
    control = deck[deck.index(".control"):]
    deck = deck.replace(control, f""".control
alter rdamp = {bench.DAMP_OHM:g}
ac dec 50 1k 10g
wrdata tian_voltage.txt v(xdut.xl.gl) i(v.xdut.xl.vprobe)
alter @v.xdut.xl.vprobe[acmag] = 0
alter @i.xdut.xl.iprobe[acmag] = 1
ac dec 50 1k 10g
wrdata tian_current.txt v(xdut.xl.gl) i(v.xdut.xl.vprobe)
.endc
.end
""")
    spice.run(deck, probe, "tian")
    tian_frequency, (v1, i1) = measure.read_ac(probe / "tian_voltage.txt", 2)
    _, (v2, i2) = measure.read_ac(probe / "tian_current.txt", 2)
    probed = measure.tian_loop_gain(v1, i1, v2, i2)

    assert measure.phase_margin(frequency, closed) == pytest.approx(measure.phase_margin(tian_frequency, probed), abs=2)
    assert measure.integration_frequency(frequency, closed) == pytest.approx(
        measure.integration_frequency(tian_frequency, probed), rel=0.05)


# AC POST

A0 = 32.0
POLE_HZ = 1.3e6
LOOP_DC = 1000.0
LOOP_POLES_HZ = (3e3, 5e6)


NODE_US, NODE_FF = -1.5, 300.0


def response_files(folder, frequency=None):
    frequency = np.logspace(3, 10, 351) if frequency is None else frequency
    gain = -A0 / (1 + 1j * frequency / POLE_HZ)
    loop = LOOP_DC / ((1 + 1j * frequency / LOOP_POLES_HZ[0]) * (1 + 1j * frequency / LOOP_POLES_HZ[1]))
    follow = loop / (1 + loop)
    for name, vector in (("integrator_diff.txt", gain), ("integrator_cm.txt", follow)):
        rows = [f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, vector)]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "integrator_op.txt").write_text("output_p = 0.7461\noutput_n = 0.7441\nreference = 0.7400\n")
    node = np.array([39.9e6, 40e6, 40.1e6])
    admittance = NODE_US * 1e-6 + 2j * np.pi * node * NODE_FF * 1e-15
    (folder / "integrator_node.txt").write_text("\n".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}"
                                                         for f, v in zip(node, admittance)) + "\n")


def post(folder):
    return subprocess.run([sys.executable, "benches/integrator_ac_post.py"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if not line.startswith("*")}


def test_ac_post_against_hand_values(tmp_path):
    response_files(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # Single-pole integrator: |gain| = 1 at POLE sqrt(A0^2 - 1); inverting, so the phase sits
    # near +90 and the loss leads by 90 - atan(40 MHz / POLE).
    assert found["f_int_mhz"] == pytest.approx(POLE_HZ * math.sqrt(A0 ** 2 - 1) / 1e6, rel=2e-3)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.01)
    assert found["phase_40mhz_deg"] == pytest.approx(90 - math.degrees(math.atan(40e6 / POLE_HZ)), abs=0.02)

    # Two-pole loop: the unity crossing solved from |T| = 1, then 180 less both poles' lags.
    crossing = np.sqrt((-(LOOP_POLES_HZ[0] ** 2 + LOOP_POLES_HZ[1] ** 2)
                        + np.sqrt((LOOP_POLES_HZ[0] ** 2 + LOOP_POLES_HZ[1] ** 2) ** 2
                                  + 4 * (LOOP_DC ** 2 - 1) * (LOOP_POLES_HZ[0] * LOOP_POLES_HZ[1]) ** 2)) / 2)
    margin = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in LOOP_POLES_HZ)
    assert found["cm_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["cm_error_mv"] == pytest.approx(5.1, abs=1e-6)
    assert found["net_conductance_us"] == pytest.approx(NODE_US, rel=1e-6)
    assert found["node_capacitance_ff"] == pytest.approx(NODE_FF, rel=1e-6)
    assert found["net_conductance_pct"] == pytest.approx(100 * NODE_US * 1e-6 / (2 * math.pi * 40e6 * NODE_FF * 1e-15),
                                                         rel=1e-5)


def test_ac_post_reads_a_low_common_mode_as_a_positive_error(tmp_path):
    response_files(tmp_path)
    (tmp_path / "integrator_op.txt").write_text("output_p = 0.7300\noutput_n = 0.7320\nreference = 0.7400\n")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["cm_error_mv"] == pytest.approx(9.0, abs=1e-6)


@pytest.mark.parametrize("name", ["integrator_diff.txt", "integrator_cm.txt", "integrator_op.txt",
                                  "integrator_node.txt"])
def test_ac_post_missing_file(tmp_path, name):
    response_files(tmp_path)
    (tmp_path / name).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("integrator_ac_post: ")


@pytest.mark.parametrize("damage", ["nan", "text", "short"])
def test_ac_post_garbled_response(tmp_path, damage):
    response_files(tmp_path)
    path = tmp_path / "integrator_diff.txt"
    lines = path.read_text().splitlines()
    lines[10] = {"nan": "1e4 nan 0", "text": "1e4 x y", "short": "1e4 1.0"}[damage]
    path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_ac_post_refuses_a_sweep_that_never_crosses(tmp_path):
    response_files(tmp_path, np.logspace(3, 6, 100))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "never falls through 1" in done.stderr
