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
    deck = deck.replace("vd vd 0 0", f"vd vd 0 sin(0 {DRIVE} {FREQUENCY:g})")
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
