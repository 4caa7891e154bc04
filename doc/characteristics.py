#!/usr/bin/env python3
"""Writes the electrical characteristics table of the datasheet from a sign-off values.csv."""

import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/nepshaper.toml"
TYPICAL = "tt"

# parameter and condition in datasheet words; other rows fall back to the row's about text
WORDS = {
    "enc": ("ENC, estimate from .noise", "5 pF, 1 µs, codes trimmed"),
    "gain_trimmed": ("Gain after trim", "20 fC, codes trimmed at 1.2 V and 27 °C"),
    "peaking_time": ("Peaking time", "50 fC, TAU trimmed, each of the 16 gain codes"),
    "inl": ("Integral nonlinearity", "0 to 50 fC, share of full scale"),
    "undershoot": ("Undershoot", "50 fC, share of peak"),
    "undershoot_mismatch": ("Undershoot under mismatch", "50 fC, 16 samples at tt"),
    "undershoot_small": ("Undershoot at small charge", "2 fC, share of peak"),
    "undershoot_small_mismatch": ("Undershoot at small charge under mismatch", "2 fC, 16 samples at tt"),
    "tail": ("Tail either way", "50 fC, 6 peaking times to 300 µs, share of peak"),
    "tail_small": ("Tail either way at small charge", "2 fC, 6 peaking times to 300 µs, share of peak"),
    "gain_trimmed_mismatch": ("Gain after trim under mismatch", "20 fC, 16 samples at tt, each trimmed"),
    "preamp_phase_margin": ("Preamplifier phase margin", "detector 1 to 10 pF, gain codes 0, 8, 15"),
    "power": ("Supply power", "idle"),
    "gain_pretrim": ("Gain before trim", "20 fC, gain code 8, TAU code 3"),
    "csa_loop_gain": ("Preamplifier loop gain", "325 kHz, 10 pF, gain codes 0, 8, 15"),
    "csa_loop_phase": ("Preamplifier loop phase from −90°", "325 kHz, 10 pF, gain codes 0, 8, 15"),
    "shaper1_phase_margin": ("First-stage phase margin", "gain codes 0, 8, 15"),
    "shaper2_phase_margin": ("Output-stage phase margin", "2 pF load"),
    "shaper1_loop_gain": ("First-stage loop gain", "325 kHz"),
    "shaper2_loop_gain": ("Output-stage loop gain", "325 kHz, 2 pF load"),
    "startup": ("Start-up time", "supply ramp to OUT, OUTP and VREF1 within 10 mV"),
    "reset_drop": ("Drop across the reset", "idle, 100 pA leakage"),
    "reset_drop_mismatch": ("Drop across the reset under mismatch", "ff, 85 °C, 1.08 V, 16 samples"),
    "baseline": ("OUT at rest against 0.7 VDD", "1.08, 1.2 and 1.32 V"),
    "stage1_headroom": ("First-stage headroom", "50 fC, to VDD"),
    "stage_saturation": ("Smallest Vds − Vdsat in the shaper", "rest and 50 fC"),
    "cal_width": ("Test pulse after a short CAL", "2 µs against 100 µs CAL, 20 µs apart"),
    "model_gain": ("Model gain against the transistors", "Verilog-A model"),
    "enc_margin": ("ENC, project's own margin", "5 pF, 1 µs, codes trimmed"),
    "gain_trimmed_1p": ("Gain after trim, 1 pF detector", "20 fC, codes trimmed with 5 pF"),
    "gain_trimmed_10p": ("Gain after trim, 10 pF detector", "20 fC, codes trimmed with 5 pF"),
    "gain_cdet_spread": ("Spread of the trimmed gain", "1, 5 and 10 pF, share of the gain at 5 pF"),
    "recovery": ("Pulse after opposite charge", "20 fC 20 µs after −50 fC, against a lone 20 fC"),
}

# rows that repeat the figure of a row above with another limit
SAME_FIGURE = {"enc_stretch": "enc", "enc_margin": "enc", "gain_trimmed_stretch": "gain_trimmed",
               "function_typical": "gain_pretrim", "function_corners": "gain_pretrim"}

UNITS = {"us": "µs", "deg": "°", "": "", "e": "e rms"}


def spec_rows(path):
    data = tomllib.loads(path.read_text())
    rows = {}
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(spec_rows(ROOT / name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def number(value):
    """Four significant digits, and never more than three decimals."""
    if value == 0:
        return "0"
    digits = 3 if abs(value) < 1 else max(0, 4 - len(str(int(abs(value)))))
    return f"{value:.{digits}f}"


def limit(row):
    words = []
    if "min" in row and "max" in row:
        words.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        words.append(f"≥ {row['min']:g}")
    elif "max" in row:
        words.append(f"≤ {row['max']:g}")
    if words and row.get("stretch"):
        words[-1] += " (stretch)"
    return words


def misses(row, values):
    if row.get("stretch"):
        return False
    return ("min" in row and min(values) < row["min"]) or ("max" in row and max(values) > row["max"])


def read_values(path):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(sorted(missing))}")
        grouped = {}
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {line['row']} at {line['where']}: value {line['value']!r}") from None
            grouped.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not grouped:
        raise SystemExit(f"{path} holds no values")
    return grouped


def table(values_path):
    rows = spec_rows(CONFIG)
    grouped = read_values(values_path)
    corners = sorted({where.split()[0] for entries in grouped.values() for where, *_ in entries})
    lines = []
    unmet = []
    for name, entries in grouped.items():
        if name in SAME_FIGURE:
            continue
        row = rows.get(name, {})
        numbers = [value for _, value, _, _ in entries]
        sampled = any("sample" in where for where, *_ in entries)
        typical = [value for where, value, _, _ in entries if where.split()[0] == TYPICAL]
        if sampled:
            typical_text = number(statistics.mean(numbers))
        elif typical:
            typical_text = number(statistics.median(typical))
        else:
            typical_text = ""
        single = len(entries) == 1
        limits = limit(row)
        parameter, condition = WORDS.get(name, (row.get("about", name), ""))
        for other, target in SAME_FIGURE.items():
            if target == name and other in rows:
                limits += limit(rows[other])
                if not rows[other].get("stretch") and misses(rows[other], numbers):
                    unmet.append(f"{parameter} against {', '.join(limit(rows[other]))}")
        # the values file marks a row "schematic" whenever its bench holds any cell without a
        # layout, which every bench of the channel does, so it cannot tell an extracted csa
        source = "model" if row.get("figure", "").startswith("model.") else "extracted csa"
        unit = entries[0][2]
        lines.append([parameter, condition, "" if single else number(min(numbers)), typical_text,
                      "" if single else number(max(numbers)), UNITS.get(unit, unit),
                      ", ".join(limits), source])
        if row and misses(row, numbers):
            unmet.append(parameter)
    return corners, lines, unmet


def render(values_path, corners, lines, unmet):
    out = [f".. Generated by doc/characteristics.py from {values_path}; rerun it, do not edit.", ""]
    out += [".. list-table:: Electrical characteristics",
            "   :header-rows: 1",
            "   :widths: 26 26 9 9 9 7 14 12", ""]
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    out += ["", f"Minimum and maximum are taken over the corners {', '.join(corners)}, the codes and "
            "the detector capacitances that each row sets. Typical is the tt value (the median where a "
            "row has several at tt), and for a mismatch row the mean of its samples. A row run at one corner only gives its value as "
            "typical."]
    if unmet:
        out += ["", f"Rows that miss their limit in this run: {', '.join(unmet)}."]
    return "\n".join(out) + "\n"


def main(values="build/signoff/nepshaper/spec/values.csv", target="doc/characteristics.rst"):
    values_path = Path(values)
    if not values_path.is_file():
        raise SystemExit(f"no {values_path}: run the sign-off first")
    corners, lines, unmet = table(values_path)
    Path(target).write_text(render(values, corners, lines, unmet))
    print(f"wrote {target} from {values}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
