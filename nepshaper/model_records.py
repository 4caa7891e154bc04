"""Long records of the channel model at one corner: linearity over 0 to 50 fC, the code laws
against the blocks, the spread of the parameters under mismatch, and the trim of many drawn
dies."""

import math
import re
import sys
from collections import Counter
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from nepshaper import measure
from nepshaper.bench import report, run
from nepshaper.channel import Channel
from nepshaper.measure import Capture
from nepshaper.model import (GAIN_CODE, TAU_CODE, Parameters, compiled_model, extract, lower_case,
                             run_stage1, run_stage2, run_trimcap)
from nepshaper.sim import Run, SimulationError, charge_pulses, pwl
from nepshaper.trim import GAIN_CODES, TAU_CODES, TrimError, tau_factor, trim

LINEARITY_FC = np.arange(101) * 0.5
GAIN_CHARGE_FC = 20.0
START_S = 1e-6
RECORD_S = 6e-6
RAMP_START_S = 1e-6
WRDATA_COLUMNS = 40
ROUNDS = 20
DIES = 200
SEED = 17
GAIN_LIMITS_MV_FC = (9.7, 10.3)
TPEAK_LIMITS_US = (0.8, 1.2)
LAW_CODES = ((TAU_CODE, 0), (TAU_CODE, 15), (0, GAIN_CODE), (7, GAIN_CODE), (TAU_CODE, GAIN_CODE))

# relative sigma of one cap_cmim times the square root of its area in um2, from the kit's
# mismatch library
MIM_MISMATCH = 0.01

# die-to-die sigma of the parameters, from 8 mismatch samples at tt (make model-spread on the
# circuit of commit 59cc05b, before the fixed trim unit moved to OUTP), as a share of the
# value, or in volts and seconds for those that are signed or sit near a rail
RELATIVE = {
    "cf": 0.00071, "zout": 0.0038, "isat": 0.0906, "vsat": 0.0122, "idc": 0.00283,
    "npz": 0.0709, "vslope": 0.0886, "csig": 0.00015, "cvss": 0.00048, "rd": 0.00363,
    "gain1": 0.0037, "tau1": 0.00136, "gain2": 0.00177, "tau2": 0.0008,
}
ABSOLUTE = {"voff": 0.616e-3, "zero1": 0.0699e-9, "zero2": 0.099e-9, "vbase": 2.19e-3,
            "out_min": 0.118e-3, "out_max": 0.166e-3}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuit(netlist_text, name):
    """Lower-case word lists of the lines inside one subcircuit."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("*"):
            yield words


def mim_area_um2(words):
    size = dict(word.split("=", 1) for word in words if "=" in word)
    multiplier = spice_number(size.get("m", "1"))
    return spice_number(size["w"]) * spice_number(size["l"]) * 1e12 * multiplier


# gain and TAU code laws

@dataclass(frozen=True)
class TrimArray:
    """The trim array's capacitors between OUTP and X, in switched units of area."""

    signal_units: float
    ground_units: float
    bit_units: tuple

    def units_on_outp(self, code):
        return self.signal_units + sum(units for bit, units in enumerate(self.bit_units)
                                       if (code >> bit) & 1)


def trim_array(netlist_text):
    lines = list(subcircuit(netlist_text, "trimcap"))
    plates = {}
    for words in lines:
        if len(words) > 2 and words[2].startswith("trim") and words[2][4:].isdigit():
            for node in (words[1], words[3]):
                plates.setdefault(node, int(words[2][4:]))
    signal, ground, switched = [], [], {}
    for words in lines:
        if "cap_cmim" not in words or "x" not in words[1:3]:
            continue
        other = words[2] if words[1] == "x" else words[1]
        area = mim_area_um2(words)
        if other == "outp":
            signal.append(area)
        elif other in ("vss", "0"):
            ground.append(area)
        elif other in plates:
            switched.setdefault(plates[other], []).append(area)
        else:
            raise SimulationError(f"trimcap: capacitor from X to {other}, neither a plate nor a rail")
    if not switched:
        raise SimulationError("trimcap: no switched capacitors in the netlist")
    unit = min(min(areas) for areas in switched.values())
    bits = tuple(sum(switched.get(bit, [])) / unit for bit in range(max(switched) + 1))
    return TrimArray(sum(signal) / unit, sum(ground) / unit, bits)


@dataclass(frozen=True)
class CodeLaw:
    """Parameters at any code from those at TAU 3 and gain code 8. The gain code moves units
    of Csig between OUTP and ground with Ctot held, and TAU scales Rd and both stages' time
    constants."""

    array: TrimArray
    unit_f: float

    def at(self, parameters, tau_code, gain_code):
        moved = (self.array.units_on_outp(gain_code) - self.array.units_on_outp(GAIN_CODE)) * self.unit_f
        scale = tau_factor(tau_code) / tau_factor(TAU_CODE)
        return replace(parameters, csig=parameters.csig + moved, cvss=parameters.cvss - moved,
                       rd=parameters.rd * scale, tau1=parameters.tau1 * scale,
                       tau2=parameters.tau2 * scale)


def code_law(netlist_text, csig_trim):
    """The law with the unit taken from the trim array's signal share at gain code 8."""
    array = trim_array(netlist_text)
    return CodeLaw(array, csig_trim / array.units_on_outp(GAIN_CODE))


# drawn dies

def injector_sigma(netlist_text):
    """Relative sigma of the injector capacitor, by the kit's law for its area."""
    for words in subcircuit(netlist_text, "injector"):
        if "cap_cmim" in words and "inj" in words[1:3]:
            return MIM_MISMATCH / math.sqrt(mim_area_um2(words))
    raise SimulationError("injector: no capacitor on INJ in the netlist")


def deviations(count, seed=SEED):
    """Standard normal draws for each die, one for each spread parameter and for the injector
    and the monitor's switched half, the same for every corner."""
    names = sorted(RELATIVE) + sorted(ABSOLUTE) + ["injector", "monitor"]
    draws = np.random.default_rng(seed).standard_normal((count, len(names)))
    return [dict(zip(names, row)) for row in draws]


def drawn(nominal, deviation):
    values = asdict(nominal)
    for name, sigma in RELATIVE.items():
        values[name] *= 1 + sigma * deviation[name]
    for name, sigma in ABSOLUTE.items():
        values[name] += sigma * deviation[name]
    return Parameters(**values)


class Pending(Exception):
    """A pulse that the next batch of model runs must give first."""

    def __init__(self, key):
        super().__init__(f"no capture at TAU {key[0]}, gain code {key[1]}")
        self.key = key


@dataclass
class ModelDie:
    """One die as the trim sees it, the model at its codes behind the tester's pins."""

    parameters: Parameters
    law: CodeLaw
    cmon_low_f: float
    cmon_high_f: float
    injector_f: float
    cmon_current_a: float = Channel.cmon_current_a
    cal_step_v: float = Channel.cal_step_v
    held: Parameters | None = None
    captures: dict = field(default_factory=dict)

    def ramp_cmon(self, select):
        capacitance = self.cmon_high_f if select else self.cmon_low_f
        t = np.linspace(0.0, RAMP_START_S + 2e-6, 301)
        v = self.cmon_current_a * np.clip(t - RAMP_START_S, 0.0, None) / capacitance
        return Capture(t, v, RAMP_START_S)

    def pulse(self, tau_code, gain_code):
        key = (tau_code, gain_code)
        if key not in self.captures:
            raise Pending(key)
        return self.captures[key]

    @property
    def test_charge_c(self):
        return self.injector_f * self.cal_step_v

    def at(self, tau_code, gain_code):
        return self.law.at(self.parameters, tau_code, gain_code)


def make_die(nominal, law, cmon, deviation, sigma_unit):
    """A die from the nominal parameters, the transistor CMON ramps (low, high) and its draws.
    The trim reads the mean of the 16 switched monitor units, the injector is one unit."""
    low, high = cmon
    unit = (high - low) / 16
    switched = 16 * unit * (1 + sigma_unit / 4 * deviation["monitor"])
    return ModelDie(drawn(nominal, deviation), law, low, low + switched,
                    unit * (1 + sigma_unit * deviation["injector"]))


# model runs

def run_instances(corner, name, instances):
    """One transient of many model instances, each (parameters, charge in C), and OUT of each
    as a capture with the charge at START_S."""
    run = Run(corner, name)
    osdi = compiled_model(run.folder)
    lines = [f"* {len(instances)} channel models at {corner.name}"]
    for index, (parameters, charge) in enumerate(instances):
        lines += [f"iq{index} 0 in{index} {pwl(charge_pulses([(START_S, charge)]))}",
                  f"n{index} in{index} out{index} 0 m{index}", parameters.card(f"m{index}")]
    groups = [range(first, min(first + WRDATA_COLUMNS, len(instances)))
              for first in range(0, len(instances), WRDATA_COLUMNS)]
    control = [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=9"]
    control += ["save " + " ".join(f"v(out{index})" for index in group) for group in groups]
    control += [f"tran 5n {START_S + RECORD_S:.6g} 0 20n"]
    control += [f"wrdata out{number}.txt " + " ".join(f"v(out{index})" for index in group)
                for number, group in enumerate(groups)]
    run.simulate("\n".join(lines + control + [".endc", ".end"]) + "\n")

    captures = []
    for number, group in enumerate(groups):
        table = lower_case(run.table(f"out{number}.txt"))
        captures += [Capture(table["time"], table[f"v(out{index})"], START_S) for index in group]
    return captures


def amplitude_at(capture, time_s):
    level = measure.baseline(capture)
    return float(level - np.interp(time_s, capture.t, capture.v))


def transfer(captures, charges_fc):
    """Peak (V) of each capture; where there is no charge, OUT at the peak time of the
    smallest charge."""
    order = np.argsort(charges_fc)
    reference = next(index for index in order if charges_fc[index] > 0)
    found = measure.peak(captures[reference])
    peaks = []
    for capture, charge in zip(captures, charges_fc):
        if charge > 0:
            peaks.append(measure.peak(capture).amplitude_v)
        else:
            peaks.append(amplitude_at(capture, found.time_s))
    return np.array(peaks)


def trim_dies(corner, name, dies):
    """The production trim on every die, with each round's missing pulses run in one deck."""
    results = {}
    for number in range(1, ROUNDS + 1):
        needed = []
        for index, die in enumerate(dies):
            if index in results:
                continue
            try:
                results[index] = trim(die)
            except Pending as missing:
                needed.append((index, missing.key))
            except TrimError as error:
                results[index] = error
        if not needed:
            return [results[index] for index in range(len(dies))]
        instances = [(dies[index].at(*key), dies[index].test_charge_c) for index, key in needed]
        captures = run_instances(corner, f"{name}_{number:02d}", instances)
        for (index, key), capture in zip(needed, captures):
            dies[index].captures[key] = capture
    raise SimulationError(f"{name}: trim not finished after {ROUNDS} rounds")


# parameter sets at the corner

@dataclass
class ParameterSet:
    parameters: Parameters
    figures: dict
    law: CodeLaw


def parameter_set(corner):
    parameters, figures = extract(corner)
    (corner.workdir / "nepshaper_model.spice").write_text(parameters.card() + "\n")
    return ParameterSet(parameters, figures,
                        code_law(corner.netlist.read_text(), figures["csig_trim"]))


def trim_condition(corner):
    return abs(corner.vdd - 1.2) < 1e-9 and abs(corner.temp - 27.0) < 1e-9


@dataclass
class CornerSets:
    """Parameters at the corner, and at the trim condition (1.2 V, 27 C) with the corner's
    process, where the codes are chosen before they are held at the corner."""

    corner: ParameterSet
    trim: ParameterSet
    cmon: tuple
    sigma_unit: float


def corner_sets(corner):
    held = parameter_set(corner)
    condition = corner.at_trim()
    chosen = held if trim_condition(corner) else parameter_set(condition)
    channel = Channel(condition)
    low, high = (measure.ramp_capacitance(channel.ramp_cmon(select), channel.cmon_current_a)
                 for select in (False, True))
    report("cmon_low_pf", low * 1e12)
    report("cmon_high_pf", high * 1e12)
    return CornerSets(held, chosen, (low, high), injector_sigma(corner.netlist.read_text()))


def held_gains(corner, name, sets, dies, results):
    """Gain (mV/fC) and peaking time (us) at the corner with each die's codes and 20 fC, or
    None for a die whose trim failed."""
    chosen = [(index, result) for index, result in enumerate(results)
              if not isinstance(result, TrimError)]
    instances = [(sets.corner.law.at(dies[index].held, result.tau_code, result.gain_code),
                  GAIN_CHARGE_FC * 1e-15) for index, result in chosen]
    captures = run_instances(corner, name, instances) if instances else []
    values = {}
    for (index, result), capture in zip(chosen, captures):
        found = measure.peak(capture)
        values[index] = (found.amplitude_v * 1e3 / GAIN_CHARGE_FC, found.peaking_time_s * 1e6)
    return [values.get(index) for index in range(len(dies))]


def prepare_dies(sets, draws):
    dies = []
    for deviation in draws:
        die = make_die(sets.trim.parameters, sets.trim.law, sets.cmon, deviation, sets.sigma_unit)
        die.held = drawn(sets.corner.parameters, deviation)
        dies.append(die)
    return dies


# benches

def bench_model_linearity(corner, args):
    """Linearity of the model over 0 to 50 fC at the codes that the trim picks on the
    nominal model."""
    sets = corner_sets(corner)
    nominal = prepare_dies(sets, [dict.fromkeys(deviations(1)[0], 0.0)])
    (result,) = trim_dies(corner, "nominal_trim", nominal)
    if isinstance(result, TrimError):
        raise result
    report("tau_code", result.tau_code)
    report("gain_code", result.gain_code)

    parameters = sets.corner.law.at(sets.corner.parameters, result.tau_code, result.gain_code)
    (corner.workdir / "linearity_model.spice").write_text(parameters.card() + "\n")
    captures = run_instances(corner, "linearity",
                             [(parameters, charge * 1e-15) for charge in LINEARITY_FC])
    peaks = transfer(captures, LINEARITY_FC)
    line = measure.linearity(LINEARITY_FC, peaks)
    np.savetxt(corner.workdir / "linearity.txt", np.column_stack([LINEARITY_FC, peaks * 1e3]),
               header="charge_fc peak_mv", comments="", fmt="%.6g")
    reference = int(np.argmin(np.abs(LINEARITY_FC - GAIN_CHARGE_FC)))
    report("tpeak_20fc_us", measure.peak(captures[reference]).peaking_time_s * 1e6)
    report("gain_mv_fc", line.gain_mv_fc)
    report("offset_mv", line.offset_mv, 3)
    report("inl_pct", line.inl_pct, 3)


def bench_model_spread(corner, args):
    """The extracted parameters alone, for their spread under mismatch samples."""
    parameters, figures = extract(corner)
    (corner.workdir / "nepshaper_model.spice").write_text(parameters.card() + "\n")
    for name, value in scaled(parameters).items():
        report(name, value)
    report("csig_trim_pf", figures["csig_trim"] * 1e12)


UNITS = {"cf": ("ff", 1e15), "zout": ("kohm", 1e-3), "isat": ("pa", 1e12), "vsat": ("mv", 1e3),
         "idc": ("pa", 1e12), "voff": ("mv", 1e3), "vslope": ("mv", 1e3), "csig": ("pf", 1e12),
         "cvss": ("pf", 1e12), "rd": ("kohm", 1e-3), "tau1": ("us", 1e6), "zero1": ("ns", 1e9),
         "tau2": ("us", 1e6), "zero2": ("ns", 1e9), "vbase": ("v", 1.0), "out_min": ("v", 1.0),
         "out_max": ("v", 1.0)}


def scaled(parameters):
    values = {}
    for name, value in asdict(parameters).items():
        if name == "soft":
            continue
        unit, scale = UNITS.get(name, ("", 1.0))
        values[f"{name}_{unit}" if unit else name] = value * scale
    return values


def bench_model_laws(corner, args):
    """The code laws against block runs at other codes, and the model against the transistor
    channel at the ends of both code ranges."""
    sets = parameter_set(corner)
    law, figures = sets.law, sets.figures
    report("trim_signal_units", law.array.signal_units)
    report("trim_ground_units", law.array.ground_units)
    report("unit_ff", law.unit_f * 1e15)

    for code in (0, 15):
        block = run_trimcap(corner, figures["vref1"], gain_code=code, name=f"trimcap_{code}")
        moved = (law.array.units_on_outp(code) - law.array.units_on_outp(GAIN_CODE)) * law.unit_f
        predicted = figures["csig_trim"] + moved
        report(f"csig_trim_code{code}_pf", block["csig_trim"] * 1e12)
        report(f"csig_trim_code{code}_law_pf", predicted * 1e12)
        report(f"csig_trim_code{code}_error_ff", (predicted - block["csig_trim"]) * 1e15, 3)
        total = block["csig_trim"] + block["cvss_trim"]
        report(f"ctot_trim_code{code}_pf", total * 1e12)

    report("ctot_trim_code8_pf", (figures["csig_trim"] + figures["cvss_trim"]) * 1e12)
    for code in (0, 7):
        scale = tau_factor(code) / tau_factor(TAU_CODE)
        stage2 = run_stage2(corner, tau_code=code, name=f"stage2_{code}")
        stage1 = run_stage1(corner, stage2["vref1"], stage2["r2"], stage2["sum2"], tau_code=code,
                            name=f"stage1_{code}")
        for name, measured in (("rd", stage1["rd"]), ("tau1", stage1["tau1"]),
                               ("tau2", stage2["tau2"])):
            predicted = getattr(sets.parameters, name) * scale
            report(f"{name}_tau{code}_error_pct", (predicted / measured - 1) * 100, 3)
        for name, measured in (("gain1", stage1["gain1"]), ("gain2", stage2["gain2"])):
            report(f"{name}_tau{code}_error_pct",
                   (getattr(sets.parameters, name) / measured - 1) * 100, 3)

    instances = [(law.at(sets.parameters, tau, gain), GAIN_CHARGE_FC * 1e-15)
                 for tau, gain in LAW_CODES]
    models = run_instances(corner, "model_codes", instances)
    channel = Channel(corner)
    rows = []
    for (tau, gain), model in zip(LAW_CODES, models):
        capture, _ = channel.detector(GAIN_CHARGE_FC * 1e-15, tau, gain)
        transistor = measure.peak(capture)
        found = measure.peak(model)
        label = f"tau{tau}_gain{gain}"
        model_gain = found.amplitude_v * 1e3 / GAIN_CHARGE_FC
        transistor_gain = transistor.amplitude_v * 1e3 / GAIN_CHARGE_FC
        report(f"{label}_transistor_mv_fc", transistor_gain)
        report(f"{label}_model_mv_fc", model_gain)
        report(f"{label}_gain_error_pct", (model_gain / transistor_gain - 1) * 100, 3)
        report(f"{label}_transistor_tpeak_us", transistor.peaking_time_s * 1e6)
        report(f"{label}_model_tpeak_us", found.peaking_time_s * 1e6)
        rows.append((tau, gain, transistor_gain, model_gain, transistor.peaking_time_s * 1e6,
                     found.peaking_time_s * 1e6))
    np.savetxt(corner.workdir / "model_codes.txt", np.array(rows), fmt="%.6g", comments="",
               header="tau_code gain_code transistor_mv_fc model_mv_fc transistor_tpeak_us "
                      "model_tpeak_us")


def bench_model_trim(corner, args):
    """The production trim on the nominal model and on drawn dies, codes chosen at the trim
    condition and held at the corner."""
    sets = corner_sets(corner)
    draws = [dict.fromkeys(deviations(1)[0], 0.0)] + deviations(DIES)
    dies = prepare_dies(sets, draws)
    results = trim_dies(corner, "trim", dies)
    held = held_gains(corner, "held", sets, dies, results)
    rows, misses = summarize(results, held)

    lines = ["die pretrim_mv_fc tau_code gain_code test_gain_mv_fc test_tpeak_us gain_mv_fc "
             "tpeak_us injector_ratio captures remark"]
    for index, (die, result, values, remark) in enumerate(zip(dies, results, held, rows)):
        ratio = die.injector_f / ((sets.cmon[1] - sets.cmon[0]) / 16)
        if isinstance(result, TrimError):
            lines.append(f"{index} - - - - - - - {ratio:.6f} - trim_error:{result.step}")
            continue
        lines.append(f"{index} {result.gain_pretrim_mv_fc:.5g} {result.tau_code} "
                     f"{result.gain_code} {result.gain_mv_fc:.5g} "
                     f"{result.tpeak_us:.5g} {values[0]:.5g} {values[1]:.5g} {ratio:.6f} "
                     f"{result.captures} {remark or '-'}")
    (corner.workdir / "dies.txt").write_text("\n".join(lines) + "\n")

    first = results[0]
    if not isinstance(first, TrimError):
        report("nominal_tau_code", first.tau_code)
        report("nominal_gain_code", first.gain_code)
        report("nominal_gain_mv_fc", held[0][0])
        report("nominal_tpeak_us", held[0][1])
    drawn_results = results[1:]
    drawn_held = [values for values in held[1:] if values is not None]
    report("dies", len(drawn_results))
    report("trim_errors", sum(isinstance(result, TrimError) for result in drawn_results))
    for code, count in sorted(Counter(result.tau_code for result in drawn_results
                                      if not isinstance(result, TrimError)).items()):
        report(f"tau_code_{code}_dies", count)
    for code, count in sorted(Counter(result.gain_code for result in drawn_results
                                      if not isinstance(result, TrimError)).items()):
        report(f"gain_code_{code:02d}_dies", count)
    pretrim = np.array([result.gain_pretrim_mv_fc for result in drawn_results
                        if not isinstance(result, TrimError)])
    report("pretrim_mean_mv_fc", float(np.mean(pretrim)))
    report("pretrim_sigma_mv_fc", float(np.std(pretrim, ddof=1)), 4)
    gains = np.array([values[0] for values in drawn_held])
    peaking = np.array([values[1] for values in drawn_held])
    for name, values in (("gain", gains), ("tpeak", peaking)):
        unit = "mv_fc" if name == "gain" else "us"
        report(f"{name}_mean_{unit}", float(np.mean(values)))
        report(f"{name}_sigma_{unit}", float(np.std(values, ddof=1)), 4)
        report(f"{name}_min_{unit}", float(np.min(values)))
        report(f"{name}_max_{unit}", float(np.max(values)))
    for kind in ("gain", "tpeak", "code_end"):
        report(f"misses_{kind}", sum(kind in (remark or "") for remark in rows[1:]))
    for line in misses:
        print(f"miss {line}", file=sys.stderr)


def summarize(results, held):
    """A remark for each die that misses a limit or ends at the end of a code range."""
    remarks, misses = [], []
    for index, (result, values) in enumerate(zip(results, held)):
        if isinstance(result, TrimError):
            remarks.append("trim_error")
            misses.append(f"die {index}: {result}")
            continue
        found = []
        gain, tpeak = values
        if not GAIN_LIMITS_MV_FC[0] <= gain <= GAIN_LIMITS_MV_FC[1]:
            found.append("gain")
        if not TPEAK_LIMITS_US[0] <= tpeak <= TPEAK_LIMITS_US[1]:
            found.append("tpeak")
        if result.gain_code in (GAIN_CODES[0], GAIN_CODES[-1]) or \
                result.tau_code in (TAU_CODES[0], TAU_CODES[-1]):
            found.append("code_end")
        remarks.append(",".join(found))
        if found:
            misses.append(f"die {index}: TAU {result.tau_code}, gain code {result.gain_code}, "
                          f"{gain:.4g} mV/fC, {tpeak:.4g} us ({', '.join(found)})")
    return remarks, misses


# spread of the mismatch samples

def spread(folder):
    """Mean and sigma of each parameter over the model cards of the mismatch samples below
    folder."""
    cards = sorted(path for path in Path(folder).rglob("nepshaper_model.spice")
                   if re.search(r"sample|seed|mc", str(path.relative_to(folder)), re.I))
    if len(cards) < 2:
        raise SimulationError(f"fewer than two sample cards below {folder}")
    values = {}
    for path in cards:
        for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", path.read_text()):
            values.setdefault(name, []).append(float(value))
    print(f"{len(cards)} samples")
    print(f"{'parameter':<10} {'mean':>14} {'sigma':>12} {'sigma/mean':>11}")
    for name, samples in values.items():
        samples = np.array(samples)
        mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
        share = sigma / abs(mean) if mean else math.inf
        print(f"{name:<10} {mean:>14.6g} {sigma:>12.4g} {share:>11.3%}")
    return 0


BENCHES = {
    "model_linearity": bench_model_linearity,
    "model_laws": bench_model_laws,
    "model_spread": bench_model_spread,
    "model_trim": bench_model_trim,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["spread"]:
        return spread(argv[1])
    return run(BENCHES, "python3 -m nepshaper.model_records", argv)


if __name__ == "__main__":
    sys.exit(main())
