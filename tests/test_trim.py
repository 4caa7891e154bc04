import numpy as np
import pytest

from nepshaper.measure import Capture
from nepshaper.trim import TrimError, nearest_code, tau_factor, trim, trim_tau

from fakebench import LINEAR_GAINS, FakeBench, peaking_us
from synthetic import ramp_capture, read_case

# chosen codes

def test_tau_factor_table():
    assert [round(tau_factor(code), 3) for code in range(8)] == [0.745, 0.83, 0.915, 1.0, 1.085, 1.17, 1.255, 1.34]


def test_trim_picks_known_codes():
    bench = FakeBench()
    result = trim(bench, target_tpeak_us=1.00, target_gain_mv_fc=10.75)
    assert (result.tau_code, result.gain_code) == (5, 11)
    assert result.cinj_ff == pytest.approx(50.0, rel=1e-9)
    assert result.test_charge_fc == pytest.approx(5.0, rel=1e-9)
    assert result.cmon_low_pf == pytest.approx(4.8, rel=1e-9)
    assert result.cmon_high_pf == pytest.approx(5.6, rel=1e-9)
    assert result.tpeak_us == pytest.approx(peaking_us(5), abs=1e-4)
    assert result.gain_mv_fc == pytest.approx(10.75, rel=1e-5)
    assert result.gain_pretrim_mv_fc == pytest.approx(10.0, rel=1e-5)


def test_stray_capacitance_does_not_move_trim():
    clean = trim(FakeBench(stray_f=0.0))
    stray = trim(FakeBench(stray_f=4e-12))
    assert stray.cmon_low_pf - clean.cmon_low_pf == pytest.approx(4.0, rel=1e-9)
    assert stray.cinj_ff == pytest.approx(clean.cinj_ff, rel=1e-9)
    assert stray.cinj_ff == pytest.approx(50.0, rel=1e-9)
    assert (stray.tau_code, stray.gain_code) == (clean.tau_code, clean.gain_code)
    assert stray.gain_mv_fc == pytest.approx(clean.gain_mv_fc, rel=1e-9)


# code boundaries and ties

@pytest.mark.parametrize("target, code", [(10.615, 10), (10.635, 11)])
def test_gain_target_either_side_of_midpoint(target, code):
    # codes 10 and 11 give 10.5 and 10.75 mV/fC
    assert trim(FakeBench(), target_gain_mv_fc=target).gain_code == code


@pytest.mark.parametrize("target, code", [(0.966, 4), (0.971, 5)])
def test_tau_target_either_side_of_midpoint(target, code):
    assert (peaking_us(4) + peaking_us(5)) / 2 == pytest.approx(0.968375)
    assert trim(FakeBench(), target_tpeak_us=target).tau_code == code
    assert trim_tau(FakeBench(), target_tpeak_us=target)[0] == code


@pytest.mark.parametrize("measured", [{8: 10.0, 9: 10.25}, {9: 10.25, 8: 10.0}])
def test_nearest_code_tie_picks_lower(measured):
    assert nearest_code(measured, 10.125) == 8
    assert nearest_code(measured, 10.126) == 9


def test_trim_tie_picks_lower_code():
    # code 8 is measured first, in the time-constant step
    gains = dict(LINEAR_GAINS)
    gains[8] = gains[7]
    result = trim(FakeBench(gains), target_gain_mv_fc=gains[7])
    assert result.gain_code == 7


@pytest.mark.parametrize("gains", [
    {code: 11.75 - 0.25 * code for code in range(16)},
    {code: 10.0 for code in range(16)},
])
def test_gain_not_rising_with_code(gains):
    with pytest.raises(TrimError, match="gain does not rise with the code") as caught:
        trim(FakeBench(gains))
    assert caught.value.step == "3 (gain code)"


# garbled captures

def garbled_pulses():
    clean = FakeBench().pulse(3, 8)
    holed = clean.v.copy()
    holed[300:303] = np.nan
    cut = clean.t < clean.t0 + 0.5e-6
    return {
        "nan": (Capture(clean.t, holed, clean.t0), "capture voltage holds non-finite values"),
        "flat": (Capture(clean.t, np.full(clean.t.size, 0.6), clean.t0), "no pulse"),
        "truncated": (Capture(clean.t[cut], clean.v[cut], clean.t0), "pulse is clipped"),
        "polarity": (Capture(clean.t, 1.2 - clean.v, clean.t0), "wrong polarity"),
        "recorded": (read_case("pulse_garbled.csv")[0], "capture voltage holds non-finite values"),
    }


@pytest.mark.parametrize("garble", garbled_pulses())
def test_garbled_pulse_stops_tau_step(garble):
    capture, cause = garbled_pulses()[garble]
    with pytest.raises(TrimError, match=f"^trim step 2 \\(time-constant code\\): "
                                        f"pulse at TAU 3, gain code 8: .*{cause}") as caught:
        trim(FakeBench(replace={(3, 8): capture}))
    assert caught.value.step == "2 (time-constant code)"
    with pytest.raises(TrimError, match=cause):
        trim_tau(FakeBench(replace={(3, 8): capture}))


def test_garbled_pulse_stops_gain_step():
    capture, cause = garbled_pulses()["nan"]
    with pytest.raises(TrimError, match=f"^trim step 3 \\(gain code\\): pulse at TAU 5, gain code 15: {cause}"):
        trim(FakeBench(replace={(5, 15): capture}))


def garbled_ramps():
    low = ramp_capture(16 * 50e-15 + 4e-12)
    holed = low.v.copy()
    holed[50] = np.nan
    return {
        "clipped": ({"high": ramp_capture(32 * 50e-15 + 4e-12, rail_v=0.8)}, "CMON ramp: the ramp is not a straight line"),
        "nan": ({"low": Capture(low.t, holed, low.t0)}, "CMON ramp: capture voltage holds non-finite values"),
        "falling": ({"low": Capture(low.t, 1.2 - low.v, low.t0)}, "CMON ramp: ramp slope .* has the wrong sign"),
        "same": ({"high": low}, "CMON difference 0 pF is not positive"),
    }


@pytest.mark.parametrize("garble", garbled_ramps())
def test_garbled_ramp_stops_injector_step(garble):
    replace, cause = garbled_ramps()[garble]
    with pytest.raises(TrimError, match=f"^trim step 1 \\(injector capacitance\\): {cause}") as caught:
        trim(FakeBench(replace=replace))
    assert caught.value.step == "1 (injector capacitance)"


def test_calibration_step_not_positive():
    bench = FakeBench()
    bench.cal_step_v = 0.0
    with pytest.raises(TrimError, match="calibration step 0 V is not positive"):
        trim(bench)


# capture count

def test_trim_counts_captures():
    bench = FakeBench()
    result = trim(bench, target_gain_mv_fc=10.75)
    assert bench.calls == ["low", "high", (3, 8), (4, 8), (5, 8), (6, 8),
                           (5, 0), (5, 15), (5, 10), (5, 11), (5, 12)]
    assert result.captures == 11
    assert len(result.points) == 9


def test_trim_tau_alone():
    bench = FakeBench()
    code, tpeak_us = trim_tau(bench)
    assert code == 5
    assert tpeak_us == pytest.approx(peaking_us(5), abs=1e-4)
    assert bench.calls == [(3, 8), (4, 8), (5, 8), (6, 8)]
