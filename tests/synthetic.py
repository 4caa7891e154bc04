"""Synthetic channel signals for the tests."""

from pathlib import Path

import numpy as np

from nepshaper.measure import Capture

CASES = Path(__file__).parent / "cases"


def uneven_grid(start, stop, step):
    """Time grid whose steps cycle through 0.6, 1.4, 0.9 and 1.1 times step."""
    count = int((stop - start) / step) + 8
    steps = np.resize([0.6 * step, 1.4 * step, 0.9 * step, 1.1 * step], count)
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def crrc2(t, start, tau, amplitude):
    """CR-RC^2 response to a step at start, peaking at amplitude 2 tau later."""
    x = np.clip((np.asarray(t) - start) / tau, 0.0, None)
    return amplitude * (x / 2) ** 2 * np.exp(2 - x)


def pulse_capture(amplitude=0.05, tau=0.5e-6, t0=1e-6, delay=0.0, base=0.6, polarity=-1,
                  stop=10e-6, step=10e-9):
    t = uneven_grid(0.0, stop, step)
    return Capture(t, base + polarity * crrc2(t, t0 + delay, tau, amplitude), t0)


def ramp_capture(capacitance, current=1e-6, t0=1e-6, start_v=0.2, stop=6e-6, step=20e-9, rail_v=None):
    t = uneven_grid(0.0, stop, step)
    v = start_v + current * np.clip(t - t0, 0.0, None) / capacitance
    if rail_v is not None:
        v = np.minimum(v, rail_v)
    return Capture(t, v, t0)


def read_case(name):
    """Capture and its key=value settings from a CSV in tests/cases."""
    settings, rows = {}, []
    lines = (CASES / name).read_text().splitlines()
    for line in lines[1:]:
        if line.startswith("#"):
            key, value = line[1:].strip().split("=")
            settings[key] = float(value)
        elif line and not line.startswith("t_s"):
            rows.append([float(field) for field in line.split(",")])
    table = np.array(rows)
    return Capture(table[:, 0], table[:, 1], settings["t0_s"]), settings
