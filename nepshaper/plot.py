"""Small PNG plots of bench records for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def channel_pulse(record, image, title):
    data = np.loadtxt(record, skiprows=1)
    time_us, out_v = data[:, 0] * 1e6, data[:, 1]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(time_us, out_v * 1e3, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, min(time_us[-1], 15))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepshaper.plot")
    parser.add_argument("record")
    parser.add_argument("image")
    parser.add_argument("--title", default="20 fC at IN, gain code 8, TAU code 3")
    args = parser.parse_args(argv)
    channel_pulse(args.record, args.image, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
