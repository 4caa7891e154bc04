"""Waveform measurements on captured channel outputs and loop data."""

import math
from dataclasses import dataclass

import numpy as np

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9}
FLAT_TOP = 0.002
FLAT_SHARE = 0.3
# the tail is judged from 6 peaking times after the charge, because the channel's own pulse
# is still 16 % of its peak at 3 peaking times and 0.06 % at 6 (20 fC at tt)
TAIL_START = 6.0


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Capture:
    t: np.ndarray
    v: np.ndarray
    t0: float


@dataclass(frozen=True)
class Peak:
    amplitude_v: float
    time_s: float
    peaking_time_s: float
    baseline_v: float


@dataclass(frozen=True)
class Tail:
    share_pct: float
    time_s: float

    @property
    def magnitude_pct(self):
        return abs(self.share_pct)


@dataclass(frozen=True)
class Linearity:
    gain_mv_fc: float
    offset_mv: float
    inl_pct: float


@dataclass(frozen=True)
class LoopMargin:
    phase_margin_deg: float
    unity_gain_hz: float


# input checks

def _array(values, name, minimum=3):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds non-finite values")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def _increasing(t, name):
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")


def _checked(capture):
    if capture is None:
        raise MeasurementError("capture is missing")
    for field in ("t", "v", "t0"):
        if not hasattr(capture, field):
            raise MeasurementError(f"capture has no {field}")
    t = _array(capture.t, "capture time")
    v = _array(capture.v, "capture voltage")
    if t.size != v.size:
        raise MeasurementError(f"capture has {t.size} times but {v.size} voltages")
    _increasing(t, "capture time")
    t0 = _number(capture.t0, "capture t0")
    if not t[0] <= t0 <= t[-1]:
        raise MeasurementError(f"t0 = {t0:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    return t, v, t0


def _polarity(polarity):
    if polarity not in (-1, 1):
        raise MeasurementError(f"polarity must be -1 or +1, got {polarity!r}")
    return polarity


def _scale(unit):
    if unit not in UNITS:
        raise MeasurementError(f"unknown time unit {unit!r}, use one of {sorted(UNITS)}")
    return UNITS[unit]


# pulse

def baseline(capture, window_s=None):
    """Mean of v (V) over window_s seconds before t0, or over all samples before t0."""
    t, v, t0 = _checked(capture)
    start = -math.inf if window_s is None else t0 - _number(window_s, "baseline window")
    inside = (t >= start) & (t < t0)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples before t0 for the baseline")
    return float(np.mean(v[inside]))


def _vertex(t, u, index):
    """Parabola through three samples around index, on an uneven grid."""
    before = t[index - 1] - t[index]
    after = t[index + 1] - t[index]
    rise_before = u[index - 1] - u[index]
    rise_after = u[index + 1] - u[index]
    curvature = (after * rise_before - before * rise_after) / (before * after * (before - after))
    if curvature >= 0:
        return t[index], u[index]
    slope = (rise_before - curvature * before * before) / before
    offset = min(max(-slope / (2 * curvature), before), after)
    return t[index] + offset, u[index] + slope * offset + curvature * offset * offset


def peak(capture, polarity=-1, window_s=None, baseline_window_s=None, min_amplitude_v=1e-3):
    """Pulse amplitude (V, positive), peak time (s) and peaking time (s) after t0.

    polarity -1 is the channel's own negative pulse. The search covers t0 to
    t0 + window_s, or to the end of the record.
    """
    t, v, t0 = _checked(capture)
    polarity = _polarity(polarity)
    level = baseline(capture, baseline_window_s)
    u = polarity * (v - level)

    stop = math.inf if window_s is None else t0 + _number(window_s, "peak window")
    search = np.flatnonzero((t >= t0) & (t <= stop))
    if search.size < 3:
        raise MeasurementError("fewer than three samples in the peak search window")
    index = int(search[np.argmax(u[search])])
    amplitude = float(u[index])
    opposite = float(np.max(-u[search]))

    if max(amplitude, opposite) < min_amplitude_v:
        raise MeasurementError(
            f"no pulse: largest excursion {max(amplitude, opposite) * 1e3:.3g} mV is below "
            f"{min_amplitude_v * 1e3:.3g} mV")
    if opposite > amplitude:
        raise MeasurementError(
            f"wrong polarity: the largest excursion ({opposite * 1e3:.3g} mV) is opposite to the expected pulse")
    if amplitude < min_amplitude_v:
        raise MeasurementError(
            f"no pulse: largest excursion {amplitude * 1e3:.3g} mV is below {min_amplitude_v * 1e3:.3g} mV")
    if index == search[-1]:
        raise MeasurementError("the pulse is clipped: its extreme is the last sample of the window")
    if index == 0:
        raise MeasurementError("the extreme is the first sample of the record")

    # a smooth top stays within 0.2% of the peak for about a tenth of the peaking time
    top = np.flatnonzero(u[search] >= amplitude * (1 - FLAT_TOP))
    flat_s = t[search[top[-1]]] - t[search[top[0]]]
    if flat_s > FLAT_SHARE * (t[index] - t0):
        raise MeasurementError(
            f"the pulse is clipped: it stays within {FLAT_TOP:.1%} of its extreme for {flat_s * 1e9:.4g} ns")

    time, amplitude = _vertex(t, u, index)
    return Peak(float(amplitude), float(time), float(time - t0), level)


def peaking_time(capture, unit="s", polarity=-1, window_s=None, baseline_window_s=None):
    """Peak time minus t0, in unit (s, ms, us or ns)."""
    scale = _scale(unit)
    found = peak(capture, polarity, window_s, baseline_window_s)
    return found.peaking_time_s / scale


def undershoot_pct(capture, window_s=None, polarity=-1, baseline_window_s=None):
    """Largest excursion past the baseline opposite to the pulse, after the peak
    and up to t0 + window_s, in percent of the peak amplitude."""
    t, v, t0 = _checked(capture)
    found = peak(capture, polarity, None, baseline_window_s)
    stop = math.inf if window_s is None else t0 + _number(window_s, "undershoot window")
    if stop <= found.time_s:
        raise MeasurementError("the undershoot window ends before the peak")
    after = (t > found.time_s) & (t <= stop)
    if not np.any(after):
        raise MeasurementError("no samples between the peak and the end of the undershoot window")
    excursion = float(np.max(polarity * (found.baseline_v - v[after])))
    return max(excursion, 0.0) / found.amplitude_v * 100.0


def tail(capture, start_peaks=TAIL_START, polarity=-1, baseline_window_s=None):
    """Largest excursion from the baseline either way, from start_peaks peaking times
    after t0 to the end of the record, in percent of the peak amplitude.

    share_pct is positive along the pulse and negative against it; time_s is taken
    from t0.
    """
    t, v, t0 = _checked(capture)
    found = peak(capture, polarity, None, baseline_window_s)
    start = t0 + _number(start_peaks, "tail start") * found.peaking_time_s
    if start <= found.time_s:
        raise MeasurementError("the tail window starts before the peak")
    if t[-1] <= start:
        raise MeasurementError(
            f"the record ends {(t[-1] - t0) * 1e6:.4g} us after t0, before the tail window at "
            f"{(start - t0) * 1e6:.4g} us")
    inside = np.flatnonzero(t >= start)
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} samples in the tail window, at least 3 are needed")
    along = polarity * (v[inside] - found.baseline_v)
    pick = int(np.argmax(np.abs(along)))
    return Tail(float(along[pick] / found.amplitude_v * 100.0), float(t[inside[pick]] - t0))


# transfer

def linearity(charges_fc, amplitudes_v):
    """Least-squares line through the peaks, its gain (mV/fC) and offset (mV), and
    the largest deviation in percent of the line's value at the largest charge."""
    charges = _array(charges_fc, "charges")
    amplitudes = _array(amplitudes_v, "amplitudes") * 1e3
    if charges.size != amplitudes.size:
        raise MeasurementError(f"{charges.size} charges but {amplitudes.size} amplitudes")
    if np.unique(charges).size < 3:
        raise MeasurementError("at least three distinct charges are needed")

    gain, offset = np.polyfit(charges, amplitudes, 1)
    residual = amplitudes - (gain * charges + offset)
    full_scale = gain * np.max(charges) + offset
    if full_scale <= 0:
        raise MeasurementError(f"fitted full-scale amplitude is {full_scale:.3g} mV, not positive")
    return Linearity(float(gain), float(offset), float(np.max(np.abs(residual)) / full_scale * 100.0))


def _loop(freq_hz, loop_gain):
    freq = _array(freq_hz, "frequency", minimum=2)
    if np.any(freq <= 0):
        raise MeasurementError("frequencies must be positive")
    _increasing(freq, "frequency")
    if loop_gain is None:
        raise MeasurementError("loop gain is missing")
    try:
        gain = np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("loop gain is not numeric") from None
    if gain.shape != freq.shape:
        raise MeasurementError(f"loop gain has shape {gain.shape}, frequency {freq.shape}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain holds non-finite or zero values")
    return freq, gain


def phase_margin(freq_hz, loop_gain, inverted=False):
    """Phase margin (degrees) and unity-gain frequency (Hz) of a loop gain T(f).

    T = A*beta is large and positive-real at low frequency. Set inverted when the
    probe returns -T.
    """
    freq, gain = _loop(freq_hz, loop_gain)
    if inverted:
        gain = -gain

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"low-frequency loop gain {magnitude[0]:.3g} is below 1")
    if gain[0].real <= 0:
        raise MeasurementError(
            "low-frequency loop gain is not positive-real, the probe may return -T (use inverted)")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) + 1
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls below 1")

    # every fall through 1 counts, by interpolation in log |T| against log f
    phase = np.unwrap(np.angle(gain))
    margins = []
    for k in falls:
        log_f = np.log10(freq[k - 1:k + 1])
        log_t = np.log10(magnitude[k - 1:k + 1])
        fraction = log_t[0] / (log_t[0] - log_t[1])
        crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
        unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
        margins.append(LoopMargin(float(180.0 + np.degrees(crossing_phase)), float(unity)))
    return min(margins, key=lambda margin: margin.phase_margin_deg)


def worst(runs, lowest=True):
    """(label, value) of the worst run, the lowest value unless lowest is False.

    runs is a mapping or an iterable of (label, value) pairs. Equal values go to
    the label that sorts first, so the order of the runs never matters.
    """
    if runs is None:
        raise MeasurementError("runs are missing")
    pairs = list(runs.items()) if hasattr(runs, "items") else list(runs)
    if not pairs:
        raise MeasurementError("no runs to choose from")
    checked = []
    for pair in pairs:
        try:
            label, value = pair
        except (TypeError, ValueError):
            raise MeasurementError(f"run {pair!r} is not a (label, value) pair") from None
        checked.append((label, _number(value, f"value of run {label!r}")))

    extreme = min(value for _, value in checked) if lowest else max(value for _, value in checked)
    tied = [pair for pair in checked if pair[1] == extreme]
    try:
        return min(tied, key=lambda pair: pair[0])
    except TypeError:
        return min(tied, key=lambda pair: repr(pair[0]))


def settling_time(captures, band_v, final_v=None):
    """Latest time after t0 (s) from which every signal stays within band_v of its
    final value. final_v is one value, one per capture, or None for the last sample."""
    if captures is None:
        raise MeasurementError("captures are missing")
    if isinstance(captures, Capture):
        captures = [captures]
    captures = list(captures)
    if not captures:
        raise MeasurementError("no captures to settle")
    band = _number(band_v, "settling band")
    if band <= 0:
        raise MeasurementError(f"settling band must be positive, got {band}")
    if final_v is None or np.ndim(final_v) == 0:
        finals = [final_v] * len(captures)
    else:
        finals = list(final_v)
        if len(finals) != len(captures):
            raise MeasurementError(f"{len(finals)} final values for {len(captures)} captures")

    latest = 0.0
    for number, (capture, final) in enumerate(zip(captures, finals)):
        t, v, t0 = _checked(capture)
        final = v[-1] if final is None else _number(final, "final value")
        after = t >= t0
        t, error = t[after], np.abs(v[after] - final)
        outside = np.flatnonzero(error > band)
        if outside.size == 0:
            continue
        last = int(outside[-1])
        if last == t.size - 1:
            raise MeasurementError(f"signal {number} is outside the band at the end of the record")
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = t[last] + fraction * (t[last + 1] - t[last]) - t0
        latest = max(latest, float(settled))
    return latest


def ramp_capacitance(capture, current_a, window_s=None, tolerance=0.02):
    """Capacitance (F) of a node charged by current_a (A), from the least-squares
    slope over window_s = (start, stop) seconds after t0, or from t0 to the end.

    The fit residual must stay within tolerance of the swing over the window,
    which rejects a ramp that clips.
    """
    t, v, t0 = _checked(capture)
    current = _number(current_a, "ramp current")
    if current == 0:
        raise MeasurementError("ramp current is zero")
    if window_s is None:
        start, stop = t0, t[-1]
    else:
        try:
            start, stop = (t0 + _number(edge, "ramp window") for edge in window_s)
        except (TypeError, ValueError):
            raise MeasurementError(f"ramp window must be (start, stop), got {window_s!r}") from None
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three samples in the ramp window")

    slope, offset = np.polyfit(t[inside], v[inside], 1)
    fit = slope * t[inside] + offset
    swing = abs(fit[-1] - fit[0])
    if swing == 0 or np.max(np.abs(v[inside] - fit)) > tolerance * swing:
        raise MeasurementError("the ramp is not a straight line over the window")
    capacitance = current / slope
    if capacitance <= 0:
        raise MeasurementError(f"ramp slope {slope:.3g} V/s has the wrong sign for {current:.3g} A")
    return float(capacitance)


def loop_gain_at(freq_hz, loop_gain, at_hz):
    """|T| at one frequency, interpolated in log |T| against log f."""
    freq, gain = _loop(freq_hz, loop_gain)
    gain = np.abs(gain)
    at = _number(at_hz, "frequency of interest")
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:.3g} Hz lies outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(10 ** np.interp(np.log10(at), np.log10(freq), np.log10(gain)))



def loop_phase_at(freq_hz, loop_gain, at_hz):
    """Phase of T (degrees) at one frequency, unwrapped from the start of the sweep, where T
    must be positive-real, and interpolated against log f."""
    freq, gain = _loop(freq_hz, loop_gain)
    at = _number(at_hz, "frequency of interest")
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:.3g} Hz lies outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    if gain[0].real <= 0:
        raise MeasurementError("loop gain at the start of the sweep is not positive-real")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(np.interp(np.log10(at), np.log10(freq), phase))

def saturation_margin(vds, vdsat):
    """(device, volts) of the smallest Vds - Vdsat over every device and sample.

    vds and vdsat map each device to its samples over time, both as magnitudes.
    """
    if not vds:
        raise MeasurementError("no devices to judge")
    if vdsat is None or set(vds) != set(vdsat):
        raise MeasurementError("Vds and Vdsat name different devices")
    margins = {}
    for device in vds:
        drain = _array(vds[device], f"Vds of {device}", minimum=1)
        saturation = _array(vdsat[device], f"Vdsat of {device}", minimum=1)
        if drain.shape != saturation.shape:
            raise MeasurementError(f"{device}: {drain.size} Vds samples for {saturation.size} Vdsat")
        margins[device] = float(np.min(drain - saturation))
    return worst(margins)
