import numpy as np
import pytest

from nepshaper.measure import MeasurementError, loop_gain_at, loop_phase_at, saturation_margin

FREQ = np.logspace(3, 10, 281)


def one_pole(freq, a0=1e4, pole=1e4):
    return a0 / (1 + 1j * freq / pole)


@pytest.mark.parametrize("a0, pole", [(1e4, 1e4), (300.0, 2e5), (80.0, 5e6)])
def test_loop_gain_at_shaping_frequency(a0, pole):
    expected = abs(one_pole(325e3, a0, pole))
    assert loop_gain_at(FREQ, one_pole(FREQ, a0, pole), 325e3) == pytest.approx(expected, rel=1e-3)


def test_loop_gain_between_grid_points():
    assert loop_gain_at(FREQ, one_pole(FREQ), 1.234e6) == pytest.approx(abs(one_pole(1.234e6)), rel=1e-3)


def test_loop_gain_halves_with_twice_the_frequency():
    above = loop_gain_at(FREQ, one_pole(FREQ), 650e3)
    assert loop_gain_at(FREQ, one_pole(FREQ), 325e3) / above == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("freq, gain, at, cause", [
    (None, one_pole(FREQ), 325e3, "frequency is missing"),
    (FREQ, one_pole(FREQ)[:-1], 325e3, "shape"),
    (FREQ[::-1], one_pole(FREQ), 325e3, "not strictly increasing"),
    (FREQ, np.where(FREQ > 1e6, np.nan, one_pole(FREQ)), 325e3, "non-finite"),
    (FREQ, one_pole(FREQ), 1e11, "outside the sweep"),
    (FREQ, one_pole(FREQ), "fast", "not a number"),
])
def test_loop_gain_rejects(freq, gain, at, cause):
    with pytest.raises(MeasurementError, match=cause):
        loop_gain_at(freq, gain, at)


def test_loop_gain_rejects_text():
    with pytest.raises(MeasurementError, match="not numeric"):
        loop_gain_at(FREQ, ["large"] * FREQ.size, 325e3)



@pytest.mark.parametrize("pole, expected", [(1e4, -88.24), (325e3, -45.0), (5e6, -3.72)])
def test_loop_phase_of_one_pole(pole, expected):
    assert loop_phase_at(FREQ, one_pole(FREQ, pole=pole), 325e3) == pytest.approx(expected, abs=0.05)


def test_loop_phase_unwraps_past_minus_180():
    two_poles = one_pole(FREQ, pole=1e4) / (1 + 1j * FREQ / 2e4) ** 2
    expected = -np.degrees(np.arctan(325e3 / 1e4) + 2 * np.arctan(325e3 / 2e4))
    assert expected < -180
    assert loop_phase_at(FREQ, two_poles, 325e3) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("gain, at, cause", [
    (-one_pole(FREQ), 325e3, "not positive-real"),
    (one_pole(FREQ), 1e11, "outside the sweep"),
    (one_pole(FREQ)[:10], 325e3, "shape"),
])
def test_loop_phase_rejects(gain, at, cause):
    with pytest.raises(MeasurementError, match=cause):
        loop_phase_at(FREQ, gain, at)

def test_saturation_margin_of_known_devices():
    vds = {"pair": [0.30, 0.25, 0.28], "drive": [0.40, 0.12, 0.35]}
    vdsat = {"pair": [0.10, 0.10, 0.10], "drive": [0.15, 0.15, 0.15]}
    device, margin = saturation_margin(vds, vdsat)
    assert device == "drive"
    assert margin == pytest.approx(-0.03)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_saturation_margin_in_both_orders(order):
    values = {"a": ([0.2, 0.3], [0.1, 0.1]), "b": ([0.2, 0.3], [0.05, 0.19])}
    vds = {name: values[name][0] for name in order}
    vdsat = {name: values[name][1] for name in order}
    assert saturation_margin(vds, vdsat) == ("a", pytest.approx(0.1))


@pytest.mark.parametrize("vds, vdsat, cause", [
    ({}, {}, "no devices"),
    ({"a": [0.2]}, {"b": [0.1]}, "different devices"),
    ({"a": [0.2]}, None, "different devices"),
    ({"a": [0.2, 0.3]}, {"a": [0.1]}, "1 Vdsat"),
    ({"a": ["high"]}, {"a": [0.1]}, "not numeric"),
    ({"a": [np.nan]}, {"a": [0.1]}, "non-finite"),
])
def test_saturation_margin_rejects(vds, vdsat, cause):
    with pytest.raises(MeasurementError, match=cause):
        saturation_margin(vds, vdsat)
