import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from nanoquad import measure, spice
from nanoquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VT = 0.025852
TAIL = 20e-6
SWEEP = np.linspace(-0.25, 0.25, 1001)
FINE_SWEEP = np.linspace(-0.25, 0.25, 5001)


def quad_harmonic(function, amplitude, order):
    value, _ = quad(lambda theta: function(amplitude * math.sin(theta)) * math.sin(order * theta),
                    0, 2 * math.pi, limit=400, epsabs=0, epsrel=1e-11)
    return value / math.pi


def tanh_pair(voltage):
    return TAIL * np.tanh(voltage / (2 * VT))


def doublet(ratio):
    offset = VT * math.log(ratio)
    return lambda voltage: TAIL / 2 * (np.tanh((voltage + offset) / (2 * VT)) + np.tanh((voltage - offset) / (2 * VT)))


# CUBIC TRANSFER

@pytest.mark.parametrize("linear, cubic", [(200e-6, -1.5e-3), (200e-6, 0.9e-3), (-150e-6, 2e-3)])
@pytest.mark.parametrize("amplitude", [0.05, 0.16])
def test_cubic_closed_form(linear, cubic, amplitude):
    current = linear * SWEEP + cubic * SWEEP ** 3
    large_signal = linear + 3 * cubic * amplitude ** 2 / 4
    assert measure.balance_gm(SWEEP, current) == pytest.approx(linear, rel=1e-6)
    assert measure.describing_gm(SWEEP, current, amplitude) == pytest.approx(large_signal, rel=5e-3)
    assert measure.hd3(SWEEP, current, amplitude) == pytest.approx(
        abs(cubic) * amplitude ** 2 / 4 / abs(large_signal), rel=5e-3)


# TANH PAIR

def test_tanh_balance_gm():
    assert measure.balance_gm(SWEEP, tanh_pair(SWEEP)) == pytest.approx(TAIL / (2 * VT), rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.01, 0.16])
def test_tanh_against_quad(amplitude):
    first, third = (quad_harmonic(tanh_pair, amplitude, order) for order in (1, 3))
    assert measure.describing_gm(SWEEP, tanh_pair(SWEEP), amplitude) == pytest.approx(first / amplitude, rel=0.02)
    assert measure.hd3(SWEEP, tanh_pair(SWEEP), amplitude) == pytest.approx(abs(third / first), rel=0.02)


# MULTI-TANH DOUBLET

@pytest.mark.parametrize("ratio", [3.0, 5.0])
def test_doublet_balance_gm(ratio):
    current = doublet(ratio)(FINE_SWEEP)
    expected = TAIL / (2 * VT) * 4 * ratio / (1 + ratio) ** 2
    assert measure.balance_gm(FINE_SWEEP, current) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("ratio", [3.0, 5.0])
def test_doublet_small_drive_hd3(ratio):
    amplitude = 0.004
    squared = ((ratio - 1) / (ratio + 1)) ** 2
    first = TAIL / (2 * VT) * (1 - squared)
    third = TAIL / (2 * VT) ** 3 * (-2 * (1 - squared) * (1 - 3 * squared)) / 6
    expected = abs(third) * amplitude ** 2 / 4 / abs(first)
    assert measure.hd3(FINE_SWEEP, doublet(ratio)(FINE_SWEEP), amplitude) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("ratio", [3.0, 5.0])
def test_doublet_large_drive_against_quad(ratio):
    function = doublet(ratio)
    first, third = (quad_harmonic(function, 0.16, order) for order in (1, 3))
    assert measure.hd3(SWEEP, function(SWEEP), 0.16) == pytest.approx(abs(third / first), rel=0.02)
    assert measure.describing_gm(SWEEP, function(SWEEP), 0.16) == pytest.approx(first / 0.16, rel=0.02)


# CURVE REFUSALS

def test_curve_short_of_drive():
    voltage = np.linspace(-0.15, 0.25, 801)
    with pytest.raises(MeasureError, match="short of"):
        measure.hd3(voltage, tanh_pair(voltage), 0.16)
    with pytest.raises(MeasureError, match="short of"):
        measure.describing_gm(-voltage[::-1], tanh_pair(-voltage[::-1]), 0.16)


@pytest.mark.parametrize("voltage", [SWEEP[::-1], np.insert(SWEEP, 500, SWEEP[500])], ids=["descending", "repeated"])
def test_curve_not_ascending(voltage):
    with pytest.raises(MeasureError, match="ascending"):
        measure.describing_gm(voltage, tanh_pair(voltage), 0.16)
    with pytest.raises(MeasureError, match="ascending"):
        measure.balance_gm(voltage, tanh_pair(voltage))


def test_curve_too_coarse_for_drive():
    voltage = np.linspace(-0.25, 0.25, 31)
    with pytest.raises(MeasureError, match="samples lie within"):
        measure.hd3(voltage, tanh_pair(voltage), 0.16)
    with pytest.raises(MeasureError, match="of balance"):
        measure.balance_gm(voltage, tanh_pair(voltage))


def test_curve_garbled():
    current = tanh_pair(SWEEP)
    current[400] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.balance_gm(SWEEP, current)
    with pytest.raises(MeasureError, match="counts differ"):
        measure.hd3(SWEEP, tanh_pair(SWEEP)[:-1], 0.16)
    with pytest.raises(MeasureError, match="non-empty"):
        measure.describing_gm([], [], 0.16)
    with pytest.raises(MeasureError, match="amplitude"):
        measure.hd3(SWEEP, tanh_pair(SWEEP), 0.0)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.hd3(SWEEP, np.zeros_like(SWEEP), 0.16)


# HEADROOM

def listing(devices, gates=None):
    """A 'show m : vds vdsat id' listing of (name, vds, vdsat), three devices a block, with vgs rows if given."""
    blocks = []
    for start in range(0, len(devices), 3):
        group = devices[start:start + 3]
        rows = [" BSIM4v5: Berkeley Short Channel IGFET Model-4"]
        rows.append("     device" + "".join(f"{name[:21]:>22}" for name, _, _ in group))
        rows.append("      model" + "".join(f"{'nlowvt_model':>22}" for _ in group))
        if gates is not None:
            rows.append("        vgs" + "".join(f"{gates[start + index]:>22.6g}" for index in range(len(group))))
        rows.append("        vds" + "".join(f"{vds:>22.6g}" for _, vds, _ in group))
        rows.append("      vdsat" + "".join(f"{vdsat:>22.6g}" for _, _, vdsat in group))
        rows.append("         id" + "".join(f"{5.6e-7:>22.6g}" for _ in group))
        blocks.append("\n".join(rows) + "\n")
    return "\n".join(blocks)


def committed():
    return (CASES / "gm_unit_show_op.txt").read_text()


def test_headroom_committed_listing():
    assert len(measure.show_listing(committed())) == 96
    margin, device = measure.headroom(committed(), "m.xdut.")
    assert margin == pytest.approx(0.12346 - 0.0836197, abs=1e-9)
    assert device == "m.xdut.xt2_32.msky130"


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_headroom_picks_least(order):
    devices = [("m.xdut.xt1_1.msky130", 0.150, 0.084),
               ("m.xdut.xb1_1.msky130", 0.620, 0.132),
               ("m.xdut.xa1_1.msky130", -0.180, -0.133),
               ("m.xdut.xt1_2.msky130", 0.140, 0.085),
               ("m.xbias.xn1.msky130", 0.061, 0.081)][::order]
    margin, device = measure.headroom(listing(devices), "m.xdut.")
    assert device == "m.xdut.xa1_1.msky130"
    assert margin == pytest.approx(0.047, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["dummy first", "dummy last"])
def test_headroom_leaves_out_shorted_dummies(order):
    devices = [("m.xdut.xt1_1.msky130", 0.150, 0.084), ("m.xdut.x9.msky130", 0.0, 0.056),
               ("m.xdut.xb1_1.msky130", 0.620, 0.132)][::order]
    gates = [0.52, 0.0, 0.48][::order]
    margin, device = measure.headroom(listing(devices, gates), "m.xdut.")
    assert device == "m.xdut.xt1_1.msky130"
    assert margin == pytest.approx(0.066, abs=1e-9)


def test_headroom_keeps_a_conducting_device_at_zero_vds():
    devices = [("m.xdut.xt1_1.msky130", 0.150, 0.084), ("m.xdut.xs.msky130", 0.0, 0.056)]
    margin, device = measure.headroom(listing(devices, [0.52, 0.6]), "m.xdut.")
    assert device == "m.xdut.xs.msky130"
    assert margin == pytest.approx(-0.056, abs=1e-9)


def test_headroom_without_vgs_counts_every_device():
    devices = [("m.xdut.xt1_1.msky130", 0.150, 0.084), ("m.xdut.x9.msky130", 0.0, 0.056)]
    assert measure.headroom(listing(devices), "m.xdut.")[1] == "m.xdut.x9.msky130"


def test_headroom_truncated_listing():
    text = committed()
    cut = text.rindex("0.132352")
    with pytest.raises(MeasureError, match="row 'vdsat' has 2 values for 3 devices"):
        measure.headroom(text[:cut], "m.xdut.")
    with pytest.raises(MeasureError, match="no vds row"):
        measure.headroom(text[:text.rindex("      model")], "m.xdut.")


def test_headroom_missing_vdsat_row():
    lines = committed().splitlines()
    where = [number for number, line in enumerate(lines) if line.split()[:1] == ["vdsat"]][7]
    del lines[where]
    with pytest.raises(MeasureError, match="no vdsat row for m.xdut.xt2_11.msky130"):
        measure.headroom("\n".join(lines), "m.xdut.")


def test_headroom_refusals(tmp_path):
    with pytest.raises(MeasureError, match="no device under 'm.xbias.'"):
        measure.headroom(committed(), "m.xbias.")
    with pytest.raises(MeasureError, match="no device listing"):
        measure.headroom("", "m.xdut.")
    with pytest.raises(MeasureError, match="no device listing"):
        measure.headroom("Error: no such vector vds\nsimulation(s) aborted\n", "m.xdut.")
    with pytest.raises(MeasureError, match="cannot read vds"):
        measure.headroom(committed().replace("0.625954", "0.62x954", 1), "m.xdut.")
    with pytest.raises(MeasureError, match="vds of .* is nan"):
        measure.headroom(committed().replace("0.625954", "nan", 1), "m.xdut.")
    with pytest.raises(MeasureError, match="no operating-point listing"):
        measure.read_listing(tmp_path / "op_40mhz_low.txt")


# QUADRATURE

FREQUENCY = 40e6


def pair(lag_degrees, periods=10.37, offset=0.6, seed=7):
    """I and Q on a jittered time grid, Q lagging I by the given angle."""
    generator = np.random.default_rng(seed)
    time = np.unique(generator.uniform(0, periods / FREQUENCY, int(periods * 300)))
    phase = 2 * np.pi * FREQUENCY * time + 0.7
    return time, offset + 0.3 * np.sin(phase), offset + 0.3 * np.sin(phase - math.radians(lag_degrees))


def crossing_error(time, in_phase, quadrature):
    """Quadrature error from the rising-crossing times of I and Q."""
    def rising(signal):
        level = signal - (signal.max() + signal.min()) / 2
        where = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
        return time[where] - level[where] * (time[where + 1] - time[where]) / (level[where + 1] - level[where])

    starts, ends = rising(in_phase), rising(quadrature)
    period = np.mean(np.diff(starts))
    lags = [(ends[ends > start][0] - start) / period * 360 for start in starts[:-1]]
    return (np.mean(lags) - 90 + 180) % 360 - 180


@pytest.mark.parametrize("lag, expected", [(92.0, 2.0), (88.0, -2.0), (90.0, 0.0), (91.3, 1.3), (85.0, -5.0)])
def test_quadrature_known_phase(lag, expected):
    time, in_phase, quadrature = pair(lag)
    error = measure.quadrature_error(time, in_phase, quadrature)
    assert error == pytest.approx(expected, abs=1e-3)
    assert error == pytest.approx(crossing_error(time, in_phase, quadrature), abs=0.1)


@pytest.mark.parametrize("lag", [-90.0, 270.0])
def test_quadrature_leading_q_fails(lag):
    error = measure.quadrature_error(*pair(lag))
    assert abs(error) == pytest.approx(180, abs=1e-3)
    assert not -2 <= error <= 2


def test_quadrature_distorted_against_crossings():
    time, in_phase, quadrature = pair(93.0, periods=20.2)
    squash = np.tanh(3 * (in_phase - 0.6)), np.tanh(3 * (quadrature - 0.6))
    error = measure.quadrature_error(time, *squash)
    assert error == pytest.approx(3.0, abs=1e-3)
    assert error == pytest.approx(crossing_error(time, *squash), abs=0.1)


def test_quadrature_refusals():
    time, in_phase, quadrature = pair(90.0)
    with pytest.raises(MeasureError, match="I is flat"):
        measure.quadrature_error(time, np.full_like(time, 0.6), quadrature)
    with pytest.raises(MeasureError, match="Q is flat"):
        measure.quadrature_error(time, in_phase, np.full_like(time, 0.6))
    with pytest.raises(MeasureError, match="Q has no component at the fundamental"):
        measure.quadrature_error(time, in_phase, 0.6 + 0.3 * np.sin(4 * np.pi * FREQUENCY * time))
    with pytest.raises(MeasureError, match="2 whole periods"):
        measure.quadrature_error(*pair(90.0, periods=2.9))
    with pytest.raises(MeasureError, match="time is not strictly ascending"):
        measure.quadrature_error(time[::-1], in_phase, quadrature)
    with pytest.raises(MeasureError, match="NaN"):
        measure.quadrature_error(time, np.where(time > time[50], in_phase, np.nan), quadrature)


# THD

def fourier_deck(third):
    return f"""* sine with a {third:g} third harmonic, against ngspice fourier
v1 a 0 sin(0 1 1k)
v3 b a sin(0 {third:g} 3k 0 0 30)
r1 b 0 1k
.control
tran 1u 5m
fourier 1k v(b)
wrdata wave.txt v(b)
.endc
.end
"""


@pytest.mark.parametrize("third", [0.01, 0.03])
def test_thd_against_ngspice_fourier(tmp_path, third):
    printed = spice.run(fourier_deck(third), tmp_path, "fourier")
    found = re.search(r"THD:\s*(\S+)\s*%", printed)
    assert found, "ngspice printed no THD"
    wave = spice.table(tmp_path / "wave.txt", 2)

    coherent = measure.thd(wave[:, 0], wave[:, 1], frequency=1e3)
    crossings = measure.thd(wave[:, 0], wave[:, 1])
    assert coherent == pytest.approx(float(found.group(1)) / 100, rel=2e-3)
    assert coherent == pytest.approx(third, rel=1e-3)
    assert crossings == pytest.approx(third, rel=1e-3)


def test_thd_counts_harmonics_two_to_nine():
    time = np.linspace(0, 4e-3, 40001)
    phase = 2 * np.pi * 1e3 * time
    wave = np.sin(phase) + 0.02 * np.sin(2 * phase) + 0.01 * np.sin(9 * phase) + 0.5 * np.sin(10 * phase)
    assert measure.thd(time, wave, frequency=1e3) == pytest.approx(math.hypot(0.02, 0.01), rel=1e-4)


def test_thd_refusals():
    time = np.linspace(0, 0.5e-3, 1001)
    with pytest.raises(MeasureError, match="0 whole periods"):
        measure.thd(time, np.sin(2 * np.pi * 1e3 * time), frequency=1e3)
    with pytest.raises(MeasureError, match="flat"):
        measure.thd(time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="frequency must be a positive number"):
        measure.thd(time, np.sin(2 * np.pi * 1e3 * time), frequency=0.0)
    with pytest.raises(MeasureError, match="signal is flat"):
        measure.thd(time, np.full_like(time, 0.6), frequency=4e3)
    with pytest.raises(MeasureError, match="signal has no component at the fundamental"):
        measure.thd(time, np.sin(2 * np.pi * 8e3 * time), frequency=4e3)


# SUPPLY PUSHING

@pytest.mark.parametrize("slope, beyond", [(4.01e6, True), (-4.01e6, True), (3.99e6, False), (-3.99e6, False)])
def test_pushing_against_limit(slope, beyond):
    low, high = 1.08, 1.32
    start = 40e6
    end = start + slope * (high - low)
    assert measure.supply_pushing(low, start, high, end) == pytest.approx(abs(slope) / 1e6, rel=1e-9)
    assert measure.supply_pushing(high, end, low, start) == pytest.approx(abs(slope) / 1e6, rel=1e-9)
    assert (measure.supply_pushing(low, start, high, end) > 4) is beyond


def test_pushing_refusals():
    with pytest.raises(MeasureError, match="both supply points"):
        measure.supply_pushing(1.2, 40e6, 1.2, 41e6)
    with pytest.raises(MeasureError, match="finite"):
        measure.supply_pushing(1.08, math.nan, 1.32, 41e6)
    with pytest.raises(MeasureError, match="positive"):
        measure.supply_pushing(1.08, 0.0, 1.32, 41e6)
    with pytest.raises(MeasureError, match="numbers"):
        measure.supply_pushing(1.08, None, 1.32, 41e6)
