#!/usr/bin/env python3
"""Source and drain areas and perimeters for an sg13_lv device, as the kit computes them.

usage: junction.py W_um NG
"""

import sys

END = 0.34
SHARED = 0.38


def junction(width, fingers):
    finger = width / fingers
    if fingers % 2:
        area = finger * (END + (fingers - 1) / 2 * SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END + (fingers - 1) / 2 * SHARED)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * END + max(0, (fingers - 2) / 2) * SHARED)
    drain_area = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END + max(fingers - 2, 0) / 2 * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


if __name__ == "__main__":
    as_, ad, ps, pd = junction(float(sys.argv[1]), int(sys.argv[2]))
    print(f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u")
