"""Command bench of the Verilog-A channel model: parameters from block runs at the corner,
then the model against the transistor channel."""

import math
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass

import numpy as np

from nepshaper import measure
from nepshaper.channel import Channel
from nepshaper.measure import Capture, MeasurementError
from nepshaper.sim import (ROOT, Corner, Run, Setup, SimulationError, charge_pulses, parse_prints,
                           pwl)

SOURCE = ROOT / "model" / "nepshaper.va"
COMPILED = ROOT / "build" / "model" / "nepshaper.osdi"
BLOCKS = ("csa", "trimcap", "stage1", "stage2", "bias")
TAU_CODE = 3
GAIN_CODE = 8
CHARGE_FC = 20.0
START_S = 3e-6
RECORD_S = 12e-6
FIT_BAND_HZ = (10e3, 1e6)
SOFTNESS_V = 0.02
TRANSIENT = ".option method=gear reltol=1e-4"
SUPPLY = "vsupply VDD 0 {vdd}"
BIAS = "\n".join(["xbias IBIAS VREF1 VBASE VREF2 IBC IB1 IB2 VDD 0 bias",
                  "ibench 0 IBIAS 10u", "rbench IBIAS 0 100meg"])
TAU_LINES = "\n".join(f"vtau{bit} TAU{bit} 0 {{vdd*tau{bit}}}" for bit in range(3))
TRIM_LINES = "\n".join(f"vtrim{bit} TRIM{bit} 0 {{vdd*trim{bit}}}" for bit in range(4))


@dataclass
class Parameters:
    cf: float
    zout: float
    isat: float
    vsat: float
    idc: float
    npz: float
    voff: float
    vslope: float
    csig: float
    cvss: float
    rd: float
    gain1: float
    tau1: float
    zero1: float
    gain2: float
    tau2: float
    zero2: float
    vbase: float
    out_min: float
    out_max: float
    soft: float = SOFTNESS_V

    def card(self, name="nepmodel"):
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} nepshaper {values}"


# fits

def pole_zero(frequency, response, band=FIT_BAND_HZ):
    """Gain, pole and zero time constants of an inverting stage,
    -gain (1 + s zero)/(1 + s tau), fitted by linear least squares over the band. A negative
    zero stands for the amplifier's excess phase."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the fitting band")
    s = 2j * math.pi * frequency[inside]
    measured = response[inside]
    terms = np.column_stack([-np.ones_like(measured), -s, -s * measured])
    solution, *_ = np.linalg.lstsq(np.vstack([terms.real, terms.imag]),
                                   np.concatenate([measured.real, measured.imag]), rcond=None)
    gain, product, tau = (float(value) for value in solution)
    if gain <= 0 or tau <= 0:
        raise MeasurementError(f"no inverting low-pass stage in the band: gain {gain:.3g}, "
                               f"tau {tau:.3g} s")
    return gain, tau, product / gain


def reset_law(idc, drop_rest, ireturn, drop_return):
    """isat and vsat of isat*tanh(drop/vsat) through the rest point and a return point."""
    if not 0 < idc < ireturn:
        raise MeasurementError(f"return current {ireturn:.3g} A not above the rest {idc:.3g} A")
    if not 0 < drop_rest < drop_return:
        raise MeasurementError(f"drop {drop_return:.3g} V not above the rest {drop_rest:.3g} V")
    target = ireturn / idc
    if target >= drop_return / drop_rest:
        raise MeasurementError("return current too high for a saturating law")

    def ratio(vsat):
        return math.tanh(drop_return / vsat) / math.tanh(drop_rest / vsat)

    # the ratio rises from 1 at a small vsat to drop_return/drop_rest at a large one
    low, high = math.log(drop_rest * 1e-3), math.log(drop_return * 1e3)
    for _ in range(200):
        middle = (low + high) / 2
        if ratio(math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    vsat = math.exp((low + high) / 2)
    return idc / math.tanh(drop_rest / vsat), vsat


def line_fit(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples between {start:g} and {stop:g} s")
    slope, intercept = np.polyfit(t[inside], v[inside], 1)
    return float(slope), float(intercept)


def mean_between(t, v, start, stop):
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(v[inside]))


def cumulative_charge(t, i):
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])


def preamplifier(table, charge, start):
    """Charge gain, reset law, rest current and pole-zero ratio from one csa pulse with X
    held at VREF1."""
    t = table["time"]
    outp = table["v(outp)"]
    drop = table["v(in)"] - outp
    reset = table["i(vprobe)"]
    into_x = table["i(vx)"]
    across = table["v(x)"] - outp

    before = (start - 1e-6, start)
    idc = mean_between(t, reset, *before)
    offset_rest = mean_between(t, across - drop, *before)
    drop_rest = mean_between(t, drop, *before)
    outp_rest = mean_between(t, outp, *before)
    x_rest = mean_between(t, into_x, *before)

    # the return is a straight line while the reset is saturated
    window = (start + 1e-6, start + 6e-6)
    slope, intercept = line_fit(t, outp, *window)
    step = outp_rest - (intercept + slope * (start + 5e-9))
    if step <= 0 or slope <= 0:
        raise MeasurementError("preamplifier output did not step down and return")
    cf = charge / step

    # csig from the charge that X took in the step, the line of its charge taken back to the
    # charge's arrival; the copies' share grows with time and is the line's slope
    taken = cumulative_charge(t, into_x - x_rest)
    rate, offset = line_fit(t, taken, *window)
    csig = (offset + rate * (start + 5e-9)) / -step

    ireturn = idc + cf * slope
    drop_return = mean_between(t, drop, *window)
    isat, vsat = reset_law(idc, drop_rest, ireturn, drop_return)

    # the copies saturate at npz times isat, at their own drop from X
    copies = csig * slope - rate - x_rest
    npz = copies / (isat * math.tanh(mean_between(t, across, *window) / vsat))
    return {"cf": cf, "idc": idc, "isat": isat, "vsat": vsat, "npz": npz, "voff": offset_rest,
            "csig": csig, "drop_rest": drop_rest}


def output_impedance(table, start, csig):
    """Closed-loop output impedance of the csa from one pulse into the differentiator: while
    X recovers, OUTP stands off its return line by the current into csig times zout."""
    t = table["time"]
    outp = table["v(outp)"]
    slope, intercept = line_fit(t, outp, start + 3e-6, start + 8e-6)
    recovery = (t >= start + 100e-9) & (t <= start + 2.5e-6)
    if np.count_nonzero(recovery) < 3:
        raise MeasurementError("fewer than three samples while X recovers")
    current = csig * np.gradient(outp - table["v(x)"], t)[recovery]
    error = outp[recovery] - (intercept + slope * t[recovery])
    return -float(np.dot(error, current) / np.dot(current, current))


def copies_slope(table, start, found):
    """Voltage for an e-fold of the copies' current as X, their source, moves against their
    gate, fitted while X recovers."""
    t = table["time"]
    outp = table["v(outp)"]
    x = table["v(x)"]
    before = (t >= start - 1e-6) & (t < start)
    copies = found["csig"] * np.gradient(outp - x, t) - table["i(vx)"]
    law = found["npz"] * found["isat"] * np.tanh((x - outp) / found["vsat"])
    recovery = (t >= start + 100e-9) & (t <= start + 1.5e-6) & (copies > 0)
    if np.count_nonzero(recovery) < 3:
        raise MeasurementError("fewer than three samples while X recovers")
    shift = x[recovery] - float(np.mean(x[before]))
    ratio = np.log(copies[recovery] / law[recovery])
    slope = float(np.dot(shift, ratio) / np.dot(shift, shift))
    if slope <= 0:
        raise MeasurementError("copies' current does not fall with X")
    return 1 / slope


def capacitance(frequency, current, index=0):
    return abs(float(np.imag(current[index]))) / (2 * math.pi * frequency[index])


# block runs

def block_run(corner, name, body, control, tau_code=TAU_CODE, gain_code=GAIN_CODE):
    run = Run(corner, name)
    setup = Setup(gain_code=gain_code, tau_code=tau_code)
    text = run.deck(body, control, setup.params(corner), f"{name} alone at {corner.name}")
    return run, run.simulate(text)


def run_csa(corner, name, load_lines):
    charge = CHARGE_FC * 1e-15
    body = "\n".join([
        SUPPLY, BIAS, "xcsa IN FB OUTP X VREF1 IBC VDD 0 csa", "vprobe IN FB 0",
        "ex hold 0 VREF1 0 1", *load_lines, "cdet IN 0 {cdet}", "ileak 0 IN 100p",
        f"iq 0 IN {pwl(charge_pulses([(START_S, charge)]))}", TRANSIENT])
    probes = "v(IN) v(OUTP) v(X) i(vprobe) i(vx)"
    control = "\n".join([f"save {probes}", f"tran 5n {START_S + 9e-6:.6g} 0 10n",
                         f"wrdata {name}.txt {probes}"])
    run, _ = block_run(corner, name, body, control)
    return lower_case(run.table(f"{name}.txt"))


def preamplifier_runs(corner, csig_trim, cvss, rd):
    """The csa with X held at VREF1, then into a copy of the differentiator's network."""
    found = preamplifier(run_csa(corner, "csa", ["vx X hold 0"]), CHARGE_FC * 1e-15, START_S)
    loaded = run_csa(corner, "csa_loaded", [
        "vx X load 0", f"ctrim OUTP load {csig_trim:.6g}", f"cvss load 0 {cvss:.6g}",
        f"rdiff load hold {rd:.6g}"])
    found["zout"] = output_impedance(loaded, START_S, found["csig"] + csig_trim)
    found["vslope"] = copies_slope(loaded, START_S, found)
    return found


def run_trimcap(corner, level, gain_code=GAIN_CODE, name="trimcap"):
    body = "\n".join([SUPPLY, TRIM_LINES, "xtrim OUTP X TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trimcap",
                      f"voutp OUTP 0 dc {level:.6g} ac 1", f"vx X 0 dc {level:.6g} ac 0"])
    control = "\n".join(["ac lin 1 100k 100k", "wrdata across.txt i(vx)",
                         "alter @voutp[acmag]=0", "alter @vx[acmag]=1",
                         "ac lin 1 100k 100k", "wrdata total.txt i(vx)"])
    run, _ = block_run(corner, name, body, control, gain_code=gain_code)
    frequency, (across,) = ac_columns(run.folder / "across.txt", 1)
    _, (total,) = ac_columns(run.folder / "total.txt", 1)
    signal = capacitance(frequency, across)
    return {"csig_trim": signal, "cvss_trim": capacitance(frequency, total) - signal}


def lower_case(table):
    return {key.lower(): value for key, value in table.items()}


def ac_columns(path, count):
    """Frequency and complex vectors of an AC wrdata file, which writes each vector as a real
    and an imaginary column under the same name."""
    try:
        data = np.atleast_2d(np.loadtxt(path, skiprows=1))
    except (OSError, ValueError) as error:
        raise SimulationError(f"unreadable AC output {path}: {error}") from None
    if data.shape[1] != 1 + 2 * count:
        raise SimulationError(f"{path}: {data.shape[1]} columns for {count} complex vectors")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def run_stage2(corner, tau_code=TAU_CODE, name="stage2"):
    body = "\n".join([SUPPLY, BIAS, TAU_LINES,
                      "xstage2 V1 SUM2 SUM2 OUT VREF2 IB2 TAU0 TAU1 TAU2 VDD 0 stage2",
                      "ein drive 0 VREF1 0 1", "vin V1 drive dc 0 ac 1", "cload OUT 0 2p",
                      "xwout OUT 0 cparasitic c=150f"])
    control = "\n".join(["op", "print v(OUT) v(SUM2) v(VREF1)", "ac dec 20 1k 10meg",
                         "wrdata ac.txt v(OUT) i(vin)", "dc vin -0.6 0.6 0.005",
                         "wrdata dc.txt v(OUT)"])
    run, log = block_run(corner, name, body, control, tau_code=tau_code)
    values = parse_prints(log)
    if not {"v(out)", "v(sum2)", "v(vref1)"} <= set(values):
        raise SimulationError("stage2: operating point not printed")
    frequency, (out, source) = ac_columns(run.folder / "ac.txt", 2)
    gain, tau, zero = pole_zero(frequency, out)
    swing = lower_case(run.table("dc.txt"))["v(out)"]
    return {"gain2": gain, "tau2": tau, "zero2": zero, "r2": float(np.real(-1 / source[0])),
            "vbase": values["v(out)"], "sum2": values["v(sum2)"], "vref1": values["v(vref1)"],
            "out_min": float(np.min(swing)), "out_max": float(np.max(swing))}


def run_stage1(corner, vref1, r2, sum2, tau_code=TAU_CODE, name="stage1"):
    body = "\n".join([SUPPLY, BIAS, TAU_LINES,
                      "xstage1 X SUM1 SUM1 V1 VREF1 IB1 TAU0 TAU1 TAU2 VDD 0 stage1",
                      f"vx X 0 dc {vref1:.6g} ac 1", f"rload V1 load {r2:.6g}",
                      f"vload load 0 {sum2:.6g}", "xwv1 V1 0 cparasitic c=80f"])
    control = "\n".join(["ac dec 20 1k 10meg", "wrdata ac.txt v(V1) i(vx)"])
    run, _ = block_run(corner, name, body, control, tau_code=tau_code)
    frequency, (v1, source) = ac_columns(run.folder / "ac.txt", 2)
    gain, tau, zero = pole_zero(frequency, v1)
    admittance = -source
    return {"gain1": gain, "tau1": tau, "zero1": zero, "rd": float(1 / np.real(admittance[0])),
            "cx": float(np.imag(admittance[0])) / (2 * math.pi * frequency[0])}


# model and channel

def compiled_model(folder):
    """The compiled model from make model, or a fresh compile in the run folder where it is
    missing or older than its source."""
    if COMPILED.is_file() and COMPILED.stat().st_mtime >= SOURCE.stat().st_mtime:
        return COMPILED
    if shutil.which("openvaf") is None:
        raise SimulationError(f"{COMPILED} missing and no openvaf on PATH")
    target = folder / "nepshaper.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed: {result.stderr.strip()[-300:]}")
    return target


def run_model(corner, parameters):
    run = Run(corner, "model")
    osdi = compiled_model(run.folder)
    charge = CHARGE_FC * 1e-15
    text = "\n".join([
        f"* verilog-a channel model at {corner.name}",
        f"iq 0 in {pwl(charge_pulses([(START_S, charge)]))}",
        "nmodel in out 0 nepmodel", parameters.card(),
        ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=9",
        f"tran 5n {START_S + RECORD_S:.6g} 0 20n", "wrdata model.txt v(out)", ".endc", ".end"])
    run.simulate(text)
    table = lower_case(run.table("model.txt"))
    return Capture(table["time"], table["v(out)"], START_S)


def transistor_capture(corner):
    channel = Channel(corner)
    channel.settle_s = START_S
    channel.record_s = RECORD_S
    capture, _ = channel.detector(CHARGE_FC * 1e-15, TAU_CODE, GAIN_CODE)
    return capture


def gain_mv_fc(capture):
    return measure.peak(capture).amplitude_v * 1e3 / CHARGE_FC


def check_blocks(netlist, blocks=BLOCKS):
    """Every block is defined in the netlist and holds transistors of the kit."""
    devices = {}
    current = None
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            devices.setdefault(current, 0)
        elif words[0] == ".ends":
            current = None
        elif current and re.search(r"\bsg13_(lv|hv)_(n|p)mos\b", line.lower()):
            devices[current] += 1
    empty = [block for block in blocks if not devices.get(block)]
    if empty:
        raise SimulationError(f"no transistors for {', '.join(empty)} in {netlist}")


def extract(corner):
    stage2 = run_stage2(corner)
    trim = run_trimcap(corner, stage2["vref1"])
    stage1 = run_stage1(corner, stage2["vref1"], stage2["r2"], stage2["sum2"])
    cvss = trim["cvss_trim"] + stage1["cx"]
    csa = preamplifier_runs(corner, trim["csig_trim"], cvss, stage1["rd"])
    parameters = Parameters(
        cf=csa["cf"], zout=csa["zout"], isat=csa["isat"], vsat=csa["vsat"], idc=csa["idc"],
        npz=csa["npz"], voff=csa["voff"], vslope=csa["vslope"],
        csig=csa["csig"] + trim["csig_trim"], cvss=cvss, rd=stage1["rd"],
        gain1=stage1["gain1"], tau1=stage1["tau1"], zero1=stage1["zero1"],
        gain2=stage2["gain2"], tau2=stage2["tau2"], zero2=stage2["zero2"],
        vbase=stage2["vbase"], out_min=stage2["out_min"], out_max=stage2["out_max"])
    return parameters, dict(csa, **trim, **stage1, **stage2)


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main():
    try:
        corner = Corner.from_environment()
        check_blocks(corner.netlist)
        parameters, figures = extract(corner)
        (corner.workdir / "nepshaper_model.spice").write_text(parameters.card() + "\n")
        model = gain_mv_fc(run_model(corner, parameters))
        transistors = gain_mv_fc(transistor_capture(corner))
    except (SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report("csa_gain_mv_fc", 1e-12 / parameters.cf)
    report("cf_ff", parameters.cf * 1e15)
    report("zout_kohm", parameters.zout * 1e-3)
    report("isat_pa", parameters.isat * 1e12)
    report("vsat_mv", parameters.vsat * 1e3)
    report("idc_pa", parameters.idc * 1e12)
    report("reset_drop_mv", figures["drop_rest"] * 1e3)
    report("npz", parameters.npz)
    report("voff_mv", parameters.voff * 1e3)
    report("vslope_mv", parameters.vslope * 1e3)
    report("csig_csa_pf", figures["csig"] * 1e12)
    report("csig_trim_pf", figures["csig_trim"] * 1e12)
    report("csig_pf", parameters.csig * 1e12)
    report("ctot_pf", (parameters.csig + parameters.cvss) * 1e12)
    report("rd_kohm", parameters.rd * 1e-3)
    report("taud_us", parameters.rd * (parameters.csig + parameters.cvss) * 1e6)
    report("stage1_gain", parameters.gain1)
    report("tau1_us", parameters.tau1 * 1e6)
    report("zero1_ns", parameters.zero1 * 1e9)
    report("r2_kohm", figures["r2"] * 1e-3)
    report("stage2_gain", parameters.gain2)
    report("tau2_us", parameters.tau2 * 1e6)
    report("zero2_ns", parameters.zero2 * 1e9)
    report("vbase_v", parameters.vbase)
    report("out_min_v", parameters.out_min)
    report("out_max_v", parameters.out_max)
    report("model_gain_mv_fc", model)
    report("transistor_gain_mv_fc", transistors)
    report("gain_error_pct", abs(model - transistors) / transistors * 100, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
