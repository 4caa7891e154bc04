"""Command benches of the channel, run by signoff at one corner or mismatch sample."""

import argparse
import os
import re
import sys

import numpy as np

from nepshaper import measure
from nepshaper.channel import RESET, Channel, input_devices, loop_gain, signal_devices
from nepshaper.measure import Capture, MeasurementError
from nepshaper.sim import Corner, SimulationError
from nepshaper.trim import GAIN_START, TAU_START, TrimError, trim, trim_tau

FULL_SCALE_FC = 50.0
SMALL_FC = 2.0
SHAPING_HZ = 325e3
GAIN_CHARGE_FC = 20.0
# the trim procedure waits the same 20 us after CAL falls, whose edge injects the opposite charge
RECOVERY_S = 20e-6
LINEARITY_FC = (2.0, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0)
LOOP_CODES = (0, 8, 15)
DETECTORS = (5e-12, 1e-12, 10e-12)
SUPPLIES_V = (1.08, 1.2, 1.32)
BASELINE_SHARE = 0.7
V1 = "v(xdut.xchan.v1)"
OUTP = "v(xdut.xchan.outp)"
BLOCKS = ("csa", "stage1", "stage2", "bias", "trim", "inj")
ELECTRON_FC = 1.602176634e-4


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def report_tail(name, found):
    """The tail's size, and its share with the sign, positive along the pulse."""
    report(f"{name}_pct", found.magnitude_pct, 4)
    report(f"{name}_signed_pct", found.share_pct, 4)
    report(f"{name}_at_us", found.time_s * 1e6, 4)


def optional_code(text):
    """A code from the row, or None where the row sets none."""
    if not text:
        return None
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"code {text} is not a whole number")
    return int(value)


def capacitance(text):
    if not text:
        return 5e-12
    scale = {"p": 1e-12, "f": 1e-15, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def trimmed(corner, cdet=5e-12):
    """Trim at 1.2 V and 27 C with the corner's process, as production test does."""
    result = trim(Channel(corner.at_trim(), cdet))
    report("gain_code", result.gain_code)
    report("tau_code", result.tau_code)
    report("cinj_ff", result.cinj_ff)
    report("test_gain_mv_fc", result.gain_mv_fc)
    report("gain_pretrim_mv_fc", result.gain_pretrim_mv_fc)
    report("trim_captures", result.captures)
    return result


def gain_at(channel, tau_code, gain_code, charge_fc=GAIN_CHARGE_FC):
    capture, _ = channel.detector(charge_fc * 1e-15, tau_code, gain_code)
    found = measure.peak(capture)
    return found.amplitude_v * 1e3 / charge_fc, found


# benches

def bench_channel(corner, args):
    """Detector charge, then one test injection 300 us later, middle codes."""
    channel = Channel(corner)
    capture, table = channel.detector_then_injection(GAIN_CHARGE_FC * 1e-15, 300e-6,
                                                     TAU_START, GAIN_START)
    found = measure.peak(capture, window_s=20e-6)
    report("gain_mv_fc", found.amplitude_v * 1e3 / GAIN_CHARGE_FC)
    report("tpeak_us", found.peaking_time_s * 1e6)
    injected = Capture(capture.t, capture.v, capture.t0 + 300e-6)
    test = measure.peak(injected, window_s=20e-6, baseline_window_s=5e-6)
    report("selftest_mv", test.amplitude_v * 1e3)
    np.savetxt(corner.workdir / "channel_out.txt", np.column_stack([table["time"], table["v(OUT)"]]),
               header="time v(OUT)", comments="")


def bench_trim(corner, args):
    """Trim with 5 pF on IN, then the gain and peaking time at the detector's ends with the
    codes held."""
    result = trimmed(corner)
    gains = {}
    for cdet in DETECTORS:
        gain, found = gain_at(Channel(corner, cdet, prefix=f"cdet{cdet * 1e12:.0f}p_"),
                              result.tau_code, result.gain_code)
        gains[cdet] = gain
        label = "" if cdet == 5e-12 else f"_{cdet * 1e12:.0f}p"
        report(f"gain{label}_mv_fc", gain)
        report(f"tpeak{label}_us", found.peaking_time_s * 1e6)
    report("gain_cdet_spread_pct", (max(gains.values()) - min(gains.values())) / gains[5e-12] * 100, 3)


def bench_cal_width(corner, args):
    """Test pulse 20 us after an earlier one whose CAL was high for 2 us or for 100 us."""
    channel = Channel(corner)
    peaks = {}
    for width in (2e-6, 100e-6):
        capture = channel.pulse(TAU_START, GAIN_START, previous_width=width)
        peaks[width] = measure.peak(capture, baseline_window_s=5e-6).amplitude_v
        report(f"after_{width * 1e6:.0f}us_mv", peaks[width] * 1e3)
    report("cal_width_error_pct", abs(peaks[2e-6] - peaks[100e-6]) / peaks[100e-6] * 100, 3)


def bench_recovery(corner, args):
    """20 fC a fixed time after 50 fC of the opposite sign, against a lone 20 fC, middle codes."""
    channel = Channel(corner)
    report("recovery_delay_us", RECOVERY_S * 1e6, 3)
    gains = {}
    for label, earlier in (("lone", (RECOVERY_S, 0.0)), ("after", (RECOVERY_S, -FULL_SCALE_FC * 1e-15))):
        capture, table = channel.detector(GAIN_CHARGE_FC * 1e-15, TAU_START, GAIN_START,
                                          earlier=earlier, probes=("v(OUT)", OUTP))
        found = measure.peak(capture, window_s=6e-6, baseline_window_s=2e-6)
        gains[label] = found.amplitude_v * 1e3 / GAIN_CHARGE_FC
        report(f"gain_{label}_mv_fc", gains[label])
        if label == "after":
            report("outp_max_v", float(np.max(table[OUTP])), 4)
    report("recovery_error_pct", abs(gains["after"] - gains["lone"]) / gains["lone"] * 100, 3)


def bench_pulse(corner, args):
    code = optional_code(args.code)
    trimmed_codes = code is None
    if trimmed_codes:
        result = trimmed(corner)
        code, tau_code = result.gain_code, result.tau_code
    else:
        tau_code, _ = trim_tau(Channel(corner.at_trim()))
        report("tau_code", tau_code)
    report("code", code)

    # a code of its own only needs the peaking time, so the record stops after the peak
    if not trimmed_codes:
        capture, _ = Channel(corner).detector(FULL_SCALE_FC * 1e-15, tau_code, code)
        found = measure.peak(capture, window_s=20e-6)
        report("peak_mv", found.amplitude_v * 1e3)
        report("tpeak_us", found.peaking_time_s * 1e6)
        return
    devices = signal_devices(corner.netlist)
    probes = [f"{path}[{part}]" for path in devices.values() for part in ("vds", "vdss")]
    channel = Channel(corner)
    capture, table = channel.detector(FULL_SCALE_FC * 1e-15, tau_code, code, record=300e-6,
                                      probes=("v(OUT)", V1, OUTP, *probes))
    found = measure.peak(capture, window_s=20e-6)
    report("peak_mv", found.amplitude_v * 1e3)
    report("v1_headroom_mv", (corner.vdd - float(np.max(table[V1]))) * 1e3, 4)
    report("outp_min_v", float(np.min(table[OUTP])), 4)
    report("tpeak_us", found.peaking_time_s * 1e6)
    report("undershoot_pct", measure.undershoot_pct(capture, window_s=300e-6), 4)
    report_tail("tail", measure.tail(capture))

    # saturation of the stages over rest and pulse
    device, margin = measure.saturation_margin(
        {name: table[f"{path}[vds]"] for name, path in devices.items()},
        {name: table[f"{path}[vdss]"] for name, path in devices.items()})
    (corner.workdir / "saturation.txt").write_text(f"{device} {margin * 1e3:.1f} mV\n")
    report("vds_margin_mv", margin * 1e3, 4)

    # small charge, where the reset stays linear and only the copies cancel its decay
    if trimmed_codes:
        small, _ = channel.detector(SMALL_FC * 1e-15, tau_code, code, record=300e-6)
        report("undershoot_small_pct", measure.undershoot_pct(small, window_s=300e-6), 4)
        report_tail("tail_small", measure.tail(small))


def bench_linearity(corner, args):
    result = trimmed(corner)
    channel = Channel(corner)
    amplitudes = []
    lowest = []
    for charge in LINEARITY_FC:
        capture, table = channel.detector(charge * 1e-15, result.tau_code, result.gain_code,
                                          probes=("v(OUT)", OUTP))
        amplitudes.append(measure.peak(capture, window_s=20e-6).amplitude_v)
        lowest.append(float(np.min(table[OUTP])))
    line = measure.linearity(LINEARITY_FC, amplitudes)
    np.savetxt(corner.workdir / "linearity.txt", np.column_stack([LINEARITY_FC, np.array(amplitudes) * 1e3]),
               header="charge_fc peak_mv", comments="")
    report("outp_min_v", min(lowest), 4)
    report("gain_mv_fc", line.gain_mv_fc)
    report("offset_mv", line.offset_mv, 3)
    report("inl_pct", line.inl_pct, 3)


def bench_noise(corner, args):
    result = trimmed(corner)
    channel = Channel(corner)
    gain, _ = gain_at(channel, result.tau_code, result.gain_code)
    rms_v, parts, generators = channel.noise(result.tau_code, result.gain_code)
    per_electron_v = gain * ELECTRON_FC * 1e-3
    (corner.workdir / "noise_parts.txt").write_text("".join(
        f"{name} {value / per_electron_v:.4g}\n"
        for name, value in sorted(parts.items(), key=lambda item: -item[1])))
    report("noise_uv", rms_v * 1e6)
    for block in BLOCKS:
        share = sum(value ** 2 for name, value in parts.items() if f".xchan.x{block}." in name)
        report(f"enc_{block}_e", np.sqrt(share) / per_electron_v, 4)
    inputs = input_devices(corner.netlist)
    flicker = sum(value ** 2 for name, value in generators.items()
                  if re.search(r"\.xcsa\.(" + "|".join(inputs) + r")\..*_flicker$", name))
    report("enc_input_flicker_e", np.sqrt(flicker) / per_electron_v, 4)
    report("enc_e", rms_v / per_electron_v, 4)


def loop_bench(loop):
    def bench(corner, args):
        cdet = capacitance(args.cdet)
        margins = {}
        gains = {}
        above = {}
        phase_errors = {}
        for code in LOOP_CODES:
            frequency, gain = loop_gain(corner, loop, code, cdet)
            found = measure.phase_margin(frequency, gain)
            label = f"code{code}"
            margins[label] = found.phase_margin_deg
            gains[label] = measure.loop_gain_at(frequency, gain, SHAPING_HZ)
            above[label] = measure.loop_gain_at(frequency, gain, 2 * SHAPING_HZ)
            phase = measure.loop_phase_at(frequency, gain, SHAPING_HZ)
            phase_errors[label] = abs(phase + 90.0)
            report(f"pm_code{code}_deg", found.phase_margin_deg, 4)
            report(f"unity_code{code}_mhz", found.unity_gain_hz / 1e6, 4)
            report(f"loop_gain_325k_code{code}", gains[label], 4)
            report(f"loop_gain_650k_code{code}", above[label], 4)
            report(f"loop_phase_325k_code{code}_deg", phase, 4)
        report("pm_deg", measure.worst(margins)[1], 4)
        report("loop_gain_325k", measure.worst(gains)[1], 4)
        report("loop_gain_650k", measure.worst(above)[1], 4)
        # distance of the phase at 325 khz from -90 deg, the worst code
        report("loop_phase_error_325k_deg", measure.worst(phase_errors, lowest=False)[1], 4)
    return bench


def bench_startup(corner, args):
    """Supply ramp, then the time at which OUT, OUTP and VREF1 all rest within 10 mV of
    their operating point, at 1 and 10 pF, then one charge that must give a normal pulse."""
    times = {}
    for cdet in (1e-12, 10e-12):
        label = f"{cdet * 1e12:.0f}p"
        channel = Channel(corner, cdet, prefix=f"cdet{label}_")
        operating = channel.operating_point()
        captures, pulse = channel.startup(GAIN_CHARGE_FC * 1e-15, 1.2e-3)
        nets = list(captures)
        settled = measure.settling_time([captures[net] for net in nets], 10e-3,
                                        [operating[net] for net in nets])
        times[label] = settled
        report(f"settle_{label}_us", settled * 1e6)
        found = measure.peak(pulse, window_s=20e-6, baseline_window_s=5e-6)
        gain = found.amplitude_v * 1e3 / GAIN_CHARGE_FC
        report(f"pulse_{label}_mv_fc", gain)
        if not 8.0 <= gain <= 12.0:
            raise MeasurementError(f"no normal pulse after start-up at {label}: {gain:.3g} mV/fC")
    _, worst = measure.worst(times, lowest=False)
    report("settle_us", worst * 1e6)


def bench_dc(corner, args):
    """Reset drop and replica level at the corner."""
    operating = Channel(corner).operating_point(extra={"IN": "v(IN)", "RESET": RESET})
    report("in_outp_mv", (operating["IN"] - operating["OUTP"]) * 1e3, 4)
    report("in_vref1_mv", (operating["IN"] - operating["VREF1"]) * 1e3, 4)
    report("reset_current_na", abs(operating["RESET"]) * 1e9, 4)


def bench_baseline(corner, args):
    """The output baseline over the supply, at the corner's process and temperature."""
    errors = {}
    for vdd in SUPPLIES_V:
        label = f"{vdd:.2f}v".replace(".", "p")
        supplied = corner.at_trim(vdd=vdd, temp=corner.temp, folder=f"supply_{label}")
        out = Channel(supplied).operating_point()["OUT"]
        errors[label] = abs(out - BASELINE_SHARE * vdd) * 1e3
        report(f"out_{label}_v", out, 5)
    _, worst = measure.worst(errors, lowest=False)
    report("baseline_error_mv", worst, 4)


BENCHES = {
    "channel": bench_channel,
    "trim": bench_trim,
    "pulse": bench_pulse,
    "linearity": bench_linearity,
    "noise": bench_noise,
    "sh1_loop": loop_bench("sh1"),
    "sh2_loop": loop_bench("sh2"),
    "startup": bench_startup,
    "dc": bench_dc,
    "baseline": bench_baseline,
    "cal_width": bench_cal_width,
    "recovery": bench_recovery,
}


def run(benches, prog, argv=None):
    """Run one named bench at the corner that signoff sets, exit status 1 on a failed run."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--code", default=os.environ.get("SIGNOFF_CODE"))
    parser.add_argument("--cdet", default=os.environ.get("SIGNOFF_CDET"))
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        benches[args.bench](corner, args)
    except (SimulationError, MeasurementError, TrimError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run(BENCHES, "python3 -m nepshaper.bench", argv)


if __name__ == "__main__":
    sys.exit(main())
