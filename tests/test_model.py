import math

import numpy as np
import pytest

from nepshaper.measure import MeasurementError
from nepshaper.model import (Parameters, ac_columns, check_blocks, copies_slope, cumulative_charge,
                             line_fit, output_impedance, pole_zero, preamplifier, reset_law)
from nepshaper.sim import SimulationError


def stage_response(frequency, gain, tau, zero):
    s = 2j * math.pi * np.asarray(frequency)
    return -gain * (1 + s * zero) / (1 + s * tau)


# stage fit

def test_pole_zero_recovers_stage():
    frequency = np.logspace(3, 7, 81)
    gain, tau, zero = pole_zero(frequency, stage_response(frequency, 2.72, 0.47e-6, -6e-9))
    assert gain == pytest.approx(2.72, rel=1e-9)
    assert tau == pytest.approx(0.47e-6, rel=1e-9)
    assert zero == pytest.approx(-6e-9, rel=1e-6)


def test_pole_zero_rejects_non_inverting_stage():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasurementError):
        pole_zero(frequency, -stage_response(frequency, 2.0, 0.5e-6, 0.0))


def test_pole_zero_needs_points_in_band():
    frequency = np.array([1e2, 2e2, 5e7])
    with pytest.raises(MeasurementError):
        pole_zero(frequency, stage_response(frequency, 2.0, 0.5e-6, 0.0))


# reset law

def test_reset_law_passes_both_points():
    isat, vsat = 520e-12, 30e-3
    rest, late = 12e-3, 90e-3
    found_isat, found_vsat = reset_law(isat * math.tanh(rest / vsat), rest,
                                       isat * math.tanh(late / vsat), late)
    assert found_isat == pytest.approx(isat, rel=1e-6)
    assert found_vsat == pytest.approx(vsat, rel=1e-6)


@pytest.mark.parametrize("idc, rest, ireturn, late", [
    (200e-12, 12e-3, 150e-12, 90e-3),
    (200e-12, 90e-3, 500e-12, 12e-3),
    (100e-12, 10e-3, 2e-9, 20e-3),
])
def test_reset_law_rejects_impossible_points(idc, rest, ireturn, late):
    with pytest.raises(MeasurementError):
        reset_law(idc, rest, ireturn, late)


# waveform helpers

def test_line_fit_and_charge():
    t = np.linspace(0, 1e-6, 101)
    slope, intercept = line_fit(t, 0.3 + 2e3 * t, 0.2e-6, 0.8e-6)
    assert slope == pytest.approx(2e3)
    assert intercept == pytest.approx(0.3)
    assert cumulative_charge(t, np.full_like(t, 1e-9))[-1] == pytest.approx(1e-15)
    with pytest.raises(MeasurementError):
        line_fit(t, t, 2e-6, 3e-6)


def synthetic_pulse(charge=20e-15, cf=250e-15, csig=6.7e-12, slope=1.3e3, idc=200e-12,
                    copies_rest=9e-9, copies_step=10e-9, start=3e-6):
    """A csa pulse with X held: an ideal step, a straight return and constant copies."""
    t = np.arange(0, start + 9e-6, 5e-9)
    after = np.clip((t - start) / 10e-9, 0, 1)
    step = charge / cf
    outp = 0.74 - after * (step - slope * (t - start))
    drop_rest = 12e-3
    vin = outp + drop_rest
    vin = np.where(after, 0.74 + drop_rest, vin)
    x = np.full_like(t, 0.757)
    copies = copies_rest + after * copies_step
    into_x = csig * np.gradient(outp, t) - copies
    reset = np.full_like(t, idc)
    return {"time": t, "v(outp)": outp, "v(in)": vin, "v(x)": x, "i(vprobe)": reset,
            "i(vx)": into_x}


def test_preamplifier_reads_synthetic_pulse():
    table = synthetic_pulse()
    found = preamplifier(table, 20e-15, 3e-6)
    assert found["cf"] == pytest.approx(250e-15, rel=2e-3)
    assert found["csig"] == pytest.approx(6.7e-12, rel=1e-2)
    assert found["idc"] == pytest.approx(200e-12)
    assert found["voff"] == pytest.approx(0.757 - 0.752, abs=1e-6)
    assert found["isat"] > found["idc"]


def test_preamplifier_rejects_missing_step():
    table = synthetic_pulse(charge=0.0)
    with pytest.raises(MeasurementError):
        preamplifier(table, 20e-15, 3e-6)


def test_output_impedance_from_offset_while_x_recovers():
    start = 3e-6
    t = np.arange(0, start + 9e-6, 5e-9)
    csig, zout = 8e-12, 7.3e3
    line = 0.66 + 1.3e3 * (t - start)
    error = 1e-3 * (t >= start) * np.exp(-(t - start) / 0.5e-6)
    outp = line + error
    # x such that outp stands off the line by zout times the current into csig
    x = outp + cumulative_charge(t, error / (zout * csig))
    table = {"time": t, "v(outp)": outp, "v(x)": x}
    assert output_impedance(table, start, csig) == pytest.approx(zout, rel=2e-2)


def test_copies_slope_from_current_while_x_recovers():
    start = 3e-6
    t = np.arange(0, start + 9e-6, 5e-9)
    after = t >= start
    x = 0.757 - 0.05 * after * np.exp(-(t - start) / 0.5e-6)
    outp = 0.74 - 0.077 * after
    found = {"csig": 6.7e-12, "npz": 37.0, "isat": 517e-12, "vsat": 30e-3}
    copies = (found["npz"] * found["isat"] * np.exp((x - 0.757) / 0.045)
              * np.tanh((x - outp) / found["vsat"]))
    table = {"time": t, "v(outp)": outp, "v(x)": x,
             "i(vx)": found["csig"] * np.gradient(outp - x, t) - copies}
    assert copies_slope(table, start, found) == pytest.approx(0.045, rel=1e-3)


def test_copies_slope_rejects_rising_current():
    start = 3e-6
    t = np.arange(0, start + 9e-6, 5e-9)
    x = 0.757 - 0.05 * (t >= start) * np.exp(-(t - start) / 0.5e-6)
    outp = np.full_like(t, 0.66)
    found = {"csig": 6.7e-12, "npz": 37.0, "isat": 517e-12, "vsat": 30e-3}
    copies = found["npz"] * found["isat"] * np.exp(-(x - 0.757) / 0.045)
    table = {"time": t, "v(outp)": outp, "v(x)": x,
             "i(vx)": found["csig"] * np.gradient(outp - x, t) - copies}
    with pytest.raises(MeasurementError):
        copies_slope(table, start, found)


# files

def test_ac_columns_reads_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(out) v(out) i(vin) i(vin)\n"
                    " 1e3 1.0 -0.5 2e-6 3e-6\n"
                    " 1e4 0.5 -0.25 1e-6 1e-6\n")
    frequency, (out, current) = ac_columns(path, 2)
    assert list(frequency) == [1e3, 1e4]
    assert out[0] == 1.0 - 0.5j
    assert current[1] == 1e-6 + 1e-6j
    with pytest.raises(SimulationError):
        ac_columns(path, 3)


def test_check_blocks_needs_transistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa IN OUT VDD VSS\n"
                       "xm1 OUT IN VDD VDD sg13_lv_pmos w=1u l=1u\n.ends csa\n"
                       ".subckt stage1 A B\nr1 A B 1k\n.ends stage1\n")
    check_blocks(netlist, ("csa",))
    with pytest.raises(SimulationError, match="stage1"):
        check_blocks(netlist, ("csa", "stage1"))
    with pytest.raises(SimulationError, match="bias"):
        check_blocks(netlist, ("bias",))


def test_parameters_card_names_every_parameter():
    values = dict(cf=250e-15, zout=7e3, isat=5e-10, vsat=0.03, idc=2e-10, npz=38.0, voff=4e-3,
                  vslope=0.04, csig=8e-12, cvss=2e-12, rd=48e3, gain1=2.7, tau1=0.47e-6,
                  zero1=-6e-9, gain2=4.5, tau2=0.48e-6, zero2=-8e-9, vbase=0.84, out_min=0.01,
                  out_max=1.19)
    card = Parameters(**values).card()
    assert card.startswith(".model nepmodel nepshaper ")
    for name in values:
        assert f" {name}=" in card
    assert " soft=0.02" in card
