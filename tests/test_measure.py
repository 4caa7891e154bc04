import math

import numpy as np
import pytest

from nepshaper.measure import (Capture, MeasurementError, baseline, linearity, peak, peaking_time,
                               phase_margin, ramp_capacitance, settling_time, tail, undershoot_pct,
                               worst)

from synthetic import crrc2, pulse_capture, ramp_capture, read_case, uneven_grid

# garbled captures

def garbled_captures():
    good = pulse_capture()
    t, v, t0 = good.t, good.v, good.t0
    swapped = t.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    holed = v.copy()
    holed[150] = np.nan
    return {
        "missing": (None, "capture is missing"),
        "no voltage": (Capture(t, None, t0), "capture voltage is missing"),
        "text": (Capture(t, ["high"] * t.size, t0), "not numeric"),
        "nan": (Capture(t, holed, t0), "non-finite"),
        "lengths": (Capture(t, v[:-1], t0), f"{t.size} times but {t.size - 1} voltages"),
        "time order": (Capture(swapped, v, t0), "not strictly increasing"),
        "t0 late": (Capture(t, v, t[-1] + 1e-6), "outside the record"),
        "t0 early": (Capture(t, v, -1e-6), "outside the record"),
        "t0 nan": (Capture(t, v, math.nan), "not finite"),
    }


CAPTURE_FUNCTIONS = {
    "baseline": baseline,
    "peak": peak,
    "peaking_time": lambda capture: peaking_time(capture, "us"),
    "undershoot_pct": undershoot_pct,
    "tail": tail,
    "settling_time": lambda capture: settling_time([capture], 1e-3),
    "ramp_capacitance": lambda capture: ramp_capacitance(capture, 1e-6),
}


@pytest.mark.parametrize("function", CAPTURE_FUNCTIONS)
@pytest.mark.parametrize("garble", garbled_captures())
def test_garbled_capture_is_rejected(function, garble):
    capture, cause = garbled_captures()[garble]
    with pytest.raises(MeasurementError, match=cause):
        CAPTURE_FUNCTIONS[function](capture)


# baseline

def test_baseline_mean_before_t0():
    t = uneven_grid(0.0, 4e-6, 10e-9)
    v = np.where(t < 1e-6, 0.1, 0.2)
    v = np.where(t >= 2e-6, 0.9, v)
    capture = Capture(t, v, 2e-6)
    before = t < 2e-6
    assert baseline(capture, 1e-6) == pytest.approx(0.2, abs=1e-12)
    assert baseline(capture) == pytest.approx(np.mean(v[before]), abs=1e-12)
    assert baseline(capture) < 0.16


def test_baseline_needs_two_samples():
    capture = pulse_capture()
    with pytest.raises(MeasurementError, match="fewer than two samples before t0"):
        baseline(capture, 1e-12)
    with pytest.raises(MeasurementError, match="fewer than two samples before t0"):
        peak(Capture(capture.t, capture.v, capture.t[0]))


# peak and peaking time

@pytest.mark.parametrize("polarity", [-1, 1])
def test_peak_of_crrc2_pulse(polarity):
    found = peak(pulse_capture(amplitude=0.05, tau=0.5e-6, t0=1e-6, polarity=polarity), polarity)
    assert found.amplitude_v == pytest.approx(0.05, rel=1e-6)
    assert found.peaking_time_s == pytest.approx(1e-6, abs=0.2e-9)
    assert found.time_s == pytest.approx(2e-6, abs=0.2e-9)
    assert found.baseline_v == pytest.approx(0.6, abs=1e-12)


def test_peak_window_and_delay():
    capture = pulse_capture(amplitude=0.02, tau=0.3e-6, delay=0.1e-6)
    found = peak(capture, window_s=2e-6, baseline_window_s=0.5e-6)
    assert found.amplitude_v == pytest.approx(0.02, rel=1e-6)
    assert found.peaking_time_s == pytest.approx(0.7e-6, abs=0.2e-9)


def test_peaking_time_units():
    capture = pulse_capture(tau=0.5e-6)
    assert peaking_time(capture) == pytest.approx(1e-6, abs=0.2e-9)
    assert peaking_time(capture, "us") == pytest.approx(1.0, abs=2e-4)
    assert peaking_time(capture, "ns") == pytest.approx(1000.0, abs=0.2)
    assert peaking_time(capture, "ms") == pytest.approx(1e-3, abs=2e-7)
    with pytest.raises(MeasurementError, match="unknown time unit"):
        peaking_time(capture, "usec")


def test_peak_of_recorded_case():
    capture, settings = read_case("pulse_clean.csv")
    found = peak(capture)
    assert found.amplitude_v == pytest.approx(settings["amplitude_v"], rel=1e-5)
    assert found.peaking_time_s == pytest.approx(2 * settings["tau_s"], abs=1e-9)
    assert found.baseline_v == pytest.approx(settings["baseline_v"], abs=1e-9)


def test_peak_rejects_recorded_garbled_case():
    capture, _ = read_case("pulse_garbled.csv")
    with pytest.raises(MeasurementError, match="capture voltage holds non-finite values"):
        peak(capture)


def test_peak_wrong_polarity():
    with pytest.raises(MeasurementError, match="wrong polarity"):
        peak(pulse_capture(polarity=1))
    with pytest.raises(MeasurementError, match="wrong polarity"):
        peak(pulse_capture(polarity=-1), polarity=1)
    with pytest.raises(MeasurementError, match="polarity must be -1 or \\+1"):
        peak(pulse_capture(), polarity=0)


def test_peak_flat_line():
    capture = pulse_capture(amplitude=0.0)
    with pytest.raises(MeasurementError, match="no pulse"):
        peak(capture)


def test_peak_flat_line_with_rounded_baseline():
    t = uneven_grid(0.0, 8e-6, 5e-9)
    capture = Capture(t, np.full(t.size, 0.6), 1e-6)
    assert baseline(capture) != 0.6
    with pytest.raises(MeasurementError, match="no pulse"):
        peak(capture)


def test_peak_below_minimum_amplitude():
    with pytest.raises(MeasurementError, match="no pulse"):
        peak(pulse_capture(amplitude=0.5e-3))


def test_peak_cut_by_window_or_record():
    with pytest.raises(MeasurementError, match="clipped"):
        peak(pulse_capture(tau=0.5e-6), window_s=0.8e-6)
    with pytest.raises(MeasurementError, match="clipped"):
        peak(pulse_capture(tau=0.5e-6, stop=1.9e-6))
    with pytest.raises(MeasurementError, match="fewer than three samples"):
        peak(pulse_capture(), window_s=1e-9)


def test_peak_rejects_pulse_clipped_at_rail():
    capture = pulse_capture(amplitude=0.05)
    railed = Capture(capture.t, np.maximum(capture.v, 0.57), capture.t0)
    with pytest.raises(MeasurementError, match="clipped"):
        peak(railed)


# undershoot

def undershoot_capture(tail_v, polarity=-1):
    t = uneven_grid(0.0, 25e-6, 10e-9)
    pulse = crrc2(t, 1e-6, 0.5e-6, 0.05) - crrc2(t, 13e-6, 1e-6, tail_v)
    return Capture(t, 0.6 + polarity * pulse, 1e-6)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_undershoot_of_opposite_tail(polarity):
    capture = undershoot_capture(0.005, polarity)
    assert undershoot_pct(capture, polarity=polarity) == pytest.approx(10.0, abs=1e-3)
    assert undershoot_pct(capture, window_s=8e-6, polarity=polarity) == 0.0


def test_undershoot_ignores_tail_on_pulse_side():
    assert undershoot_pct(undershoot_capture(-0.005)) == 0.0


def test_undershoot_window_before_peak():
    with pytest.raises(MeasurementError, match="ends before the peak"):
        undershoot_pct(undershoot_capture(0.005), window_s=0.5e-6)


# tail

def bump(t, centre, width, amplitude):
    return amplitude * np.exp(-0.5 * ((t - centre) / width) ** 2)


def tail_capture(bumps=(), polarity=-1, stop=60e-6):
    """50 mV pulse of 1 us peaking time at 1 us, with (centre, width, volts) bumps along it."""
    t = uneven_grid(0.0, stop, 10e-9)
    pulse = crrc2(t, 1e-6, 0.5e-6, 0.05) + sum(bump(t, *each) for each in bumps)
    return Capture(t, 0.6 + polarity * pulse, 1e-6)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_tail_along_the_pulse(polarity):
    found = tail(tail_capture([(20e-6, 4e-6, 2.5e-3)], polarity), polarity=polarity)
    assert found.share_pct == pytest.approx(5.0, abs=1e-3)
    assert found.magnitude_pct == pytest.approx(5.0, abs=1e-3)
    assert found.time_s == pytest.approx(19e-6, abs=20e-9)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_tail_against_the_pulse(polarity):
    found = tail(tail_capture([(30e-6, 4e-6, -1e-3)], polarity), polarity=polarity)
    assert found.share_pct == pytest.approx(-2.0, abs=1e-3)
    assert found.magnitude_pct == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("along, against, expected", [(1.5e-3, -2e-3, -4.0), (2e-3, -1.5e-3, 4.0)])
def test_tail_keeps_the_larger_side(along, against, expected):
    early_along = tail(tail_capture([(15e-6, 3e-6, along), (40e-6, 3e-6, against)]))
    early_against = tail(tail_capture([(15e-6, 3e-6, against), (40e-6, 3e-6, along)]))
    assert early_along.share_pct == pytest.approx(expected, abs=1e-3)
    assert early_against.share_pct == pytest.approx(expected, abs=1e-3)


def test_tail_window_starts_after_six_peaking_times():
    # a bare CR-RC2 pulse is (x/2)^2 exp(2 - x) of its peak at x = t/tau, so 36 exp(-10)
    # at 6 peaking times and 9 exp(-4) at 3; the first sample of the window lies up to 14 ns
    # late, where the pulse falls 2 % in that time
    capture = tail_capture()
    assert tail(capture).share_pct == pytest.approx(36 * math.exp(-10) * 100, rel=3e-2)
    assert tail(capture).time_s == pytest.approx(6e-6, abs=20e-9)
    assert tail(capture, start_peaks=3).share_pct == pytest.approx(9 * math.exp(-4) * 100, rel=3e-2)


def test_tail_bump_before_the_window_is_left_out():
    found = tail(tail_capture([(4e-6, 0.3e-6, -5e-3)]))
    assert found.magnitude_pct < 0.2


def test_tail_of_a_pulse_of_the_wrong_polarity():
    with pytest.raises(MeasurementError, match="wrong polarity"):
        tail(tail_capture([(20e-6, 4e-6, 2.5e-3)], polarity=1))
    with pytest.raises(MeasurementError, match="wrong polarity"):
        tail(tail_capture(polarity=-1), polarity=1)


def test_tail_of_a_short_record():
    with pytest.raises(MeasurementError, match="before the tail window"):
        tail(tail_capture(stop=5e-6))
    with pytest.raises(MeasurementError, match="at least 3 are needed"):
        tail(tail_capture(stop=7.01e-6))
    with pytest.raises(MeasurementError, match="starts before the peak"):
        tail(tail_capture(), start_peaks=0.5)


def test_tail_of_a_flat_line():
    t = tail_capture().t
    with pytest.raises(MeasurementError, match="no pulse"):
        tail(Capture(t, np.full(t.size, 0.6), 1e-6))


# linearity

def test_linearity_of_straight_line():
    charges = [2.0, 4.0, 6.0, 8.0, 10.0]
    result = linearity(charges, [(10.0 * q + 20.0) * 1e-3 for q in charges])
    assert result.gain_mv_fc == pytest.approx(10.0, rel=1e-9)
    assert result.offset_mv == pytest.approx(20.0, abs=1e-9)
    assert result.inl_pct == pytest.approx(0.0, abs=1e-9)


def test_linearity_with_bend_at_full_scale():
    # 5 mV extra at 10 fC moves the fit to 10.5 mV/fC and 18 mV with a 2 mV largest residual
    charges = [8.0, 2.0, 10.0, 6.0, 4.0]
    amplitudes = [(10.0 * q + 20.0 + (5.0 if q == 10.0 else 0.0)) * 1e-3 for q in charges]
    result = linearity(charges, amplitudes)
    assert result.gain_mv_fc == pytest.approx(10.5, rel=1e-9)
    assert result.offset_mv == pytest.approx(18.0, abs=1e-9)
    assert result.inl_pct == pytest.approx(2.0 / 123.0 * 100.0, rel=1e-9)


@pytest.mark.parametrize("charges, amplitudes, cause", [
    (None, [0.01, 0.02, 0.03], "charges is missing"),
    ([1.0, 2.0, 3.0], None, "amplitudes is missing"),
    ([1.0, 2.0, math.nan], [0.01, 0.02, 0.03], "charges holds non-finite"),
    ([1.0, 2.0, 3.0], [0.01, math.inf, 0.03], "amplitudes holds non-finite"),
    ([1.0, 2.0, 3.0, 4.0], [0.01, 0.02, 0.03], "4 charges but 3 amplitudes"),
    ([1.0, 1.0, 2.0], [0.01, 0.01, 0.02], "three distinct charges"),
    ([1.0, 2.0, 3.0], [-0.01, -0.02, -0.03], "not positive"),
])
def test_linearity_rejects(charges, amplitudes, cause):
    with pytest.raises(MeasurementError, match=cause):
        linearity(charges, amplitudes)


# phase margin

def two_pole(freq, a0=1000.0, f1=1e3, f2=1e6):
    return a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def two_pole_margin(a0=1000.0, f1=1e3, f2=1e6):
    # |T| = 1 is a quadratic in fc^2
    a, b = 1 / f1 ** 2 + 1 / f2 ** 2, 1 / (f1 * f2)
    square = (-a + math.sqrt(a * a - 4 * b * b * (1 - a0 ** 2))) / (2 * b * b)
    crossing = math.sqrt(square)
    return 180.0 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2)), crossing


FREQ = np.logspace(1, 9, 801)


@pytest.mark.parametrize("a0, f1, f2", [(1000.0, 1e3, 1e6), (100.0, 1e4, 1e5)])
def test_phase_margin_of_two_pole_loop(a0, f1, f2):
    margin, crossing = two_pole_margin(a0, f1, f2)
    result = phase_margin(FREQ, two_pole(FREQ, a0, f1, f2))
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.01)
    assert result.unity_gain_hz == pytest.approx(crossing, rel=1e-3)


def test_phase_margin_of_inverted_probe():
    margin, crossing = two_pole_margin()
    result = phase_margin(FREQ, -two_pole(FREQ), inverted=True)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.01)
    assert result.unity_gain_hz == pytest.approx(crossing, rel=1e-3)
    with pytest.raises(MeasurementError, match="use inverted"):
        phase_margin(FREQ, -two_pole(FREQ))


def double_crossing(first_deg, second_deg):
    """Loop gain falling through 1 at 10^4.2 Hz, back above 1 from 10^5.3125 Hz and
    through 1 again at 10^(5.5 + 0.3 / 1.3) Hz, with a set phase at each fall."""
    x = np.log10(FREQ)
    magnitude = np.interp(x, [1.0, 5.0, 5.5, 6.5, 9.0], [2.0, -0.5, 0.3, -1.0, -3.0])
    phase = np.interp(x, [1.0, 2.0, 4.5, 5.1, 5.45, 5.6, 9.0],
                      [0.0, first_deg, first_deg, -100.0, -100.0, second_deg, second_deg])
    return 10 ** magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_worse_at_first_crossing():
    result = phase_margin(FREQ, double_crossing(-150.0, -120.0))
    assert result.phase_margin_deg == pytest.approx(30.0, abs=1e-6)
    assert result.unity_gain_hz == pytest.approx(10 ** 4.2, rel=1e-6)


def test_phase_margin_worse_at_later_crossing():
    result = phase_margin(FREQ, double_crossing(-120.0, -150.0))
    assert result.phase_margin_deg == pytest.approx(30.0, abs=1e-6)
    assert result.unity_gain_hz == pytest.approx(10 ** (5.5 + 0.3 / 1.3), rel=1e-6)


@pytest.mark.parametrize("freq, gain, cause", [
    (None, [10.0, 0.1], "frequency is missing"),
    ([1.0, 2.0], None, "loop gain is missing"),
    ([1.0, 2.0, 3.0], [10.0, 0.1], "loop gain has shape"),
    ([1.0, math.nan], [10.0, 0.1], "frequency holds non-finite"),
    ([1.0, 2.0], [10.0, math.nan], "non-finite or zero"),
    ([1.0, 2.0], [10.0, 0.0], "non-finite or zero"),
    ([2.0, 1.0], [10.0, 0.1], "not strictly increasing"),
    ([0.0, 1.0], [10.0, 0.1], "must be positive"),
    ([1.0, 2.0], [0.5, 0.1], "below 1"),
    (FREQ[:400], two_pole(FREQ[:400]), "never falls below 1"),
])
def test_phase_margin_rejects(freq, gain, cause):
    with pytest.raises(MeasurementError, match=cause):
        phase_margin(freq, gain)


def test_phase_margin_rejects_text_loop_gain():
    with pytest.raises(MeasurementError, match="loop gain"):
        phase_margin([1.0, 2.0], ["high", "low"])


# worst

@pytest.mark.parametrize("runs", [[("ss", 41.0), ("ff", 57.0)], [("ff", 57.0), ("ss", 41.0)]])
def test_worst_in_both_orders(runs):
    assert worst(runs) == ("ss", 41.0)
    assert worst(runs, lowest=False) == ("ff", 57.0)
    assert worst(dict(runs)) == ("ss", 41.0)


@pytest.mark.parametrize("runs", [[("tt", 3.0), ("sf", 3.0)], [("sf", 3.0), ("tt", 3.0)]])
def test_worst_tie_goes_to_first_label(runs):
    assert worst(runs) == ("sf", 3.0)
    assert worst(runs, lowest=False) == ("sf", 3.0)


@pytest.mark.parametrize("runs, cause", [
    (None, "runs are missing"),
    ([], "no runs"),
    ([("tt", 1.0), ("ss",)], "not a \\(label, value\\) pair"),
    ({"tt": 1.0, "ss": math.nan}, "value of run 'ss' is not finite"),
    ({"tt": 1.0, "ss": None}, "value of run 'ss' is not a number"),
])
def test_worst_rejects(runs, cause):
    with pytest.raises(MeasurementError, match=cause):
        worst(runs)


# settling

def exponential(tau, step_v, final_v=0.9, t0=1e-6):
    t = uneven_grid(0.0, 40e-6, 10e-9)
    v = np.where(t >= t0, final_v + step_v * np.exp(-(t - t0) / tau), final_v + 1.0)
    return Capture(t, v, t0)


def test_settling_of_one_exponential():
    settled = settling_time(exponential(1e-6, 0.1), 1e-3, 0.9)
    assert settled == pytest.approx(1e-6 * math.log(100.0), rel=1e-4)
    assert settling_time(exponential(1e-6, -0.1), 1e-3) == pytest.approx(1e-6 * math.log(100.0), rel=1e-4)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_settling_takes_slowest_in_both_orders(taus):
    captures = [exponential(tau, 0.1) for tau in taus]
    assert settling_time(captures, 1e-3) == pytest.approx(2e-6 * math.log(100.0), rel=1e-4)


def test_settling_with_one_final_value_per_capture():
    captures = [exponential(1e-6, 0.1, final_v=0.9), exponential(2e-6, 0.05, final_v=0.4)]
    settled = settling_time(captures, 1e-3, [0.9, 0.4])
    assert settled == pytest.approx(2e-6 * math.log(50.0), rel=1e-4)


def test_settling_inside_band_from_t0():
    assert settling_time(exponential(1e-6, 0.5e-3), 1e-3) == 0.0


@pytest.mark.parametrize("captures, band, final, cause", [
    (None, 1e-3, None, "captures are missing"),
    ([], 1e-3, None, "no captures"),
    ([exponential(1e-6, 0.1)], 0.0, None, "band must be positive"),
    ([exponential(1e-6, 0.1)], math.nan, None, "band is not finite"),
    ([exponential(1e-6, 0.1)] * 2, 1e-3, [0.9], "1 final values for 2 captures"),
    ([exponential(1e-6, 0.1)], 1e-3, 0.5, "outside the band at the end"),
    ([exponential(1e-6, 0.1), exponential(30e-6, 0.1)], 1e-3, 0.9, "signal 1 is outside"),
])
def test_settling_rejects(captures, band, final, cause):
    with pytest.raises(MeasurementError, match=cause):
        settling_time(captures, band, final)


# ramp capacitance

def test_ramp_capacitance():
    assert ramp_capacitance(ramp_capture(5e-12, 1e-6), 1e-6) == pytest.approx(5e-12, rel=1e-9)
    windowed = ramp_capacitance(ramp_capture(5e-12, 1e-6), 1e-6, (0.5e-6, 4e-6))
    assert windowed == pytest.approx(5e-12, rel=1e-9)


def test_ramp_capacitance_of_falling_ramp():
    capture = ramp_capture(2e-12, -1e-6, start_v=1.0)
    assert ramp_capacitance(capture, -1e-6) == pytest.approx(2e-12, rel=1e-9)
    with pytest.raises(MeasurementError, match="wrong sign"):
        ramp_capacitance(capture, 1e-6)


def test_ramp_capacitance_window_skips_clipping():
    capture = ramp_capture(5e-12, 1e-6, rail_v=0.8)
    with pytest.raises(MeasurementError, match="not a straight line"):
        ramp_capacitance(capture, 1e-6)
    assert ramp_capacitance(capture, 1e-6, (0.0, 2.5e-6)) == pytest.approx(5e-12, rel=1e-9)


@pytest.mark.parametrize("current, window, cause", [
    (0.0, None, "ramp current is zero"),
    (None, None, "ramp current is not a number"),
    (1e-6, 5e-6, "must be \\(start, stop\\)"),
    (1e-6, (0.0, 1e-6, 2e-6), "must be \\(start, stop\\)"),
    (1e-6, (3e-6, 1e-6), "fewer than three samples"),
])
def test_ramp_capacitance_rejects(current, window, cause):
    with pytest.raises(MeasurementError, match=cause):
        ramp_capacitance(ramp_capture(5e-12), current, window)


def test_ramp_capacitance_rejects_flat_line():
    with pytest.raises(MeasurementError, match="not a straight line"):
        ramp_capacitance(ramp_capture(5e-12, current=0.0), 1e-6)
