"""Production trim of the time-constant code TAU and the gain code TRIM."""

from dataclasses import dataclass
from typing import Protocol

from nepshaper.measure import Capture, MeasurementError, peak, ramp_capacitance

TAU_CODES = range(8)
GAIN_CODES = range(16)
TAU_START = 3
GAIN_START = 8
MONITOR_UNITS = 16


class TrimError(RuntimeError):
    def __init__(self, step, message):
        super().__init__(f"trim step {step}: {message}")
        self.step = step


class Bench(Protocol):
    cmon_current_a: float
    cal_step_v: float

    def ramp_cmon(self, select: bool) -> Capture: ...

    def pulse(self, tau_code: int, gain_code: int) -> Capture: ...


@dataclass(frozen=True)
class PulsePoint:
    tau_code: int
    gain_code: int
    tpeak_us: float
    amplitude_mv: float
    gain_mv_fc: float


@dataclass(frozen=True)
class TrimResult:
    cinj_ff: float
    test_charge_fc: float
    cmon_low_pf: float
    cmon_high_pf: float
    tau_code: int
    gain_code: int
    tpeak_us: float
    gain_mv_fc: float
    gain_pretrim_mv_fc: float
    points: tuple
    captures: int


def tau_factor(code):
    """Shaping time constants at a TAU code, relative to code 3."""
    return 1.0 + 0.085 * (code - 3)


def nearest_code(measured, target):
    """Code whose measured value is nearest target, the lower code on a tie."""
    return min(measured, key=lambda code: (abs(measured[code] - target), code))


def _neighbours(code, codes):
    return [candidate for candidate in (code - 1, code, code + 1) if candidate in codes]


class _Session:
    def __init__(self, bench, test_charge_fc):
        self.bench = bench
        self.test_charge_fc = test_charge_fc
        self.points = {}
        self.captures = 2

    def measure(self, step, tau_code, gain_code):
        key = (tau_code, gain_code)
        if key not in self.points:
            capture = self.bench.pulse(tau_code, gain_code)
            self.captures += 1
            try:
                found = peak(capture)
            except MeasurementError as error:
                raise TrimError(step, f"pulse at TAU {tau_code}, gain code {gain_code}: {error}") from error
            amplitude_mv = found.amplitude_v * 1e3
            self.points[key] = PulsePoint(tau_code, gain_code, found.peaking_time_s * 1e6,
                                          amplitude_mv, amplitude_mv / self.test_charge_fc)
        return self.points[key]


def _injector(bench, ramp_window_s):
    step = "1 (injector capacitance)"
    try:
        current = float(bench.cmon_current_a)
        low = ramp_capacitance(bench.ramp_cmon(False), current, ramp_window_s)
        high = ramp_capacitance(bench.ramp_cmon(True), current, ramp_window_s)
        cal_step = float(bench.cal_step_v)
    except (MeasurementError, TypeError, ValueError) as error:
        raise TrimError(step, f"CMON ramp: {error}") from error

    # only the difference is used, because the pin's stray capacitance is in both ramps
    difference = high - low
    if difference <= 0:
        raise TrimError(step, f"CMON difference {difference * 1e12:.4g} pF is not positive")
    if cal_step <= 0:
        raise TrimError(step, f"calibration step {cal_step:g} V is not positive")
    return low, high, difference / MONITOR_UNITS, cal_step


def _tau(session, target_us, delay_us):
    step = "2 (time-constant code)"
    start = session.measure(step, TAU_START, GAIN_START)
    shaping_us = start.tpeak_us - delay_us
    if shaping_us <= 0:
        raise TrimError(step, f"peaking time {start.tpeak_us:.4g} us is not above the delay {delay_us:g} us")

    predicted = {code: delay_us + shaping_us * tau_factor(code) / tau_factor(TAU_START) for code in TAU_CODES}
    guess = nearest_code(predicted, target_us)
    measured = {code: session.measure(step, code, GAIN_START).tpeak_us for code in _neighbours(guess, TAU_CODES)}
    return nearest_code(measured, target_us)


def _gain(session, tau_code, target_mv_fc):
    step = "3 (gain code)"
    first, last = GAIN_CODES[0], GAIN_CODES[-1]
    low = session.measure(step, tau_code, first).gain_mv_fc
    high = session.measure(step, tau_code, last).gain_mv_fc
    if high <= low:
        raise TrimError(step, f"gain does not rise with the code ({low:.4g} to {high:.4g} mV/fC)")

    guess = round(first + (target_mv_fc - low) * (last - first) / (high - low))
    guess = min(max(guess, first), last)
    for code in _neighbours(guess, GAIN_CODES):
        session.measure(step, tau_code, code)
    measured = {code: point.gain_mv_fc for (tau, code), point in session.points.items() if tau == tau_code}
    return nearest_code(measured, target_mv_fc)


def trim_tau(bench, target_tpeak_us=1.00, delay_us=0.01):
    """Only the time-constant step, for captures whose gain is not needed."""
    session = _Session(bench, 1.0)
    session.captures = 0
    code = _tau(session, target_tpeak_us, delay_us)
    return code, session.points[(code, GAIN_START)].tpeak_us


def trim(bench, target_tpeak_us=1.00, target_gain_mv_fc=10.0, delay_us=0.01, ramp_window_s=None):
    """Run the trim through bench and return the chosen codes with every measurement."""
    low, high, cinj, cal_step = _injector(bench, ramp_window_s)
    session = _Session(bench, cinj * cal_step * 1e15)

    tau_code = _tau(session, target_tpeak_us, delay_us)
    gain_code = _gain(session, tau_code, target_gain_mv_fc)

    chosen = session.points[(tau_code, gain_code)]
    return TrimResult(
        cinj_ff=cinj * 1e15,
        test_charge_fc=session.test_charge_fc,
        cmon_low_pf=low * 1e12,
        cmon_high_pf=high * 1e12,
        tau_code=tau_code,
        gain_code=gain_code,
        tpeak_us=chosen.tpeak_us,
        gain_mv_fc=chosen.gain_mv_fc,
        gain_pretrim_mv_fc=session.points[(TAU_START, GAIN_START)].gain_mv_fc,
        points=tuple(session.points.values()),
        captures=session.captures,
    )
