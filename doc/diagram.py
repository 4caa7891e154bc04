#!/usr/bin/env python3
"""Draws the channel's block diagram into doc/block_diagram.png."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

TARGET = Path(__file__).resolve().parent / "block_diagram.png"

# name: (x, y, width, height, text)
BLOCKS = {
    "injector": (1.2, 4.3, 1.6, 0.9, "injector\nCinj 100 fF"),
    "csa": (3.2, 2.4, 1.7, 1.2, "csa\nCf 250 fF ‖ Mf"),
    "pz": (5.5, 3.2, 1.9, 0.9, "32 Mf copies\n‖ Csig"),
    "trimcap": (5.5, 1.8, 1.9, 0.9, "trimcap\nTRIM[3:0]"),
    "stage1": (8.0, 2.4, 1.7, 1.2, "stage1\nRd, R1 ‖ C1"),
    "stage2": (10.3, 2.4, 1.7, 1.2, "stage2\nR2, R3 ‖ C3"),
    "bias": (5.0, 0.2, 4.4, 0.8, "bias: mirrors, VREF1, VBASE, VREF2"),
}


def box(axes, x, y, width, height, text):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.05",
                                  facecolor="#e8eef7", edgecolor="#1f3b63", linewidth=0.8))
    axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=6.5)


def arrow(axes, start, end, text="", offset=(0, 0.12)):
    axes.annotate("", xy=end, xytext=start,
                  arrowprops={"arrowstyle": "-|>", "linewidth": 0.7, "color": "#1f3b63"})
    if text:
        axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1], text,
                  ha="center", fontsize=6)


def main():
    figure, axes = plt.subplots(figsize=(6.4, 2.6), dpi=100)
    for x, y, width, height, text in BLOCKS.values():
        box(axes, x, y, width, height, text)

    # signal path
    arrow(axes, (0.2, 3.0), (3.2, 3.0), "IN", offset=(-1.2, 0.12))
    axes.text(0.2, 2.55, "detector\n1 to 10 pF", fontsize=6)
    arrow(axes, (2.0, 4.3), (2.0, 3.05))
    axes.text(1.25, 5.35, "CAL  VCALH  VCALL  CMON", fontsize=6)
    arrow(axes, (4.9, 3.0), (5.5, 3.65), "OUTP", offset=(-0.05, 0.25))
    arrow(axes, (4.9, 3.0), (5.5, 2.25))
    arrow(axes, (7.4, 3.65), (8.0, 3.0), "X", offset=(0.1, 0.2))
    arrow(axes, (7.4, 2.25), (8.0, 3.0))
    arrow(axes, (9.7, 3.0), (10.3, 3.0), "V1")
    arrow(axes, (12.0, 3.0), (12.9, 3.0), "OUT")
    axes.text(12.3, 2.55, "2 pF", fontsize=6)
    axes.text(8.1, 4.0, "TAU[2:0] on stage1 and stage2", fontsize=6)

    # bias
    arrow(axes, (3.3, 0.6), (5.0, 0.6), "IBIAS", offset=(-0.4, 0.12))
    for x in (4.0, 8.85, 11.15):
        axes.plot([x, x], [1.2, 2.4], color="#1f3b63", linewidth=0.5, linestyle=":")
    axes.plot([7.2, 7.2], [1.0, 1.2], color="#1f3b63", linewidth=0.5, linestyle=":")
    axes.plot([4.0, 11.15], [1.2, 1.2], color="#1f3b63", linewidth=0.5, linestyle=":")

    axes.set_xlim(0, 13.3)
    axes.set_ylim(0, 5.6)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout(pad=0.2)
    figure.savefig(TARGET)
    print(f"wrote doc/{TARGET.name}")


if __name__ == "__main__":
    main()
