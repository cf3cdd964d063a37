import math

import numpy as np
import pytest
from scipy.optimize import brentq

from nanoquad import measure, spice
from nanoquad.measure import MeasureError
from nanoquad.spice import SpiceError

FREQUENCY = np.logspace(3, 10, 701)
AT = 40e6


def integrator(frequency, unity, loss=0.0, pole=math.inf, sign=1):
    """sign w0 / (s + loss w0), with a real pole at `pole` Hz."""
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * unity
    return sign * w0 / (s + loss * w0) / (1 + s / (2 * np.pi * pole))


def corners(frequency, points, phase=-90.0):
    """|gain| straight between (Hz, magnitude) corners on log axes, at a fixed phase."""
    logs = np.log([point for point, _ in points]), np.log([magnitude for _, magnitude in points])
    return np.exp(np.interp(np.log(frequency), *logs)) * np.exp(1j * np.radians(phase))


def falling(centre, steep):
    """Two corners whose straight line falls through 1 at the centre."""
    step, height = (1.2, 4.0) if steep else (3.0, 1.5)
    return [(centre / step, height), (centre * step, 1 / height)]


GARBLED = [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 2.0), "NaN"),
    (np.where(FREQUENCY > 1e6, np.nan, FREQUENCY), np.full(FREQUENCY.size, 2.0), "NaN"),
    (FREQUENCY[:-1], integrator(FREQUENCY, 1e8), "sample counts differ"),
    (FREQUENCY[::-1], integrator(FREQUENCY, 1e8), "not strictly ascending"),
    (np.insert(FREQUENCY, 9, FREQUENCY[9]), np.insert(integrator(FREQUENCY, 1e8), 9, 1e3), "not strictly ascending"),
    (np.linspace(0, 1e9, 11), np.full(11, 2.0), "positive"),
    (np.linspace(-1e9, 1e9, 11), np.full(11, 2.0), "positive"),
    ([], [], "non-empty"),
    ([1e6], [2.0], "at least two"),
    (FREQUENCY, ["gain"] * FREQUENCY.size, "not numeric"),
]
GARBLED_IDS = ["gain NaN", "frequency NaN", "lengths", "descending", "repeated", "zero Hz", "negative Hz",
               "empty", "one sample", "text"]


# UNITY CROSSING

@pytest.mark.parametrize("sign", [1, -1])
def test_integration_frequency_ideal(sign):
    assert measure.integration_frequency(FREQUENCY, integrator(FREQUENCY, 79.6e6, sign=sign)) == pytest.approx(
        79.6e6, rel=1e-9)


def test_integration_frequency_log_interpolation():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    assert measure.integration_frequency(frequency, integrator(frequency, 40e6)) == pytest.approx(40e6, rel=1e-12)


@pytest.mark.parametrize("start, end", [(100.0, 0.999), (1.001, 0.01)], ids=["ends at 0.999", "starts at 1.001"])
def test_integration_frequency_just_crosses(start, end):
    expected = math.exp(math.log(1e3) + math.log(start) / math.log(start / end) * math.log(1e7))
    gain = corners(FREQUENCY, [(1e3, start), (1e10, end)])
    assert measure.integration_frequency(FREQUENCY, gain) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, end, match", [(100.0, 1.001, "never falls through 1"),
                                               (0.999, 0.01, "must start above 1"),
                                               (1.0, 0.01, "must start above 1")],
                         ids=["ends at 1.001", "starts at 0.999", "starts at 1"])
def test_integration_frequency_no_crossing(start, end, match):
    with pytest.raises(MeasureError, match=match):
        measure.integration_frequency(FREQUENCY, corners(FREQUENCY, [(1e3, start), (1e10, end)]))


@pytest.mark.parametrize("first_steep", [True, False], ids=["steep then shallow", "shallow then steep"])
def test_two_crossings_take_the_first(first_steep):
    points = [(1e3, 50.0), *falling(2e6, first_steep), *falling(30e6, not first_steep), (1e10, 1e-4)]
    phase = -90 - 10 * np.log10(FREQUENCY / 1e3)
    gain = corners(FREQUENCY, points) * np.exp(1j * np.radians(phase + 90))
    assert np.count_nonzero(np.diff(np.sign(np.abs(gain) - 1)) < 0) == 2
    assert measure.integration_frequency(FREQUENCY, gain) == pytest.approx(2e6, rel=1e-9)
    assert measure.phase_margin(FREQUENCY, 1j * gain) == pytest.approx(180 - 10 * math.log10(2e3), abs=1e-9)


@pytest.mark.parametrize("frequency, gain, match", GARBLED, ids=GARBLED_IDS)
def test_response_garbled(frequency, gain, match):
    with pytest.raises(MeasureError, match=match):
        measure.integration_frequency(frequency, gain)
    with pytest.raises(MeasureError, match=match):
        measure.phase_margin(frequency, gain)
    with pytest.raises(MeasureError, match=match):
        measure.integrator_phase_error(frequency, gain, 1e6)


# INTEGRATOR PHASE

@pytest.mark.parametrize("sign", [1, -1], ids=["non-inverting", "inverting"])
def test_phase_error_lead_and_lag(sign):
    lossy = integrator(FREQUENCY, 80e6, loss=0.02, sign=sign)
    delayed = integrator(FREQUENCY, 80e6, pole=1e9, sign=sign)
    assert measure.integrator_phase_error(FREQUENCY, lossy, AT) == pytest.approx(
        math.degrees(math.atan(0.02 * 80e6 / AT)), abs=1e-3)
    assert measure.integrator_phase_error(FREQUENCY, delayed, AT) == pytest.approx(
        -math.degrees(math.atan(AT / 1e9)), abs=1e-3)


@pytest.mark.parametrize("phase, expected", [(-91, -1), (269, -1), (89, -1), (-271, -1),
                                             (-89, 1), (271, 1), (91, 1), (-269, 1), (-90, 0), (90, 0)])
def test_phase_error_either_integrator(phase, expected):
    gain = np.exp(1j * math.radians(phase)) * np.ones(3)
    assert measure.integrator_phase_error([1e6, 4e7, 1e8], gain, AT) == pytest.approx(expected, abs=1e-9)


def test_phase_error_interpolates_in_log_frequency():
    frequency = np.array([1e6, 1e7, 1e8])
    gain = np.exp(1j * np.radians(-90 - 3 * np.log10(frequency / 1e6))) / frequency
    assert measure.integrator_phase_error(frequency, gain, AT) == pytest.approx(-3 * math.log10(40), abs=1e-9)
    assert measure.integrator_phase_error(frequency, gain, 1e8) == pytest.approx(-6, abs=1e-9)


@pytest.mark.parametrize("lag", [44.9, 45.1])
def test_phase_error_limit(lag):
    gain = np.exp(1j * math.radians(-90 - lag)) * np.ones(2)
    if lag < 45:
        assert measure.integrator_phase_error([1e6, 1e8], gain, AT) == pytest.approx(-lag, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="from the nearer integrator phase"):
            measure.integrator_phase_error([1e6, 1e8], gain, AT)


def test_phase_error_refusals():
    gain = integrator(FREQUENCY, 80e6)
    with pytest.raises(MeasureError, match="outside the samples"):
        measure.integrator_phase_error(FREQUENCY[FREQUENCY > 5e7], gain[FREQUENCY > 5e7], AT)
    with pytest.raises(MeasureError, match="must be a number"):
        measure.integrator_phase_error(FREQUENCY, gain, math.nan)
    with pytest.raises(MeasureError, match="must be a number"):
        measure.integrator_phase_error(FREQUENCY, gain, "40e6")
    with pytest.raises(MeasureError, match="from the nearer integrator phase"):
        measure.integrator_phase_error(FREQUENCY, np.full(FREQUENCY.size, -3.0 + 0j), AT)


# LOOP GAIN

def probe_runs(admittance, plus, minus):
    """v(minus) and i(vprobe) of both runs, the probe solved by hand against a two-node admittance."""
    runs = []
    for applied, drawn in ((1, 0), (0, 1)):
        matrix = np.zeros((3, 3), complex)
        matrix[:2, :2] = admittance
        matrix[plus, 2], matrix[minus, 2] = 1, -1
        matrix[2, plus], matrix[2, minus] = 1, -1
        right = np.zeros(3, complex)
        right[minus], right[2] = -drawn, applied
        solution = np.linalg.solve(matrix, right)
        runs += [solution[minus], solution[2]]
    return runs


@pytest.mark.parametrize("plus, minus", [(0, 1), (1, 0)], ids=["load side minus", "driver side minus"])
def test_tian_formula_against_return_ratio(plus, minus):
    gain = 1000 / (1 + 1j * FREQUENCY / 1e5)
    source, load = 10e3 / (1 + 1j * FREQUENCY / 3e7), 5e3
    for frequency, forward, impedance in zip(FREQUENCY[::50], gain[::50], source[::50]):
        admittance = np.array([[1 / impedance, forward / impedance], [0, 1 / load]])
        loop = measure.tian_loop_gain(*([value] for value in probe_runs(admittance, plus, minus)))
        assert loop[0] == pytest.approx(forward * load / (load + impedance), rel=1e-9)


@pytest.mark.parametrize("plus, minus", [(0, 1), (1, 0)])
def test_tian_bilateral_is_symmetric(plus, minus):
    generator = np.random.default_rng(11)
    admittance = generator.normal(size=(2, 2)) + 1j * generator.normal(size=(2, 2))
    expected = (admittance[0, 1] + admittance[1, 0]) / (admittance[0, 0] + admittance[1, 1])
    loop = measure.tian_loop_gain(*([value] for value in probe_runs(admittance, plus, minus)))
    assert loop[0] == pytest.approx(expected, rel=1e-9)


def test_tian_refusals():
    with pytest.raises(MeasureError, match="NaN"):
        measure.tian_loop_gain([0.5, np.nan], [1e-3, 1e-3], [1.0, 1.0], [0.5, 0.5])
    with pytest.raises(MeasureError, match="sample counts differ"):
        measure.tian_loop_gain([0.5], [1e-3, 1e-3], [1.0, 1.0], [0.5, 0.5])
    with pytest.raises(MeasureError, match="non-empty"):
        measure.tian_loop_gain([], [], [], [])
    with pytest.raises(MeasureError, match="denominator is zero at sample 2"):
        measure.tian_loop_gain([0.0, -1.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])


@pytest.mark.parametrize("first_phase, expected", [(0.0, 45.0), (-90.0, 45.0), (135.0, 45.0)])
def test_phase_margin_unwraps_from_the_first_frequency(first_phase, expected):
    frequency = np.logspace(3, 9, 601)
    magnitude = 1e3 * (1e3 / frequency)
    phase = np.interp(np.log10(frequency), [3, 6, 9], [first_phase, -135.0, -300.0])
    loop = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=1e-9)


def test_phase_margin_refusals():
    frequency = np.logspace(3, 9, 601)
    magnitude = 1e3 * (1e3 / frequency)
    with pytest.raises(MeasureError, match="within \\+/-135"):
        measure.phase_margin(frequency, -magnitude)
    with pytest.raises(MeasureError, match="must start above 1"):
        measure.phase_margin(frequency, magnitude / 1e3)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequency, magnitude * 1e4)


# AC FILES

def test_read_ac_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1.0e+03  0.5 -0.25  1.0e+03 2.0 0.0 \n 2.0e+03 0.4 -0.3  2.0e+03 1.5 0.5\n")
    frequency, (first, second) = measure.read_ac(path, 2)
    assert frequency.tolist() == [1e3, 2e3]
    assert first.tolist() == [0.5 - 0.25j, 0.4 - 0.3j]
    assert second.tolist() == [2.0, 1.5 + 0.5j]


def test_read_ac_refusals(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 1.0e+03  0.5 -0.25  1.0e+03 2.0 0.0 \n 2.0e+03 0.4 -0.3  2.5e+03 1.5 0.5\n")
    with pytest.raises(MeasureError, match="frequency column of vector 2"):
        measure.read_ac(path, 2)
    path.write_text(" 1.0e+03  0.5 -0.25  2.0 0.0 \n")
    with pytest.raises(SpiceError, match="expected 6 finite numbers"):
        measure.read_ac(path, 2)
    path.write_text(" frequency v(op) v(op)\n 1.0e+03  0.5 -0.25\n")
    with pytest.raises(SpiceError, match="cannot read"):
        measure.read_ac(path)
    with pytest.raises(SpiceError, match="wrote no data"):
        measure.read_ac(tmp_path / "missing.txt")
    with pytest.raises(MeasureError, match="vector count"):
        measure.read_ac(path, 0)


# NGSPICE HAND CHECKS

GM = 100e-6
CAPACITANCE = 200e-15
CONDUCTANCE = 1e-6
POLE_R, POLE_C = 1e3, 150e-15


def integrator_deck(inverting, pole):
    control = "in"
    lines = []
    if pole:
        control = "control"
        lines = ["ebuffer buffered 0 in 0 1", f"rpole buffered control {POLE_R:g}", f"cpole control 0 {POLE_C:g}"]
    nodes = "op on" if inverting else "on op"
    return "\n".join([
        "* ideal gm-C integrator across a floating capacitor",
        "vin in 0 dc 0 ac 1",
        *lines,
        f"gint {nodes} {control} 0 {GM:g}",
        f"cint op on {CAPACITANCE:g}",
        f"rop op 0 {1 / CONDUCTANCE:g}",
        f"ron on 0 {1 / CONDUCTANCE:g}",
        ".control",
        "ac dec 100 1meg 10g",
        "wrdata integrator.txt v(op) v(on)",
        ".endc",
        ".end",
        ""])


def integrator_by_hand(frequency, pole):
    """The whole gm current passes through the capacitor, which sees the two conductances in series."""
    s = 2j * np.pi * np.asarray(frequency)
    gain = GM / (s * CAPACITANCE + CONDUCTANCE / 2)
    return gain / (1 + s * POLE_R * POLE_C) if pole else gain


@pytest.mark.parametrize("pole", [False, True], ids=["lossy", "lossy with a pole"])
@pytest.mark.parametrize("inverting", [False, True], ids=["non-inverting", "inverting"])
def test_gm_c_integrator_in_ngspice(tmp_path, inverting, pole):
    spice.run(integrator_deck(inverting, pole), tmp_path, "integrator")
    frequency, (positive, negative) = measure.read_ac(tmp_path / "integrator.txt", 2)
    gain = positive - negative

    unity = brentq(lambda f: abs(integrator_by_hand(f, pole)) - 1, 1e6, 1e10, xtol=1, rtol=1e-12)
    omega = 2 * math.pi * AT
    lead = math.degrees(math.atan(CONDUCTANCE / 2 / (omega * CAPACITANCE)))
    lag = math.degrees(math.atan(omega * POLE_R * POLE_C)) if pole else 0.0
    if not pole:
        assert unity == pytest.approx(math.sqrt(GM ** 2 - (CONDUCTANCE / 2) ** 2) / (2 * math.pi * CAPACITANCE))
    assert bool(np.angle(gain[0]) > 0) is inverting

    assert measure.integration_frequency(frequency, gain) == pytest.approx(unity, rel=1e-3)
    error = measure.integrator_phase_error(frequency, gain, AT)
    assert error == pytest.approx(lead - lag, abs=0.05)
    assert (error < 0) is pole


TWO_POLES = {"gain": 1000.0, "first": 1e5, "second": 80e6}
LOADED = {"source": 10e3, "source_c": 0.5e-12, "load": 10e3, "load_c": 0.5e-12}


def loop_deck(plus, minus, loaded):
    """A gain of 1000 with a pole at 100 kHz and a second pole, closed in unity negative feedback from out to fb."""
    first_c = 1 / (2 * math.pi * 1e3 * TWO_POLES["first"])
    if loaded:
        second = [f"r2 x3 out {LOADED['source']:g}", f"c2 out 0 {LOADED['source_c']:g}",
                  f"rl fb 0 {LOADED['load']:g}", f"cl fb 0 {LOADED['load_c']:g}"]
    else:
        second_c = 1 / (2 * math.pi * 1e3 * TWO_POLES["second"])
        second = ["r2 x3 x4 1k", f"c2 x4 0 {second_c:.8g}", "ec out 0 x4 0 1"]
    return "\n".join([
        "* two-pole loop broken by Tian's probe",
        f"ea x1 0 0 fb {TWO_POLES['gain']:g}",
        "r1 x1 x2 1k",
        f"c1 x2 0 {first_c:.8g}",
        "eb x3 0 x2 0 1",
        *second,
        f"vprobe {plus} {minus} dc 0 ac 1",
        f"iprobe {minus} 0 dc 0 ac 0",
        ".control",
        "ac dec 100 1k 10g",
        f"wrdata tian_voltage.txt v({minus}) i(vprobe)",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        "ac dec 100 1k 10g",
        f"wrdata tian_current.txt v({minus}) i(vprobe)",
        ".endc",
        ".end",
        ""])


def loop_by_hand(frequency, loaded):
    s = 2j * np.pi * np.asarray(frequency)
    first = TWO_POLES["gain"] / (1 + s / (2 * np.pi * TWO_POLES["first"]))
    if not loaded:
        return first / (1 + s / (2 * np.pi * TWO_POLES["second"]))
    divider = 1 / LOADED["source"] / (1 / LOADED["source"] + 1 / LOADED["load"]
                                      + s * (LOADED["source_c"] + LOADED["load_c"]))
    return first * divider


def run_probe(folder, plus, minus, loaded):
    spice.run(loop_deck(plus, minus, loaded), folder, "tian")
    frequency, (v1, i1) = measure.read_ac(folder / "tian_voltage.txt", 2)
    current_frequency, (v2, i2) = measure.read_ac(folder / "tian_current.txt", 2)
    assert np.array_equal(frequency, current_frequency)
    return frequency, v1, i1, v2, i2


def hand_figures(loaded):
    unity = brentq(lambda f: abs(loop_by_hand(f, loaded)) - 1, 1e5, 1e10, xtol=1, rtol=1e-12)
    return unity, 180 + math.degrees(np.angle(loop_by_hand(unity, loaded)))


@pytest.mark.parametrize("plus, minus, loaded", [("fb", "out", False), ("fb", "out", True), ("out", "fb", True)],
                         ids=["ideal break", "loaded break", "loaded break reversed"])
def test_tian_loop_in_ngspice(tmp_path, plus, minus, loaded):
    frequency, v1, i1, v2, i2 = run_probe(tmp_path, plus, minus, loaded)
    loop = measure.tian_loop_gain(v1, i1, v2, i2)
    hand = loop_by_hand(frequency, loaded)
    assert np.all(np.abs(loop - hand) < 1e-4 * np.maximum(np.abs(hand), 1))

    unity, margin = hand_figures(loaded)
    assert measure.integration_frequency(frequency, loop) == pytest.approx(unity, rel=1e-3)
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=0.5)


def test_voltage_injection_alone_misreads_a_loaded_break(tmp_path):
    frequency, v1, i1, v2, i2 = run_probe(tmp_path, "fb", "out", True)
    voltage_only = -v1 / (v1 + 1)
    unity, margin = hand_figures(True)
    assert abs(measure.integration_frequency(frequency, voltage_only) / unity - 1) > 0.1
    assert abs(measure.phase_margin(frequency, voltage_only) - margin) > 20
    assert measure.phase_margin(frequency, measure.tian_loop_gain(v1, i1, v2, i2)) == pytest.approx(margin, abs=0.5)


# DC GAIN AND CLOSED-LOOP FOLLOWER

def test_dc_gain_on_the_flat_part():
    frequency = np.logspace(3, 9, 121)
    gain = 40 / (1 + 1j * frequency / 1e6)
    assert measure.dc_gain(frequency, gain) == pytest.approx(40 / abs(1 + 1j * 1e-3), rel=1e-9)


@pytest.mark.parametrize("pole, flat", [(73e3, True), (69e3, False)], ids=["just flat", "just sloped"])
def test_dc_gain_flatness_limit(pole, flat):
    frequency = np.logspace(3, 9, 121)
    gain = 40 / (1 + 1j * frequency / pole)
    # A pole near 70.5 kHz takes 1% off the gain a decade above the first sample
    low, decade = abs(gain[0]), abs(gain[np.flatnonzero(frequency >= 1e4)[0]])
    assert (abs(decade / low - 1) <= 0.01) == flat
    if flat:
        measure.dc_gain(frequency, gain)
    else:
        with pytest.raises(MeasureError, match="not flat"):
            measure.dc_gain(frequency, gain)


def test_dc_gain_refusals():
    with pytest.raises(MeasureError, match="less than a decade"):
        measure.dc_gain(np.linspace(1e3, 9e3, 9), np.full(9, 40.0))
    with pytest.raises(MeasureError, match="NaN"):
        measure.dc_gain([1e3, 1e4, 1e5], [40, np.nan, 40])
    with pytest.raises(MeasureError, match="not flat"):
        measure.dc_gain([1e3, 1e4, 1e5], [0, 0, 0])


def test_follower_recovers_a_known_loop_gain():
    frequency = np.logspace(3, 9, 121)
    loop = 1000 / ((1 + 1j * frequency / 3e3) * (1 + 1j * frequency / 5e6))
    recovered = measure.follower_loop_gain(loop / (1 + loop))
    assert np.allclose(recovered, loop, rtol=1e-9)
    assert measure.phase_margin(frequency, recovered) == pytest.approx(measure.phase_margin(frequency, loop), abs=1e-6)


def test_follower_refusals():
    with pytest.raises(MeasureError, match="exactly 1"):
        measure.follower_loop_gain([0.5, 1.0])
    with pytest.raises(MeasureError, match="NaN"):
        measure.follower_loop_gain([0.5, complex(np.nan, 0)])


# TRANSCONDUCTANCE PHASE

def test_transconductance_phase_of_a_pole_and_a_zero():
    frequency = np.geomspace(1e3, 1e9, 301)
    current = 50e-6 / (1 + 1j * frequency / 2e9) * (1 + 1j * frequency / 1e9)
    expected = math.degrees(math.atan(40e6 / 1e9) - math.atan(40e6 / 2e9))
    assert measure.transconductance_phase(frequency, current, 40e6) == pytest.approx(expected, abs=1e-3)
    assert measure.transconductance_phase(frequency, -current, 40e6) == pytest.approx(expected, abs=1e-3)


def test_transconductance_phase_refusals():
    frequency = np.geomspace(1e3, 1e9, 61)
    current = np.full(frequency.size, 1e-5 + 0j)
    with pytest.raises(MeasureError, match="is not 3 decades below"):
        measure.transconductance_phase(frequency[frequency > 1e5], current[frequency > 1e5], 40e6)
    with pytest.raises(MeasureError, match="output current is zero"):
        measure.transconductance_phase(frequency, np.zeros(frequency.size, complex), 40e6)
    with pytest.raises(MeasureError, match="outside the samples"):
        measure.transconductance_phase(frequency, current, 2e9)
