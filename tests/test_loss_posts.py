import math

import numpy as np
import pytest

from nanoquad import measure

from test_posts import figures, post

# LOSS_TRIM DC POST

SCALE, TAIL = 0.06, 2e-6  # 2nVt and the tail current of an ideal tanh pair


def write_curve(folder, slope_sign=1.0, name="loss_trim_dc.txt"):
    voltage = np.round(np.linspace(-0.25, 0.25, 251), 9)
    current = slope_sign * TAIL * np.tanh(voltage / SCALE)
    (folder / name).write_text("\n".join(f"{v:.9e} {i:.9e}" for v, i in zip(voltage, current)) + "\n")


def test_trim_post_gives_half_the_slope_as_a_negative_conductance(tmp_path):
    write_curve(tmp_path)
    done = post("loss_trim_dc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["conductance_us"] == pytest.approx(-TAIL / SCALE / 2 * 1e6, rel=1e-3)
    for millivolts in (115, 160):
        amplitude = millivolts / 1e3
        theta = np.linspace(0, 2 * np.pi, 20001)[:-1]
        fundamental = 2 * np.mean(TAIL * np.tanh(amplitude * np.sin(theta) / SCALE) * np.sin(theta))
        assert found[f"g_ratio_{millivolts}mv"] == pytest.approx(fundamental / amplitude / (TAIL / SCALE), rel=1e-3)


def test_trim_post_refuses_a_positive_conductance(tmp_path):
    write_curve(tmp_path, -1.0)
    done = post("loss_trim_dc_post.py", tmp_path)
    assert done.returncode != 0
    assert "a positive conductance" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("damage", ["missing", "garbled", "short sweep"])
def test_trim_post_refuses_a_damaged_curve(tmp_path, damage):
    if damage != "missing":
        write_curve(tmp_path)
        lines = (tmp_path / "loss_trim_dc.txt").read_text().splitlines()
        text = "\n".join(lines[:100] + ["0.0 nan?"] + lines[101:]) if damage == "garbled" else "\n".join(lines[60:190])
        (tmp_path / "loss_trim_dc.txt").write_text(text)
    done = post("loss_trim_dc_post.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# NODE ADMITTANCE

def test_node_admittance_reads_a_known_node():
    frequency = np.array([39.9e6, 40e6, 40.1e6])
    admittance = -1.5e-6 + 1j * 2 * np.pi * frequency * 300e-15
    conductance, capacitance = measure.node_admittance(frequency, admittance, 40e6)
    assert conductance == pytest.approx(-1.5e-6, rel=1e-9)
    assert capacitance == pytest.approx(300e-15, rel=1e-9)


def test_node_admittance_refuses_an_inductive_node_and_a_frequency_outside():
    frequency = np.array([39.9e6, 40.1e6])
    with pytest.raises(measure.MeasureError, match="not capacitive"):
        measure.node_admittance(frequency, np.array([1e-6 - 1e-6j, 1e-6 - 1e-6j]), 40e6)
    with pytest.raises(measure.MeasureError, match="outside the samples"):
        measure.node_admittance(frequency, np.array([1e-6 + 1e-6j, 1e-6 + 1e-6j]), 41e6)


# SINE DRIVE

def sine_case(conductance, capacitance, periods=12, harmonic=0.0):
    frequency = 40e6
    time = np.linspace(0, periods / frequency, periods * 200 + 1)
    drive = 0.16 * np.sin(2 * np.pi * frequency * time)
    current = (conductance * drive + capacitance * 0.16 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
               + harmonic * np.sin(6 * np.pi * frequency * time))
    return time, drive, current


@pytest.mark.parametrize("conductance", [-2.9e-6, 1.3e-6])
def test_in_phase_conductance_of_a_known_node_with_a_third_harmonic(conductance):
    found = measure.in_phase_conductance(*sine_case(conductance, 300e-15, harmonic=2e-8), 40e6, 8)
    assert found[0] == pytest.approx(conductance, rel=1e-3)
    assert found[1] == pytest.approx(300e-15, rel=1e-3)


def test_in_phase_conductance_refuses_a_short_record():
    with pytest.raises(measure.MeasureError, match="fewer than 8 periods"):
        measure.in_phase_conductance(*sine_case(1e-6, 300e-15, periods=6), 40e6, 8)


def test_sine_post_turns_the_source_current_into_the_node_conductance(tmp_path):
    time, drive, current = sine_case(1.3e-6, 300e-15)
    # i(vdrive) flows out of OUTP through the source, so it is the node's current with its sign turned
    rows = [f"{t:.12e} {v:.9e} {t:.12e} {-i:.9e}" for t, v, i in zip(time, drive, current)]
    (tmp_path / "integrator_sine.txt").write_text("\n".join(rows) + "\n")
    done = post("integrator_sine_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["net_conductance_160mv_us"] == pytest.approx(1.3, rel=1e-3)
    assert found["net_conductance_160mv_pct"] == pytest.approx(100 * 1.3e-6 / (2 * math.pi * 40e6 * 300e-15), rel=1e-3)


def test_sine_post_refuses_a_missing_file(tmp_path):
    done = post("integrator_sine_post.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
