import math
import numbers
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .spice import SpiceError, table

BALANCE_SPAN = 0.02  # V either side of balance
BALANCE_DEGREE = 5
BALANCE_POINTS = 11
DRIVE_POINTS = 20
THETA_POINTS = 4096
PERIOD_POINTS = 256
LEAST_PERIODS = 3
HIGHEST_HARMONIC = 9
SHORTED_V = 1e-6


class MeasureError(SpiceError):
    """A figure that cannot be taken from the data it was given."""


# INPUT CHECKS

def _samples(names, *arrays):
    checked = []
    for name, array in zip(names, arrays):
        try:
            array = np.asarray(array, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not numeric") from None
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"{name} must be a non-empty list of samples")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite samples")
        checked.append(array)
    if len({array.size for array in checked}) != 1:
        sizes = ", ".join(f"{name} {array.size}" for name, array in zip(names, checked))
        raise MeasureError(f"sample counts differ ({sizes})")
    return checked


def _ascending(name, values):
    steps = np.diff(values)
    if not np.all(steps > 0):
        where = int(np.argmin(steps > 0))
        raise MeasureError(f"{name} is not strictly ascending (sample {where + 1} to {where + 2}: "
                           f"{values[where]:.6g} then {values[where + 1]:.6g})")


def _curve(voltage, current):
    voltage, current = _samples(("input voltage", "output current"), voltage, current)
    _ascending("input voltage", voltage)
    return voltage, current


# DC TRANSFER

def balance_gm(voltage, current, span=BALANCE_SPAN):
    """Slope of i(v) at v = 0, from a polynomial fitted over the samples within +/-span."""
    voltage, current = _curve(voltage, current)
    near = np.abs(voltage) <= span
    below, above = np.count_nonzero(near & (voltage < 0)), np.count_nonzero(near & (voltage > 0))
    if np.count_nonzero(near) < BALANCE_POINTS or below < 3 or above < 3:
        raise MeasureError(f"the curve has {np.count_nonzero(near)} samples within +/-{span * 1e3:g} mV of balance "
                           f"({below} below, {above} above); the fit needs {BALANCE_POINTS}, at least 3 each side")
    fit = np.polynomial.Polynomial.fit(voltage[near], current[near], BALANCE_DEGREE)
    return float(fit.deriv()(0.0))


def drive_harmonics(voltage, current, amplitude, orders=(1, 3)):
    """Sine coefficients b_n of i(A sin theta), with the curve interpolated by a cubic spline."""
    voltage, current = _curve(voltage, current)
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"drive amplitude must be positive, not {amplitude!r}")
    if voltage[0] > -amplitude or voltage[-1] < amplitude:
        raise MeasureError(f"the curve spans {voltage[0]:.6g} to {voltage[-1]:.6g} V, "
                           f"short of the +/-{amplitude:.6g} V drive")
    inside = np.count_nonzero(np.abs(voltage) <= amplitude)
    if inside < DRIVE_POINTS:
        raise MeasureError(f"only {inside} samples lie within the +/-{amplitude:.6g} V drive; "
                           f"at least {DRIVE_POINTS} are needed")

    theta = 2 * np.pi * np.arange(THETA_POINTS) / THETA_POINTS
    response = CubicSpline(voltage, current)(amplitude * np.sin(theta))
    return {order: float(2 / THETA_POINTS * np.sum(response * np.sin(order * theta))) for order in orders}


def describing_gm(voltage, current, amplitude):
    """Fundamental output current over the peak of a sine drive."""
    return drive_harmonics(voltage, current, amplitude, (1,))[1] / amplitude


def hd3(voltage, current, amplitude):
    """Third over first harmonic of the output current under a sine drive."""
    harmonics = drive_harmonics(voltage, current, amplitude, (1, 3))
    if harmonics[1] == 0:
        raise MeasureError(f"the curve gives no fundamental at a {amplitude:.6g} V drive")
    return abs(harmonics[3]) / abs(harmonics[1])


def transfer_figures(voltage, current, amplitude):
    """gm at balance (uS, as a magnitude), Gm(A)/gm and HD3 (%) of a differential DC transfer curve."""
    gm = balance_gm(voltage, current)
    if gm == 0:
        raise MeasureError("the curve is flat at balance")
    return {"gm_us": abs(gm) * 1e6,
            "gm_ratio": describing_gm(voltage, current, amplitude) / gm,
            "hd3_pct": hd3(voltage, current, amplitude) * 100}


# OPERATING-POINT LISTING

def read_listing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no operating-point listing")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the listing is not text") from None


def show_listing(text, source="listing"):
    """Devices of an ngspice 'show' listing as (name, {row: words}) in listing order."""
    devices = []
    block = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            block = None
            continue
        if words[0] == "device":
            if len(words) < 2:
                raise MeasureError(f"{source}:{number}: a device row with no devices")
            block = [(name, {}) for name in words[1:]]
            devices.extend(block)
            continue
        if block is None:
            continue  # model titles between blocks
        if len(words) != len(block) + 1:
            raise MeasureError(f"{source}:{number}: row {words[0]!r} has {len(words) - 1} values "
                               f"for {len(block)} devices")
        for (name, rows), word in zip(block, words[1:]):
            rows[words[0]] = word
    if not devices:
        raise MeasureError(f"{source}: no device listing found")
    return devices


def _row_value(source, name, rows, row):
    if row not in rows:
        raise MeasureError(f"{source}: no {row} row for {name}")
    try:
        value = float(rows[row])
    except ValueError:
        raise MeasureError(f"{source}: cannot read {row} {rows[row]!r} of {name}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {row} of {name} is {rows[row]}")
    return value


def listing_values(text, rows, source="listing"):
    """Each device of an ngspice 'show' listing with the named rows as numbers; a missing row is an error."""
    return {name: {row: _row_value(source, name, found, row) for row in rows}
            for name, found in show_listing(text, source)}


def shorted(source, name, rows):
    """A device whose gate, drain and source sit at one voltage, as a dummy tied to one net does."""
    if "vgs" not in rows:
        return False
    return abs(_row_value(source, name, rows, "vgs")) < SHORTED_V and abs(_row_value(source, name, rows, "vds")) < SHORTED_V


def headroom(text, prefix, source="listing"):
    """Least |vds| - |vdsat| over the devices whose names start with the prefix, and that device.

    Shorted dummies are left out where the listing has a vgs row to tell them by."""
    least = None
    for name, rows in show_listing(text, source):
        margin = abs(_row_value(source, name, rows, "vds")) - abs(_row_value(source, name, rows, "vdsat"))
        if name.startswith(prefix) and not shorted(source, name, rows) and (least is None or margin < least[0]):
            least = (margin, name)
    if least is None:
        raise MeasureError(f"{source}: no device under {prefix!r}")
    return least


# PERIODIC WAVEFORMS

def _swing(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 1e-9 * max(abs(high), abs(low), 1e-30):
        raise MeasureError(f"{name} is flat at {high:.6g}")
    return low, high


def _rising_crossings(time, signal, name):
    low, high = _swing(signal, name)

    # Crossings are taken through the middle of the swing, so a common-mode level does no harm.
    level = signal - (high + low) / 2
    rising = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    fraction = -level[rising] / (level[rising + 1] - level[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def _whole_periods(time, signal, name, least):
    crossings = _rising_crossings(time, signal, name)
    count = crossings.size - 1
    if count < least:
        raise MeasureError(f"{name} holds {max(count, 0)} whole periods; at least {least} are needed")
    return crossings[0], (crossings[-1] - crossings[0]) / count, count


def _coherent_spectra(time, signals, start, period, count, points=PERIOD_POINTS):
    grid = start + period * np.arange(count * points) / points
    return [np.fft.rfft(CubicSpline(time, signal)(grid)) for signal in signals]


def _fundamental(spectrum, count, signal, name):
    low, high = _swing(signal, name)
    amplitude = 2 * abs(spectrum[count]) / (count * PERIOD_POINTS)
    if amplitude < 1e-3 * (high - low) / 2:
        raise MeasureError(f"{name} has no component at the fundamental ({amplitude:.3g} against a "
                           f"{high - low:.3g} swing)")
    return spectrum[count]


def quadrature_error(time, in_phase, quadrature, least=LEAST_PERIODS):
    """Phase of I against Q less 90 degrees, wrapped to +/-180; zero when Q lags I by exactly 90."""
    time, in_phase, quadrature = _samples(("time", "I", "Q"), time, in_phase, quadrature)
    _ascending("time", time)
    start, period, count = _whole_periods(time, in_phase, "I", least)

    spectrum_i, spectrum_q = _coherent_spectra(time, (in_phase, quadrature), start, period, count)
    fundamental_i = _fundamental(spectrum_i, count, in_phase, "I")
    fundamental_q = _fundamental(spectrum_q, count, quadrature, "Q")

    error = math.degrees(np.angle(fundamental_i) - np.angle(fundamental_q)) - 90
    return (error + 180) % 360 - 180


def thd(time, signal, frequency=None, least=1):
    """Harmonics 2 to 9 over the fundamental, from a coherent FFT over whole periods.

    With a frequency, the last whole periods of the record are used; without, the periods
    between the signal's own first and last rising crossings.
    """
    time, signal = _samples(("time", "signal"), time, signal)
    _ascending("time", time)
    if frequency is None:
        start, period, count = _whole_periods(time, signal, "signal", least)
    else:
        if not isinstance(frequency, numbers.Real) or not math.isfinite(frequency) or frequency <= 0:
            raise MeasureError(f"frequency must be a positive number, not {frequency!r}")
        period = 1 / frequency
        count = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
        if count < least:
            raise MeasureError(f"the record holds {count} whole periods of {frequency:.6g} Hz; "
                               f"at least {least} are needed")
        start = max(time[-1] - count * period, time[0])

    spectrum = _coherent_spectra(time, (signal,), start, period, count)[0]
    fundamental = abs(_fundamental(spectrum, count, signal, "signal"))
    harmonics = np.abs(spectrum[count * np.arange(2, HIGHEST_HARMONIC + 1)])
    return float(np.sqrt(np.sum(harmonics ** 2)) / fundamental)


# SUPPLY PUSHING

def supply_pushing(first_supply, first_frequency, second_supply, second_frequency):
    """Magnitude of the frequency slope between two supply points, in MHz/V (frequencies in Hz)."""
    values = (first_supply, first_frequency, second_supply, second_frequency)
    try:
        first_supply, first_frequency, second_supply, second_frequency = map(float, values)
    except (TypeError, ValueError):
        raise MeasureError(f"supply pushing needs numbers, not {values!r}") from None
    if not all(map(math.isfinite, (first_supply, first_frequency, second_supply, second_frequency))):
        raise MeasureError(f"supply pushing needs finite supplies and frequencies, not {values!r}")
    if first_frequency <= 0 or second_frequency <= 0:
        raise MeasureError(f"frequencies must be positive, not {first_frequency!r} and {second_frequency!r}")
    if first_supply == second_supply:
        raise MeasureError(f"both supply points are {first_supply!r} V, so no slope can be taken")
    return abs(second_frequency - first_frequency) / abs(second_supply - first_supply) / 1e6


# SMALL-SIGNAL RESPONSE

FIRST_PHASE_LIMIT = 135  # degrees of loop-gain phase at the first frequency
INTEGRATOR_PHASE_LIMIT = 45  # degrees from the nearer integrator phase
TRANSCONDUCTANCE_PHASE_LIMIT = 45  # degrees from the DC phase
DC_DECADES = 3


def read_ac(path, vectors=1):
    """Frequency and complex vectors of an ngspice ac wrdata file.

    Plain wrdata (wr_singlescale and wr_vecnames unset) writes each complex vector as three
    columns, frequency, real part and imaginary part, so n vectors make 3n columns. Every
    frequency column must equal the first; a name header or a wrong column count is refused.
    """
    if not isinstance(vectors, numbers.Integral) or vectors < 1:
        raise MeasureError(f"vector count must be a positive whole number, not {vectors!r}")
    data = table(path, 3 * vectors)
    frequency = data[:, 0]
    for vector in range(1, vectors):
        if not np.array_equal(data[:, 3 * vector], frequency):
            raise MeasureError(f"{path}: the frequency column of vector {vector + 1} differs from the first")
    return frequency, [data[:, 3 * vector + 1] + 1j * data[:, 3 * vector + 2] for vector in range(vectors)]


def _phasors(names, *arrays):
    converted = []
    for name, array in zip(names, arrays):
        try:
            converted.append(np.asarray(array, dtype=complex))
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not numeric") from None
    reals = _samples(names, *(array.real for array in converted))
    imaginaries = _samples(names, *(array.imag for array in converted))
    return [real + 1j * imaginary for real, imaginary in zip(reals, imaginaries)]


def _response(frequency, gain, name):
    frequency = _samples(("frequency",), frequency)[0]
    gain = _phasors((name,), gain)[0]
    if frequency.size != gain.size:
        raise MeasureError(f"sample counts differ (frequency {frequency.size}, {name} {gain.size})")
    if frequency.size < 2:
        raise MeasureError(f"{name} has one sample; at least two frequencies are needed")
    _ascending("frequency", frequency)
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency[0]:.6g} Hz")
    return frequency, gain


def _unity_crossing(frequency, gain, name):
    """Sample before the first fall of |gain| through 1, and the crossing's fraction of the log-f step."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|{name}| is {magnitude[0]:.6g} at the first frequency, {frequency[0]:.6g} Hz; "
                           f"it must start above 1")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if falls.size == 0:
        raise MeasureError(f"|{name}| never falls through 1 between {frequency[0]:.6g} and {frequency[-1]:.6g} Hz "
                           f"(least {magnitude.min():.6g})")
    index = int(falls[0])
    if magnitude[index + 1] == 0:
        raise MeasureError(f"{name} is zero at {frequency[index + 1]:.6g} Hz, so log|{name}| cannot be interpolated")
    upper, lower = math.log(magnitude[index]), math.log(magnitude[index + 1])
    return index, upper / (upper - lower)


def _log_frequency(frequency, index, fraction):
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def integration_frequency(frequency, gain):
    """Frequency in Hz where |gain| first falls through 1, log|gain| interpolated against log f.

    The gain must be above 1 at the first frequency. Where |gain| falls through 1 more than
    once, the lowest crossing is taken.
    """
    frequency, gain = _response(frequency, gain, "gain")
    index, fraction = _unity_crossing(frequency, gain, "gain")
    return _log_frequency(frequency, index, fraction)


def _phase_at(frequency, gain, at):
    """Phase of the gain in degrees at `at` Hz, interpolated against log f the shorter way round."""
    if not isinstance(at, numbers.Real) or not math.isfinite(at):
        raise MeasureError(f"the frequency to measure at must be a number, not {at!r}")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.6g} Hz lies outside the samples, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    index = min(int(np.searchsorted(frequency, at, side="right")) - 1, frequency.size - 2)
    fraction = math.log(at / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    start = math.degrees(np.angle(gain[index]))
    step = (math.degrees(np.angle(gain[index + 1])) - start + 180) % 360 - 180
    return start + fraction * step


def integrator_phase_error(frequency, gain, at):
    """Phase of the gain at `at` Hz less that of the nearer ideal integrator, in degrees.

    An ideal integrator w0/(jw) sits at -90 degrees and an inverting one at +90; the error is
    taken from whichever is nearer, so the sign of the gain does not matter. A lag (excess
    phase, as from a parasitic pole) reads negative, a lead (the loss of a finite DC gain)
    positive. The phase is interpolated against log f the shorter way round between samples.
    """
    frequency, gain = _response(frequency, gain, "gain")
    phase = _phase_at(frequency, gain, at)
    error = (phase + 180) % 180 - 90
    if abs(error) >= INTEGRATOR_PHASE_LIMIT:
        raise MeasureError(f"the gain's phase at {at:.6g} Hz is {(phase + 180) % 360 - 180:.4g} degrees, "
                           f"{abs(error):.4g} from the nearer integrator phase")
    return error


def transconductance_phase(frequency, current, at):
    """Phase of a transconductor's output current at `at` Hz less that at the first frequency, in degrees.

    The first frequency stands for DC, so it must lie at least DC_DECADES below `at`. A lead
    reads positive and a lag negative. The sign of the current does not matter, but a change
    of more than TRANSCONDUCTANCE_PHASE_LIMIT is refused, because a transconductor that far
    from its DC phase is broken or has its outputs crossed.
    """
    frequency, current = _response(frequency, current, "output current")
    if frequency[0] > at / 10 ** DC_DECADES:
        raise MeasureError(f"the first frequency, {frequency[0]:.6g} Hz, is not {DC_DECADES} decades below "
                           f"{at:.6g} Hz")
    if current[0] == 0:
        raise MeasureError(f"the output current is zero at {frequency[0]:.6g} Hz")
    change = (_phase_at(frequency, current, at) - math.degrees(np.angle(current[0])) + 180) % 360 - 180
    if abs(change) >= TRANSCONDUCTANCE_PHASE_LIMIT:
        raise MeasureError(f"the output current's phase at {at:.6g} Hz is {change:+.4g} degrees from its DC "
                           f"phase, past +/-{TRANSCONDUCTANCE_PHASE_LIMIT}")
    return change


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's two injections at one break in the loop.

    The probe is vprobe a b in series with the loop and iprobe b 0, drawing current out of b.
    Run 1 has vprobe at ac 1 and iprobe at ac 0, run 2 the reverse; v is v(b) and i is
    i(vprobe) as ngspice gives it, flowing from a through the source to b. With
    P = 2 (v1 i2 - i1 v2) - v1 + i2, T = P / (1 - P).

    T carries the loop's negation: a negative-feedback loop has T real and positive at low
    frequency, and its closed-loop response goes as 1 / (1 + T). Which side of the break
    drives does not matter; where the loop is unilateral at the break, T is the return ratio.
    """
    v1, i1, v2, i2 = _phasors(("v1", "i1", "v2", "i2"), v1, i1, v2, i2)
    ratio = 2 * (v1 * i2 - i1 * v2) - v1 + i2
    if np.any(ratio == 1):
        where = int(np.argmax(ratio == 1))
        raise MeasureError(f"Tian's denominator is zero at sample {where + 1}")
    return ratio / (1 - ratio)


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of T where |T| first falls through 1, in degrees.

    T is the loop gain as tian_loop_gain gives it. Its phase is unwrapped from the first
    frequency, so neighbouring samples must lie less than 180 degrees apart; a first phase
    beyond +/-135 degrees cannot be told from positive feedback and is refused. The crossing,
    and so the unity-gain frequency, is that of integration_frequency.
    """
    frequency, loop_gain = _response(frequency, loop_gain, "loop gain")
    index, fraction = _unity_crossing(frequency, loop_gain, "loop gain")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > FIRST_PHASE_LIMIT:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.4g} degrees at the first frequency, "
                           f"{frequency[0]:.6g} Hz; negative feedback starts within +/-{FIRST_PHASE_LIMIT}")
    return float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))


def dc_gain(frequency, gain, flatness=0.01):
    """|gain| at the lowest frequency, which must lie on the flat part: the sample a decade up agrees within flatness."""
    frequency, gain = _response(frequency, gain, "gain")
    decade = np.flatnonzero(frequency >= 10 * frequency[0])
    if not decade.size:
        raise MeasureError(f"the sweep from {frequency[0]:.6g} Hz spans less than a decade")
    low, high = abs(gain[0]), abs(gain[decade[0]])
    if low == 0 or abs(high / low - 1) > flatness:
        raise MeasureError(f"the gain is not flat at the bottom of the sweep ({low:.6g} at {frequency[0]:.6g} Hz, "
                           f"{high:.6g} a decade up)")
    return float(low)


def follower_loop_gain(follow):
    """Loop gain T = H/(1 - H) of a unity-feedback loop from its closed-loop response H to the reference.

    This holds where the reference enters the loop exactly as the fed-back signal does, as at the
    two inputs of a common-mode feedback amplifier."""
    follow = _phasors(("closed-loop response",), follow)[0]
    if np.any(follow == 1):
        raise MeasureError("the closed-loop response is exactly 1, so the loop gain is unbounded")
    return follow / (1 - follow)


def node_admittance(frequency, admittance, at):
    """Conductance in S and capacitance in F of a node's admittance at `at` Hz, interpolated linearly in f.

    A node must look capacitive there, so an admittance whose imaginary part is not positive is refused."""
    frequency, admittance = _response(frequency, admittance, "admittance")
    if not isinstance(at, numbers.Real) or not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at!r} Hz lies outside the samples, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    value = np.interp(at, frequency, admittance.real) + 1j * np.interp(at, frequency, admittance.imag)
    if value.imag <= 0:
        raise MeasureError(f"the node's susceptance at {at:.6g} Hz is {value.imag:.4g} S, not capacitive")
    return float(value.real), float(value.imag / (2 * math.pi * at))


def in_phase_conductance(time, drive, current, frequency, periods):
    """Conductance and capacitance (S, F) of the current's fundamental against a sine drive's, over the last
    whole periods of a transient, resampled onto a uniform grid."""
    time, drive, current = _samples(("time", "drive", "current"), time, drive, current)
    _ascending("time", time)
    period = 1 / frequency
    start = time[-1] - periods * period
    if periods < 1 or start < time[0]:
        raise MeasureError(f"the record of {time[-1] - time[0]:.4g} s holds fewer than {periods} periods")
    grid = start + period * np.arange(periods * PERIOD_POINTS) / PERIOD_POINTS
    theta = 2 * np.pi * frequency * grid
    voltage = np.interp(grid, time, drive)
    flowing = np.interp(grid, time, current)
    drive_phasor = 2 * np.mean(voltage * np.exp(-1j * theta))
    if abs(drive_phasor) == 0:
        raise MeasureError("the drive has no fundamental")
    admittance = 2 * np.mean(flowing * np.exp(-1j * theta)) / drive_phasor
    return float(admittance.real), float(admittance.imag / (2 * np.pi * frequency))


# SETTLING

def settling_time(time, signal, start, tolerance, final_span, flatness):
    """Time in s from start after which the signal stays within tolerance of its final value, the mean over
    the last final_span s of the record. A signal that still moves by more than flatness over that span, that
    is still outside at the end of the record, or that has not settled before the span begins, is given the
    whole record after start: a measured result, never an error. flatness keeps a slow drift from passing
    for a final value."""
    time, signal = _samples(("time", "signal"), time, signal)
    _ascending("time", time)
    for name, value in (("start", start), ("tolerance", tolerance), ("final_span", final_span),
                        ("flatness", flatness)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"{name} {value!r} is not a number")
    if tolerance <= 0 or final_span <= 0 or flatness <= 0:
        raise MeasureError("the tolerance, the final span and the flatness must be positive")
    if not time[0] <= start < time[-1] - final_span:
        raise MeasureError(f"start {start:.6g} s leaves no settling before the final {final_span:.4g} s of a "
                           f"record from {time[0]:.6g} to {time[-1]:.6g} s")
    tail = signal[time >= time[-1] - final_span]
    if np.ptp(tail) > flatness:
        return float(time[-1] - start)
    final = float(np.mean(tail))
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1 or time[last + 1] >= time[-1] - final_span:
        return float(time[-1] - start)
    return float(time[last + 1] - start)
