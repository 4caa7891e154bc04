import math
from dataclasses import asdict

import numpy as np
import pytest

from nepshaper import model_records
from nepshaper.measure import ramp_capacitance
from nepshaper.model import Parameters
from nepshaper.model_records import (ModelDie, Pending, code_law, deviations, drawn,
                                     injector_sigma, make_die, spice_number, transfer,
                                     trim_array, trim_dies)
from nepshaper.sim import ROOT, SimulationError
from nepshaper.trim import TrimError, tau_factor

from synthetic import pulse_capture

TRIMCAP = (ROOT / "spice" / "trimcap.spice").read_text()
INJECTOR = (ROOT / "spice" / "injector.spice").read_text()
HALF_UNIT = (7.3 / 10.3) ** 2


def nominal(**changes):
    values = dict(cf=250e-15, zout=9e3, isat=5e-10, vsat=0.03, idc=1e-10, npz=32, voff=0.0,
                  vslope=0.1, csig=1.5e-12, cvss=3e-12, rd=49e3, gain1=2.7, tau1=0.47e-6,
                  zero1=-5e-9, gain2=4.5, tau2=0.48e-6, zero2=-3e-9, vbase=0.84, out_min=0.15,
                  out_max=1.05)
    values.update(changes)
    return Parameters(**values)


# netlist parsing

@pytest.mark.parametrize("text, value", [("10.3u", 10.3e-6), ("4p", 4e-12), ("2meg", 2e6),
                                         ("1e-3", 1e-3), ("7", 7.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_trim_array_of_the_netlist():
    array = trim_array(TRIMCAP)
    assert array.bit_units == pytest.approx((1, 2, 4, 8))
    assert array.signal_units == 0
    assert array.ground_units == pytest.approx(7 + HALF_UNIT)
    assert [array.units_on_outp(code) for code in (0, 5, 8, 15)] == pytest.approx([0, 5, 8, 15])


def test_fixed_unit_on_outp_is_read_from_the_netlist():
    signal = TRIMCAP.replace("xcv1 X VSS", "xcf1 X OUTP")
    array = trim_array(signal)
    assert array.signal_units == pytest.approx(1)
    assert array.ground_units == pytest.approx(6 + HALF_UNIT)
    assert array.units_on_outp(8) == pytest.approx(9)


def test_trim_array_rejects_unknown_plate():
    with pytest.raises(SimulationError):
        trim_array(TRIMCAP.replace("xcu1 X b0", "xcu1 X stray"))


def test_injector_sigma_by_kit_law():
    assert injector_sigma(INJECTOR) == pytest.approx(0.01 / 8.1)


# code laws

def test_gain_code_moves_units_and_holds_ctot():
    law = code_law(TRIMCAP, csig_trim=8 * 160e-15)
    base = nominal()
    for code in (0, 7, 15):
        moved = law.at(base, 3, code)
        assert moved.csig - base.csig == pytest.approx((code - 8) * 160e-15)
        assert moved.csig + moved.cvss == pytest.approx(base.csig + base.cvss)
        assert moved.rd == base.rd and moved.tau1 == base.tau1


def test_unit_follows_the_fixed_share():
    moved = TRIMCAP.replace("xcv1 X VSS", "xcf1 X OUTP")
    assert code_law(moved, csig_trim=9 * 160e-15).unit_f == pytest.approx(160e-15)


def test_tau_code_scales_time_constants_only():
    law = code_law(TRIMCAP, csig_trim=8 * 160e-15)
    base = nominal()
    slow = law.at(base, 7, 8)
    scale = tau_factor(7) / tau_factor(3)
    assert slow.rd == pytest.approx(base.rd * scale)
    assert slow.tau1 == pytest.approx(base.tau1 * scale)
    assert slow.tau2 == pytest.approx(base.tau2 * scale)
    assert (slow.gain1, slow.gain2, slow.csig, slow.cf) == (base.gain1, base.gain2, base.csig, base.cf)


# seeded draws

def test_draws_are_fixed_by_the_seed():
    first, again, other = deviations(5), deviations(5), deviations(5, seed=model_records.SEED + 1)
    assert [sorted(row.items()) for row in first] == [sorted(row.items()) for row in again]
    assert first[0]["cf"] != other[0]["cf"]
    assert deviations(3) == deviations(5)[:3]


def test_zero_draw_is_the_nominal_die(monkeypatch):
    monkeypatch.setitem(model_records.RELATIVE, "cf", 0.01)
    zero = dict.fromkeys(deviations(1)[0], 0.0)
    assert drawn(nominal(), zero) == nominal()


def test_draws_scale_by_their_sigma(monkeypatch):
    monkeypatch.setitem(model_records.RELATIVE, "cf", 0.01)
    monkeypatch.setitem(model_records.ABSOLUTE, "voff", 2e-3)
    deviation = dict.fromkeys(deviations(1)[0], 0.0)
    deviation.update(cf=2.0, voff=-1.5)
    die = drawn(nominal(), deviation)
    assert die.cf == pytest.approx(250e-15 * 1.02)
    assert die.voff == pytest.approx(-3e-3)
    assert asdict(die) | {"cf": 250e-15, "voff": 0.0} == asdict(nominal())


def test_spread_of_many_draws(monkeypatch):
    monkeypatch.setitem(model_records.RELATIVE, "rd", 0.005)
    rows = deviations(4000)
    values = np.array([drawn(nominal(), row).rd for row in rows]) / 49e3 - 1
    assert np.std(values) == pytest.approx(0.005, rel=0.05)


# adapter

def test_die_ramps_give_its_capacitances():
    law = code_law(TRIMCAP, csig_trim=8 * 160e-15)
    deviation = dict.fromkeys(deviations(1)[0], 0.0)
    deviation.update(injector=1.0, monitor=-2.0)
    die = make_die(nominal(), law, (5.6e-12, 7.2e-12), deviation, 0.001)
    low = ramp_capacitance(die.ramp_cmon(False), die.cmon_current_a)
    high = ramp_capacitance(die.ramp_cmon(True), die.cmon_current_a)
    assert low == pytest.approx(5.6e-12, rel=1e-6)
    assert (high - low) / 16 == pytest.approx(100e-15 * (1 - 0.0005), rel=1e-6)
    assert die.injector_f == pytest.approx(100e-15 * 1.001)
    assert die.test_charge_c == pytest.approx(100e-15 * 1.001 * die.cal_step_v)


def test_die_asks_for_missing_pulses():
    die = ModelDie(nominal(), code_law(TRIMCAP, 8 * 160e-15), 5.6e-12, 7.2e-12, 100e-15)
    with pytest.raises(Pending) as missing:
        die.pulse(3, 8)
    assert missing.value.key == (3, 8)


def synthetic_runs(calls):
    """Model runs replaced by CR-RC2 pulses whose gain follows csig and whose peaking time
    follows tau1."""
    def fake(corner, name, instances):
        calls.append(len(instances))
        captures = []
        for parameters, charge in instances:
            gain_v_c = 10e12 * parameters.csig / 1.5e-12
            tau = parameters.tau1 / 0.47e-6 * 0.5e-6
            captures.append(pulse_capture(amplitude=gain_v_c * charge, tau=tau,
                                          t0=model_records.START_S))
        return captures
    return fake


def test_trim_dies_in_rounds(monkeypatch):
    calls = []
    monkeypatch.setattr(model_records, "run_instances", synthetic_runs(calls))
    law = code_law(TRIMCAP, csig_trim=8 * 160e-15)
    zero = dict.fromkeys(deviations(1)[0], 0.0)
    dies = [make_die(nominal(csig=csig), law, (5.6e-12, 7.2e-12), zero, 0.001)
            for csig in (1.5e-12, 1.5e-12 - 160e-15, 1.5e-12 + 320e-15)]
    results = trim_dies(None, "trim", dies)
    assert [result.gain_code for result in results] == [8, 9, 6]
    assert all(result.tau_code == 3 for result in results)
    assert all(math.isclose(result.gain_mv_fc, 10.0, rel_tol=0.01) for result in results)
    assert calls[0] == 3 and len(calls) == max(result.captures - 2 for result in results)


def test_trim_dies_keeps_a_failed_die(monkeypatch):
    monkeypatch.setattr(model_records, "run_instances", synthetic_runs([]))
    law = code_law(TRIMCAP, csig_trim=8 * 160e-15)
    zero = dict.fromkeys(deviations(1)[0], 0.0)
    good = make_die(nominal(), law, (5.6e-12, 7.2e-12), zero, 0.001)
    flat = make_die(nominal(), law, (5.6e-12, 5.6e-12), zero, 0.001)
    results = trim_dies(None, "trim", [good, flat])
    assert results[0].gain_code == 8
    assert isinstance(results[1], TrimError) and results[1].step.startswith("1")


# transfer

def test_transfer_reads_zero_charge_at_the_peak_time():
    charges = np.array([0.0, 0.5, 1.0])
    captures = [pulse_capture(amplitude=0.01 * charge + 1e-4) for charge in charges]
    peaks = transfer(captures, charges)
    assert peaks == pytest.approx(0.01 * charges + 1e-4, rel=1e-3)


# spread of the sample cards

def test_spread_of_sample_cards(tmp_path, capsys):
    for number, cf in enumerate((250e-15, 252e-15, 254e-15), start=1):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "nepshaper_model.spice").write_text(nominal(cf=cf).card() + "\n")
    (tmp_path / "nepshaper_model.spice").write_text(nominal(cf=1e-12).card() + "\n")
    assert model_records.spread(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "3 samples"
    row = next(line.split() for line in lines if line.startswith("cf "))
    assert float(row[1]) == pytest.approx(252e-15)
    assert float(row[2]) == pytest.approx(2e-15, rel=1e-3)


def test_spread_needs_samples(tmp_path):
    with pytest.raises(SimulationError):
        model_records.spread(tmp_path)
