"""Record benches of the datasheet curves, run outside CI at one corner."""

import sys

import numpy as np

from nepshaper import measure
from nepshaper.bench import ELECTRON_FC, GAIN_CHARGE_FC, gain_at, report, run, trimmed
from nepshaper.channel import Channel
from nepshaper.trim import GAIN_CODES, GAIN_START, TAU_CODES, TAU_START

TEMPERATURES_C = (-20.0, 27.0, 85.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
DETECTORS_PF = (1.0, 2.2, 4.7, 5.0, 10.0)
GRID_S = np.arange(0.0, 12e-6, 10e-9)


def bench_pulses(corner, args):
    """OUT after 20 fC at each gain code with TAU 3, and at each TAU code with gain code 8."""
    channel = Channel(corner)
    channel.record_s = GRID_S[-1] + 0.1e-6
    settings = [(TAU_START, code) for code in GAIN_CODES]
    settings += [(code, GAIN_START) for code in TAU_CODES if code != TAU_START]
    columns = {}
    for tau_code, gain_code in settings:
        capture, _ = channel.detector(GAIN_CHARGE_FC * 1e-15, tau_code, gain_code)
        found = measure.peak(capture, window_s=20e-6)
        label = f"tau{tau_code}_gain{gain_code}"
        report(f"{label}_mv_fc", found.amplitude_v * 1e3 / GAIN_CHARGE_FC)
        report(f"{label}_tpeak_us", found.peaking_time_s * 1e6)
        level = measure.baseline(capture)
        columns[label] = np.interp(GRID_S + capture.t0, capture.t, capture.v - level) * 1e3

    names = list(columns)
    np.savetxt(corner.workdir / "pulses.txt",
               np.column_stack([GRID_S * 1e6] + [columns[name] for name in names]),
               header="time_us " + " ".join(names), comments="", fmt="%.6g")


def bench_drift(corner, args):
    """Gain and peaking time over temperature and supply with both codes trimmed at 1.2 V and
    27 C and then held."""
    result = trimmed(corner)
    rows = []
    conditions = [(1.2, temp) for temp in TEMPERATURES_C]
    conditions += [(vdd, 27.0) for vdd in SUPPLIES_V if vdd != 1.2]
    for vdd, temp in conditions:
        label = f"{vdd:.2f}v_{temp:g}c".replace(".", "p").replace("-", "m")
        held = corner.at_trim(vdd=vdd, temp=temp, folder=f"held_{label}")
        gain, found = gain_at(Channel(held), result.tau_code, result.gain_code)
        report(f"gain_{label}_mv_fc", gain)
        report(f"tpeak_{label}_us", found.peaking_time_s * 1e6)
        rows.append((vdd, temp, gain, found.peaking_time_s * 1e6))
    np.savetxt(corner.workdir / "drift.txt", np.array(rows),
               header="vdd_v temp_c gain_mv_fc tpeak_us", comments="", fmt="%.6g")


def bench_enc_cdet(corner, args):
    """ENC, gain and peaking time against detector capacitance with the codes trimmed at 5 pF
    and held."""
    result = trimmed(corner)
    rows = []
    for cdet_pf in DETECTORS_PF:
        label = f"{cdet_pf:g}p".replace(".", "p")
        channel = Channel(corner, cdet_pf * 1e-12, prefix=f"cdet{label}_")
        gain, found = gain_at(channel, result.tau_code, result.gain_code)
        tpeak_us = found.peaking_time_s * 1e6
        rms_v, parts, _ = channel.noise(result.tau_code, result.gain_code)
        per_electron_v = gain * ELECTRON_FC * 1e-3
        enc = rms_v / per_electron_v
        report(f"enc_{label}_e", enc, 4)
        report(f"gain_{label}_mv_fc", gain)
        report(f"tpeak_{label}_us", tpeak_us)
        rows.append((cdet_pf, gain, enc, tpeak_us))
        (corner.workdir / f"noise_parts_{label}.txt").write_text("".join(
            f"{name} {value / per_electron_v:.4g}\n"
            for name, value in sorted(parts.items(), key=lambda item: -item[1])))
    np.savetxt(corner.workdir / "enc_cdet.txt", np.array(rows),
               header="cdet_pf gain_mv_fc enc_e tpeak_us", comments="", fmt="%.6g")


BENCHES = {
    "pulses": bench_pulses,
    "drift": bench_drift,
    "enc_cdet": bench_enc_cdet,
}


def main(argv=None):
    return run(BENCHES, "python3 -m nepshaper.records", argv)


if __name__ == "__main__":
    sys.exit(main())
