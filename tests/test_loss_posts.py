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


# SETTLING FROM EN

def first_order(tau, start=20e-9, step=-0.45, record=3e-6, points=3001, level=1.2):
    time = np.linspace(0, record, points)
    signal = level + step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, signal


@pytest.mark.parametrize("tau", [50e-9, 120e-9])
def test_settling_of_a_first_order_step_against_its_closed_form(tau):
    time, signal = first_order(tau)
    # |step| exp(-t / tau) = tolerance
    expected = tau * math.log(0.45 / 0.005)
    assert measure.settling_time(time, signal, 20e-9, 0.005, 300e-9, 0.001) == pytest.approx(expected, abs=2e-9)


def test_a_signal_still_moving_at_the_end_is_given_the_whole_record():
    time, signal = first_order(2e-6)
    assert measure.settling_time(time, signal, 20e-9, 0.005, 300e-9, 0.001) == pytest.approx(3e-6 - 20e-9)


@pytest.mark.parametrize("drift, settled", [(0.9e-3, True), (1.1e-3, False)])
def test_a_drift_just_inside_and_just_past_the_flatness_over_the_final_span(drift, settled):
    # settled at 0.52 us, then a ramp that moves the signal by drift over the last 300 ns
    time, signal = first_order(100e-9)
    signal = signal - drift * np.clip((time - 2.7e-6) / 300e-9, 0, None)
    found = measure.settling_time(time, signal, 20e-9, 0.005, 300e-9, 0.001)
    assert (found < 1e-6) == settled
    if not settled:
        assert found == pytest.approx(3e-6 - 20e-9)


def test_a_slow_drift_that_never_reaches_its_level_is_not_settled():
    # ff_hot_low's kind of start: 24 mV in 3 us towards a level 380 mV away
    time = np.linspace(0, 3e-6, 3001)
    signal = 1.08 - 0.008 * time / 1e-6
    assert measure.settling_time(time, signal, 20e-9, 0.005, 300e-9, 0.001) == pytest.approx(3e-6 - 20e-9)


def test_a_late_excursion_counts_against_settling():
    time, signal = first_order(50e-9)
    signal[(time > 1.0e-6) & (time < 1.1e-6)] += 0.01
    assert measure.settling_time(time, signal, 20e-9, 0.005, 300e-9, 0.001) == pytest.approx(1.1e-6 - 20e-9, abs=2e-9)


@pytest.mark.parametrize("start, tolerance, span", [(2.8e-6, 0.005, 300e-9), (20e-9, 0.0, 300e-9),
                                                    (20e-9, 0.005, -1e-9), (float("nan"), 0.005, 300e-9)])
def test_settling_refuses_a_window_it_cannot_judge(start, tolerance, span):
    time, signal = first_order(50e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, start, tolerance, span, 0.001)


def write_en(folder, tau, offset=0.004):
    time, common = first_order(tau)
    reference = np.full_like(time, 0.75 - offset)
    (folder / "integrator_en.txt").write_text("\n".join(f"{t:.9e} {c:.9e} {t:.9e} {r:.9e}"
                                                        for t, c, r in zip(time, common, reference)) + "\n")


@pytest.mark.parametrize("tau, code", [(100e-9, "met"), (115e-9, "missed")])
def test_en_post_just_inside_and_just_past_the_500_ns_row(tmp_path, tau, code):
    # 500 ns after EN at 5 mV of a 450 mV step: tau = 500 ns / ln(90) = 111 ns
    write_en(tmp_path, tau)
    done = post("integrator_en_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["en_settle_ns"] <= 500) == (code == "met")
    assert found["en_settle_ns"] == pytest.approx(tau * math.log(90) * 1e9, abs=2)
    assert found["en_cm_error_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "one column short"])
def test_en_post_refuses_a_damaged_record(tmp_path, damage):
    if damage != "missing":
        write_en(tmp_path, 100e-9)
        lines = (tmp_path / "integrator_en.txt").read_text().splitlines()
        if damage == "garbled":
            lines[500] = "1e-7 x 1e-7 0.75"
        else:
            lines = [" ".join(line.split()[:3]) for line in lines]
        (tmp_path / "integrator_en.txt").write_text("\n".join(lines) + "\n")
    done = post("integrator_en_post.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
