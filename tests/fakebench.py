"""Bench stand-in that returns synthetic captures for the trim."""

from nepshaper.trim import GAIN_CODES, tau_factor

from synthetic import pulse_capture, ramp_capture

CINJ_F = 50e-15
CAL_STEP_V = 0.1
TEST_CHARGE_FC = CINJ_F * CAL_STEP_V * 1e15
SHAPING_US = 0.85
DELAY_US = 0.01
LINEAR_GAINS = {code: 8.0 + 0.25 * code for code in GAIN_CODES}


def peaking_us(tau_code):
    return DELAY_US + SHAPING_US * tau_factor(tau_code)


class FakeBench:
    """Ramps for 16 and 32 injector units plus stray_f, and CR-RC^2 pulses.

    replace maps "low", "high" or (tau_code, gain_code) to a capture returned
    instead of the synthetic one.
    """

    cmon_current_a = 1e-6
    cal_step_v = CAL_STEP_V

    def __init__(self, gains=LINEAR_GAINS, stray_f=4e-12, replace=None):
        self.gains = gains
        self.stray_f = stray_f
        self.replace = replace or {}
        self.calls = []

    def ramp_cmon(self, select):
        key = "high" if select else "low"
        self.calls.append(key)
        if key in self.replace:
            return self.replace[key]
        units = 16 + 16 * bool(select)
        return ramp_capture(units * CINJ_F + self.stray_f, self.cmon_current_a)

    def pulse(self, tau_code, gain_code):
        key = (tau_code, gain_code)
        self.calls.append(key)
        if key in self.replace:
            return self.replace[key]
        amplitude = self.gains[gain_code] * TEST_CHARGE_FC * 1e-3
        tau = SHAPING_US * tau_factor(tau_code) / 2 * 1e-6
        return pulse_capture(amplitude, tau, delay=DELAY_US * 1e-6, stop=8e-6, step=5e-9)
