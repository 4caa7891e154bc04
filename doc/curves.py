#!/usr/bin/env python3
"""Draws the datasheet curves into doc/ from the record runs under build/datasheet and the
sign-off values.csv."""

import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from characteristics import WORDS

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nepshaper.channel import input_devices  # noqa: E402

DOC = Path(__file__).resolve().parent
SIZE = (5, 3)
DPI = 100
NETLISTS = ("schematic", "extracted")
LINEARITY_CORNERS = ("tt", "ss_cold", "ff_hot")
BLOCKS = ("csa", "trimcap", "stage1", "stage2", "bias", "injector")

plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "lines.linewidth": 0.9,
                     "axes.grid": True, "grid.linewidth": 0.3})


class Records:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, bench, corner, netlist, name):
        path = self.folder / f"{bench}.{corner}.{netlist}" / "spec" / bench / corner / name
        if not path.is_file():
            raise SystemExit(f"no {path}: make datasheet-runs first")
        return path

    def table(self, bench, corner, netlist, name):
        path = self.path(bench, corner, netlist, name)
        lines = path.read_text().split("\n", 1)
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        names = lines[0].split()
        if data.shape[1] != len(names):
            raise SystemExit(f"{path}: {data.shape[1]} columns for {len(names)} names")
        return {name: data[:, index] for index, name in enumerate(names)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def pulses(records, name, columns, codes, title):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(codes)))
    for panel, netlist in zip(axes, NETLISTS):
        table = records.table("pulses", "tt", netlist, "pulses.txt")
        for code, colour in zip(codes, colours):
            panel.plot(table["time_us"], table[columns(code)], color=colour,
                       label=str(code) if code in (codes[0], codes[len(codes) // 2], codes[-1]) else None)
        panel.set_title(f"pulses bench, tt, {netlist} csa")
        panel.set_xlabel("time after charge (µs)")
        panel.set_xlim(0, 6)
    axes[0].set_ylabel("OUT from baseline (mV)")
    axes[1].legend(title=title, fontsize=6, title_fontsize=6, loc="lower right")
    save(figure, name)


def pulses_gain(records, values):
    pulses(records, "pulses_gain.png", lambda code: f"tau3_gain{code}", list(range(16)), "gain code")


def pulses_tau(records, values):
    pulses(records, "pulses_tau.png", lambda code: f"tau{code}_gain8", list(range(8)), "TAU code")


def drift(records, values):
    table = records.table("drift", "tt", "extracted", "drift.txt")
    nominal = np.isclose(table["vdd_v"], 1.2)
    room = np.isclose(table["temp_c"], 27.0)
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col", sharey="row")
    for column, (select, key, label) in enumerate([(nominal, "temp_c", "temperature (°C), 1.2 V"),
                                                   (room, "vdd_v", "VDD (V), 27 °C")]):
        order = np.argsort(table[key][select])
        x = table[key][select][order]
        axes[0, column].plot(x, table["gain_mv_fc"][select][order], "o-", markersize=3)
        axes[1, column].plot(x, table["tpeak_us"][select][order], "o-", markersize=3, color="tab:red")
        for limit in (9.7, 10.3):
            axes[0, column].axhline(limit, color="grey", linestyle="--", linewidth=0.6)
        axes[1, column].set_xlabel(label)
    axes[0, 0].set_ylabel("gain (mV/fC)")
    axes[1, 0].set_ylabel("peaking time (µs)")
    figure.suptitle("drift bench, tt, extracted csa, codes trimmed at 1.2 V and 27 °C", fontsize=7)
    save(figure, "drift.png")


def linearity(records, values):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in LINEARITY_CORNERS:
        table = records.table("linearity", corner, "extracted", "linearity.txt")
        charge, peak = table["charge_fc"], table["peak_mv"]
        gain, offset = np.polyfit(charge, peak, 1)
        residual = (peak - (gain * charge + offset)) / (gain * charge.max() + offset) * 100
        axes.plot(charge, residual, "o-", markersize=3, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("residual from the fitted line (% of full scale)")
    axes.set_title("linearity bench, extracted csa, codes trimmed")
    axes.legend(fontsize=6)
    save(figure, "linearity.png")


def enc_cdet(records, values):
    figure, axes = plt.subplots(figsize=SIZE)
    for netlist, style in zip(NETLISTS, ("o--", "s-")):
        table = records.table("enc_cdet", "tt", netlist, "enc_cdet.txt")
        axes.plot(table["cdet_pf"], table["enc_e"], style, markersize=3, label=f"{netlist} csa")
    axes.plot([5], [300], marker="v", color="grey", linestyle="none")
    axes.annotate("limit at 5 pF", (5, 300), xytext=(0, 6), textcoords="offset points",
                  fontsize=6, ha="center")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms, estimate from .noise)")
    axes.set_title("enc_cdet bench, tt, codes trimmed at 5 pF and held")
    axes.legend(fontsize=6)
    save(figure, "enc_cdet.png")


def gain_cdet(records, values):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for netlist, style in zip(NETLISTS, ("o--", "s-")):
        table = records.table("enc_cdet", "tt", netlist, "enc_cdet.txt")
        axes[0].plot(table["cdet_pf"], table["gain_mv_fc"], style, markersize=3, label=f"{netlist} csa")
        axes[1].plot(table["cdet_pf"], table["tpeak_us"], style, markersize=3, label=f"{netlist} csa")
    for level in (9.7, 10.3):
        axes[0].axhline(level, color="grey", linewidth=0.5)
    axes[0].set_ylabel("gain after trim (mV/fC)")
    axes[1].set_ylabel("peaking time (µs)")
    for panel in axes:
        panel.set_xlabel("detector capacitance (pF)")
    axes[0].legend(fontsize=6)
    figure.suptitle("enc_cdet bench, tt, 20 fC, codes trimmed at 5 pF and held", fontsize=7)
    save(figure, "gain_cdet.png")


def shares(path, netlist):
    inputs = input_devices(netlist)
    power = {}
    for line in path.read_text().splitlines():
        device, value = line.split()
        match = re.search(r"\.xchan\.x(\w+)\.(\w+)", device)
        if match and match.group(1) == "csa" and match.group(2) in inputs:
            block = "csa input"
        elif match:
            block = match.group(1)
            block = {"trim": "trimcap", "inj": "injector", "csa": "csa other"}.get(block, block)
        else:
            block = "leakage" if "shot" in device else "pin sources"
        power[block] = power.get(block, 0.0) + float(value) ** 2
    return {block: np.sqrt(total) for block, total in power.items()}, np.sqrt(sum(power.values()))


def noise_shares(records, values):
    sources = {"tt": ("enc_cdet", "noise_parts_5p.txt"), "ff_hot": ("noise", "noise_parts.txt")}
    found = {corner: shares(records.path(bench, corner, "extracted", name),
                            records.path(bench, corner, "extracted", "cells.spice"))
             for corner, (bench, name) in sources.items()}
    blocks = [block for block in ("csa input", "csa other", *BLOCKS[1:], "leakage", "pin sources")
              if any(block in parts for parts, _ in found.values())]
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(blocks))
    for index, (corner, (parts, total)) in enumerate(found.items()):
        axes.barh(positions + 0.2 - 0.4 * index, [parts.get(block, 0.0) for block in blocks],
                  height=0.4, label=f"{corner}, shares add to {total:.0f} e")
    axes.set_yticks(positions, blocks)
    axes.invert_yaxis()
    axes.set_xlabel("ENC share at 5 pF (e rms, in quadrature)")
    axes.set_title("noise at 5 pF, extracted csa: enc_cdet bench at tt, noise bench at ff_hot")
    axes.legend(fontsize=6)
    save(figure, "noise_shares.png")


def mismatch_samples(path, rows):
    samples = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if "sample" in line["where"] and line["row"].startswith(rows):
                samples.setdefault(line["row"], ([], line["unit"]))[0].append(float(line["value"]))
    if not samples:
        raise SystemExit(f"{path} holds no mismatch samples of {', '.join(rows)}")
    return samples


def mismatch(records, values):
    # undershoot from the sign-off run, trimmed gain from the record run of the trim bench
    samples = mismatch_samples(values, ("undershoot",))
    trimmed = records.folder / "trim.tt.extracted" / "spec" / "values.csv"
    if not trimmed.is_file():
        raise SystemExit(f"no {trimmed}: make datasheet-runs first")
    samples.update(mismatch_samples(trimmed, ("gain_trimmed",)))
    figure, axes = plt.subplots(1, len(samples), figsize=SIZE, squeeze=False)
    for panel, (row, (numbers, unit)) in zip(axes[0], samples.items()):
        panel.hist(numbers, bins=8, color="tab:blue")
        parameter, condition = WORDS.get(row, (row, ""))
        panel.set_title(textwrap.fill(f"{parameter}, {condition}", 26))
        panel.set_xlabel(unit)
    axes[0, 0].set_ylabel("samples")
    figure.suptitle(f"undershoot from the sign-off run, trimmed gain from the record run "
                    f"{trimmed.parent.parent.name}", fontsize=7)
    save(figure, "mismatch.png")


CURVES = {
    "pulses_gain": pulses_gain,
    "pulses_tau": pulses_tau,
    "drift": drift,
    "linearity": linearity,
    "enc_cdet": enc_cdet,
    "gain_cdet": gain_cdet,
    "noise_shares": noise_shares,
    "mismatch": mismatch,
}


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: doc/curves.py RECORDS VALUES [CURVE ...]")
    records, values, *names = argv
    unknown = set(names) - set(CURVES)
    if unknown:
        raise SystemExit(f"no curve {', '.join(sorted(unknown))}")
    for name in names or CURVES:
        CURVES[name](Records(records), values)


if __name__ == "__main__":
    main(sys.argv[1:])
