#!/usr/bin/env python3
"""Draws the preamplifier csa from the kit's PCells, placed and wired with gdstk."""

import math
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/csa.gds"
KIT_CELLS = ROOT / "build/gds/csa_devices.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
    "tm2": (134, 0), "nwell": (31, 0),
}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
# via size and the metal pads below and above it
VIA = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42, "tv2": 0.9}
PAD_BELOW = {"v1": 0.4, "v2": 0.4, "v3": 0.4, "v4": 0.4, "tv1": 0.7, "tv2": 2.0}
PAD_ABOVE = {"v1": 0.4, "v2": 0.4, "v3": 0.4, "v4": 0.4, "tv1": 2.0, "tv2": 2.0}
SPACE = {"m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 1.64}

RISER = 0.3
TRACK = 0.4
RAIL = 3.0
TRACK_PITCH = 1.0


def grid(value):
    return round(value / 0.005) * 0.005


# kit devices

def kit_library(requests):
    """Writes each requested PCell as a plain cell of its own name and reads them into gdstk."""
    import klayout.db as db

    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(tech), str(tech / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for name, (pcell, params) in requests.items():
        device = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.copy_tree(device)
        text = layout.find_layer(63, 0)
        if text is not None:
            cell.shapes(text).clear()
        options.add_cell(cell.cell_index())
    KIT_CELLS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(KIT_CELLS), options)
    cells = gdstk.read_gds(str(KIT_CELLS)).cells
    return {cell.name: cell for cell in cells if cell.name in requests}


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((grid(x0), grid(y0), grid(x1), grid(y1)))
    return sorted(found)


# drawing with conflict checks on the routing layers

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.owned = {layer: [] for layer in SPACE}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        # a routing shape that comes too near another net, or leaves a notch in its own
        # riser, stops the script before DRC would
        if layer in self.owned and net is not None:
            gap = SPACE[layer]
            for other, (a0, b0, a1, b1) in self.owned[layer]:
                apart = max(a0 - x1, x0 - a1, b0 - y1, y0 - b1)
                if apart < gap and (other != net or 0 < apart and layer in ("m3", "m5")):
                    raise ValueError(f"{layer}: {net} at ({x0}, {y0}, {x1}, {y1}) meets {other} "
                                     f"at ({a0}, {b0}, {a1}, {b1})")
            self.owned[layer].append((net, (x0, y0, x1, y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def stack(self, x, y, bottom, top, net):
        """Vias and pads from metal bottom up to metal top at one point."""
        first, last = sorted((STACK.index(bottom), STACK.index(top)))
        for index in range(first + 1, last, 2):
            via = STACK[index]
            self.square(via, x, y, VIA[via])
            below, above = STACK[index - 1], STACK[index + 1]
            self.square(below, x, y, PAD_BELOW[via], net)
            self.square(above, x, y, PAD_ABOVE[via], net)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.radians(rotation),
                                      x_reflection=mirror))

    def label(self, text, x, y, layer="m4"):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))
        self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Channel:
    """Metal4 tracks between the tiers, listed from the top. Nets on one line share a track."""

    def __init__(self, drawing, rows, top):
        self.drawing = drawing
        self.y = {}
        y = top
        for row in rows:
            width = RAIL if set(row) & {"VDD", "VSS"} else TRACK
            y -= width / 2
            for net in row:
                self.y[net] = (grid(y), width)
            y -= width / 2 + TRACK_PITCH - TRACK
        self.bottom = y
        self.ends = {}

    def tap(self, net, x, y, layer="m1"):
        """Via stack from layer up to Metal3 at (x, y), and its riser."""
        self.drawing.stack(x, y, layer, "m3", net)
        self.riser(net, x, y)

    def riser(self, net, x, y, layer="m3"):
        """A riser from (x, y) to the net's track, on Metal3 or, from a capacitor, Metal5."""
        track, width = self.y[net]
        self.drawing.rect(layer, x - RISER / 2, y, x + RISER / 2, track, net)
        self.drawing.stack(x, track, layer, "m4", net)
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def draw(self, margin=1.0):
        for net, (low, high) in self.ends.items():
            track, width = self.y[net]
            self.drawing.rect("m4", low - margin, track - width / 2, high + margin,
                              track + width / 2, net)


# transistors with their own straps

class Transistor:
    """A MOS PCell with a poly strap and Metal1 gate bar below its fingers, a Metal1 bar that
    joins the even diffusion strips above them, and a Metal2 bar through the odd strips."""

    def __init__(self, device, nets):
        self.device = device
        self.nets = dict(zip(("even", "gate", "odd"), nets))
        activ = boxes(device, LAYERS["activ"])
        poly = boxes(device, LAYERS["poly"])
        strips = boxes(device, LAYERS["m1"])
        self.even, self.odd = strips[0::2], strips[1::2]
        self.poly_x = (min(box[0] for box in poly), max(box[2] for box in poly))
        self.poly_y = (min(box[1] for box in poly), max(box[3] for box in poly))
        self.width = max(box[2] for box in activ)
        self.single = len(poly) == 1

    def draw(self, drawing, channel, x, y, flip=False):
        """Draws at (x, y), mirrored about the vertical axis with flip, and taps each bar."""
        drawing.place(self.device, x + (self.width if flip else 0), y, rotation=180 if flip else 0,
                      mirror=flip)

        def at(px, py):
            return (x + self.width - px, y + py) if flip else (x + px, y + py)

        def rect(layer, x0, y0, x1, y1, net=None):
            (a, b), (c, d) = at(x0, y0), at(x1, y1)
            drawing.rect(layer, a, b, c, d, net)

        bottom, top = self.poly_y
        left, right = self.poly_x
        if self.single:
            right = min(right, left + 1.2)

        # gate strap
        rect("poly", left, bottom - 0.6, right, bottom + 0.05)
        count = max(1, int((right - left - 0.3) / 0.5) + 1)
        step = (right - left - 0.3) / max(count - 1, 1)
        for index in range(count):
            cx = left + 0.15 + index * step
            rect("cont", cx - 0.08, bottom - 0.43, cx + 0.08, bottom - 0.27)
        rect("m1", left + 0.02, bottom - 0.48, right - 0.02, bottom - 0.22)

        # even strips up to a Metal1 bar, odd strips through Via1 to a Metal2 bar
        for x0, y0, x1, y1 in self.even:
            rect("m1", x0, y1 - 0.05, x1, top + 0.55)
        rect("m1", self.even[0][0], top + 0.25, self.even[-1][2], top + 0.55)

        middle = (self.odd[0][1] + self.odd[0][3]) / 2
        for x0, y0, x1, y1 in self.odd:
            centre = (x0 + x1) / 2
            rect("m1", centre - 0.145, middle - 0.17, centre + 0.145, middle + 0.17)
            rect("v1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        rect("m2", (self.odd[0][0] + self.odd[0][2]) / 2 - 0.2, middle - 0.2,
             (self.odd[-1][0] + self.odd[-1][2]) / 2 + 0.2, middle + 0.2)

        # taps at the first even strip, a quarter along the gate bar and the last odd strip
        gate_x = left + (right - left) * (0.5 if self.single else 0.25)
        taps = {"even": ((self.even[0][0] + self.even[0][2]) / 2, top + 0.4, "m1"),
                "gate": (gate_x, bottom - 0.35, "m1"),
                "odd": ((self.odd[-1][0] + self.odd[-1][2]) / 2, middle, "m2")}
        for role, (px, py, layer) in taps.items():
            channel.tap(self.nets[role], *at(px, py), layer)


TIE = 10.0


def tie(drawing, channel, device, x, y, length, net, taps):
    """A horizontal well or substrate tie of 10 um pieces, with Metal3 pads at taps (x)."""
    pieces = int(length / TIE + 0.999)
    for piece in range(pieces):
        drawing.place(device, x + (piece + 1) * TIE, y, rotation=90)
    drawing.rect("m1", x + 0.18, y + 0.08, x + pieces * TIE - 0.18, y + 0.92)
    for tap in taps:
        channel.tap(net, tap, y + 0.5)


# reset row: Mf, its replica and the pole-zero copies

ROW_GAP = 0.36


def reset_row(drawing, channel, cells, x, y, pattern):
    """One row of devices turned upright under a common poly gate, from pattern: D dummy, P
    pole-zero copy, M Mf, R replica finger. Returns the right end."""
    widths = {"D": 0.3, "P": 0.3, "M": 0.3, "R": 7.5}
    columns = []
    cursor = x + 1.2
    for kind in pattern:
        drawing.place(cells["replica" if kind == "R" else "reset"], cursor + widths[kind], y,
                      rotation=90)
        columns.append((kind, cursor, cursor + widths[kind]))
        cursor += widths[kind] + ROW_GAP
    right = cursor - ROW_GAP + 1.2
    drawing.rect("poly", x + 0.2, y + 0.34, right - 0.2, y + 10.34)
    drawing.rect("psd", x, y - 0.3, right, y + 10.98)

    # gate contacts at both ends
    # Every terminal of a dummy is on vgf, so LVS drops the dummies.
    for end in (x + 0.4, right - 0.56):
        for cy in (2.0, 4.0, 6.0, 8.0):
            drawing.rect("cont", end, y + cy, end + 0.16, y + cy + 0.16)
        drawing.rect("m1", end - 0.05, y + 0.07, end + 0.21, y + 12.6)
    drawing.rect("m1", x + 0.35, y + 12.2, right - 0.35, y + 12.6)
    dummies = [(a, b) for kind, a, b in columns if kind == "D"]
    for low, high in ((x + 0.35, dummies[1][1]), (dummies[2][0], right - 0.35)):
        drawing.rect("m1", low, y + 0.07, high, y + 0.23)
        drawing.rect("m1", low, y + 10.45, high, y + 10.61)

    # source and drain straps
    for kind, a, b in columns:
        if kind in "PM":
            drawing.rect("m1", a, y - 0.4, b, y + 0.23)
            drawing.rect("v1", a + 0.055, y - 0.3, b - 0.055, y - 0.11)
            drawing.rect("m1", a, y + 10.45, b, y + 11.05)
            drawing.rect("v1", a + 0.055, y + 10.755, b - 0.055, y + 10.945)
        if kind == "R":
            middle = (a + b) / 2
            drawing.rect("m1", middle - 0.75, y - 1.6, middle + 0.75, y + 0.23)
            drawing.rect("m1", middle - 0.75, y + 10.45, middle + 0.75, y + 12.6)
    replicas = [(a + b) / 2 for kind, a, b in columns if kind == "R"]
    drawing.rect("m1", replicas[0] - 0.75, y - 1.6, replicas[-1] + 0.75, y - 1.2)
    channel.tap("VREF1", replicas[0], y - 1.4)
    channel.tap("vgf", x + 1.6, y + 12.4)

    # Metal2 bars over each run of copies between replica fingers, and over Mf
    groups, current = [], []
    for kind, a, b in columns:
        if kind in "PM":
            current.append((kind, a, b))
        elif current:
            groups.append(current)
            current = []
    for group in groups:
        low, high = group[0][1], group[-1][2]
        if group[0][0] == "M":
            drawing.rect("m2", low - 2.5, y - 0.35, high + 0.2, y - 0.05)
            drawing.rect("m2", low - 0.05, y + 10.65, high + 0.05, y + 11.05)
            channel.tap("OUTP", low - 2.0, y - 0.2, "m2")
            channel.tap("FB", (low + high) / 2, y + 10.85, "m2")
        else:
            drawing.rect("m2", low - 0.05, y - 0.35, high + 0.05, y - 0.05)
            drawing.rect("m2", low - 0.05, y + 10.7, high + 0.05, y + 11.0)
            channel.tap("X", low + 1.0, y + 10.85, "m2")
            channel.tap("OUTP", high - 1.0, y - 0.2, "m2")
    return right


# capacitors

def unit_geometry(cell):
    mim = boxes(cell, (36, 0))[0]
    return mim[2] - mim[0]


def cap_bank(drawing, channel, cell, x, y, rows, columns, top_net, bottom_net, down, gap=2.0):
    """Equal units in parallel: Metal5 bottom plates joined in one sheet, TopMetal1 top plates
    joined by bridges. The top plate leaves on a TopMetal1 tab and drops to Metal5 beside the
    sheet. down says whether the channel lies below."""
    size = unit_geometry(cell)
    pitch = size + gap
    for row in range(rows):
        for column in range(columns):
            drawing.place(cell, x + column * pitch, y + row * pitch)
    width, height = columns * pitch - gap, rows * pitch - gap
    drawing.rect("m5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6, bottom_net)
    for row in range(rows):
        for column in range(columns):
            cx, cy = x + column * pitch + size / 2, y + row * pitch + size / 2
            inner, outer = size / 2 - 1, pitch - size / 2 + 1
            if column + 1 < columns:
                drawing.rect("tm1", cx + inner, cy - 1, cx + outer, cy + 1, top_net)
            if row + 1 < rows:
                drawing.rect("tm1", cx - 1, cy + inner, cx + 1, cy + outer, top_net)

    tab_x, sheet_x = x + size / 2, x + size / 2 + 5.0
    if down:
        edge, plate = y - 0.6, y + 2.0
        pad = edge - 1.9
    else:
        edge, plate = y + height + 0.6, y + height - 2.0
        pad = edge + 1.9
    drawing.rect("tm1", tab_x - 1, plate, tab_x + 1, pad - 1 if down else pad + 1, top_net)
    drawing.stack(tab_x, pad, "m5", "tm1", top_net)
    channel.riser(top_net, tab_x, pad, layer="m5")
    channel.riser(bottom_net, sheet_x, edge, layer="m5")
    return x + width


def signal_array(drawing, channel, unit, feedback, x, y):
    """Cf in the middle of the 42 fixed Csig units, with two dummies to fill its row and a ring
    of dummies around. Every dummy has both plates on OUTP."""
    pitch, rows, columns = 13.6, 7, 11
    centre_row, centre_column = 3, 5
    size = unit_geometry(unit)
    feedback_size = unit_geometry(feedback)

    def role(row, column):
        if row in (0, rows - 1) or column in (0, columns - 1):
            return "dummy"
        if row == centre_row:
            if column == centre_column:
                return "Cf"
            if column in (1, columns - 2):
                return "dummy"
        return "X"

    def centre(row, column):
        return x + pitch / 2 + column * pitch, y + pitch / 2 + row * pitch

    for row in range(rows):
        for column in range(columns):
            cx, cy = centre(row, column)
            if role(row, column) == "Cf":
                drawing.place(feedback, cx - feedback_size / 2, cy - feedback_size / 2)
            else:
                drawing.place(unit, cx - size / 2, cy - size / 2)

    # bridges between neighbours of the same group
    for row in range(rows):
        for column in range(columns):
            cx, cy = centre(row, column)
            kind = role(row, column)
            if kind == "Cf":
                continue
            net = "X" if kind == "X" else "OUTP"
            if column + 1 < columns and role(row, column + 1) == kind:
                drawing.rect("tm1", cx + 4, cy - 1, cx + pitch - 4, cy + 1, net)
            if row + 1 < rows and role(row + 1, column) == kind:
                drawing.rect("tm1", cx - 1, cy + 4, cx + 1, cy + pitch - 4, net)

    # bottom plates: one sheet on OUTP, widened on the left for the dummy tie
    low, high = x + pitch / 2 - size / 2 - 0.6, x + columns * pitch - pitch / 2 + size / 2 + 0.6
    bottom, top = y + pitch / 2 - size / 2 - 0.6, y + rows * pitch - pitch / 2 + size / 2 + 0.6
    drawing.rect("m5", low - 4.0, bottom, high, top, "OUTP")
    cx, cy = centre(0, 0)
    drawing.rect("tm1", low - 3.2, cy - 1, cx - 4, cy + 1, "OUTP")
    drawing.square("tv1", low - 2.2, cy, VIA["tv1"])

    # X and Cf leave on TopMetal2 to stacks below the sheet
    # The FB strap crosses two Csig units, which adds a few fF from FB to X.
    for net, row, column in (("X", 1, 7), ("FB", centre_row, centre_column)):
        cx, cy = centre(row, column)
        drawing.stack(cx, cy, "tm1", "tm2", net)
        drawing.rect("tm2", cx - 1, bottom - 4.5, cx + 1, cy + 1, net)
        drawing.stack(cx, bottom - 3.5, "tm1", "tm2", net)
        drawing.rect("tm1", cx - 1, bottom - 7.5, cx + 1, bottom - 2.5, net)
        drawing.stack(cx, bottom - 6.5, "m5", "tm1", net)
        channel.riser(net, cx, bottom - 6.5, layer="m5")
    channel.riser("OUTP", centre(0, 3)[0], bottom, layer="m5")
    return x + columns * pitch


def resistor(drawing, channel, cell, x, y, nets):
    """A straight rppd laid along x, its ends tapped to the channel above."""
    (_, _), (_, length) = cell.bounding_box()
    x += length
    drawing.place(cell, x, y, rotation=90)
    pins = boxes(cell, LAYERS["m1"])
    for (x0, y0, x1, y1), net in zip(sorted(pins, key=lambda box: -box[1]), nets):
        channel.tap(net, x - (y0 + y1) / 2, y + (x0 + x1) / 2)


# the preamplifier

TRACKS = [["VDD"], ["IN"], ["F"], ["OUTP"], ["pl"], ["vpbf"], ["vcp"], ["vpb"], ["fp1", "vfraw"],
          ["fp2", "bt"], ["bm"], ["vfref"], ["vcn"], ["FB"], ["vgf"], ["X"], ["VREF1"], ["vnb"],
          ["IBC"], ["fn1"], ["fn2"], ["ff1"], ["ff2"], ["VSS"]]
PORTS = ["IN", "FB", "OUTP", "X", "VREF1", "IBC", "VDD", "VSS"]

# devices as in spice/csa.spice: name, w, l, fingers, (source, gate, drain)
PMOS = [
    ("xmpb", 9, 1, 1, ("VDD", "vpb", "vpb")),
    ("xmp6", 9, 1, 1, ("VDD", "vpb", "vfraw")),
    ("xmpcb", 4, 2, 1, ("VDD", "vcp", "vcp")),
    ("xmbt", 72, 1, 8, ("VDD", "vpb", "bt")),
    ("xmp3", 180, 1, 18, ("VDD", "vpbf", "pl")),
    ("xmp4", 200, 0.5, 20, ("pl", "vcp", "OUTP")),
    ("xm1a", 500, 0.5, 25, ("VDD", "IN", "F")),
    ("xm1b", 500, 0.5, 25, ("VDD", "IN", "F")),
    ("xmb2", 160, 1, 16, ("bt", "F", "vcn")),
    ("xmb1", 160, 1, 16, ("bt", "vfref", "bm")),
]
NMOS = [
    ("xmnr", 0.3, 34, 1, ("VSS", "IBC", "vgf")),
    ("xmnb", 4, 2, 1, ("VSS", "IBC", "IBC")),
    ("xmn2", 2, 2, 1, ("VSS", "IBC", "vpb")),
    ("xmn3", 2, 2, 1, ("VSS", "IBC", "vcp")),
    ("xmb3", 16, 4, 2, ("VSS", "bm", "bm")),
    ("xmb4", 16, 4, 2, ("VSS", "bm", "vcn")),
    ("xmn1", 185, 2, 18, ("VSS", "vnb", "F")),
    ("xmc1", 30, 0.5, 4, ("F", "vcn", "OUTP")),
]
# bias filters
PMOS_FILTER = [("xfp1", ("fp1", "VSS", "vpb")), ("xfp2", ("fp2", "VSS", "fp1")),
               ("xfp3", ("vpbf", "VSS", "fp2"))]
NMOS_FILTER = [("xfn1", ("fn1", "VDD", "IBC")), ("xfn2", ("fn2", "VDD", "fn1")),
               ("xfn3", ("vnb", "VDD", "fn2")), ("xff1", ("ff1", "VDD", "vfraw")),
               ("xff2", ("ff2", "VDD", "ff1")), ("xff3", ("vfref", "VDD", "ff2"))]
RESET_ROW = "DD" + "P" * 8 + "R" + "P" * 8 + "RMR" + "P" * 8 + "R" + "P" * 8 + "DD"
GAP = 3.0


def size(value):
    return f"{value:g}u"


def requests():
    wanted = {}
    for kind, devices in (("pmos", PMOS), ("nmos", NMOS)):
        for name, w, l, fingers, _ in devices:
            wanted[name] = (kind, {"w": size(w), "l": size(l), "ng": str(fingers)})
    wanted["pfilter"] = ("pmos", {"w": "0.15u", "l": "50u", "ng": "1"})
    wanted["nfilter"] = ("nmos", {"w": "0.15u", "l": "50u", "ng": "1"})
    wanted["reset"] = ("pmos", {"w": "0.3u", "l": "10u", "ng": "1"})
    # xmr is drawn as four single fingers in the reset row, which LVS adds up
    wanted["replica"] = ("pmos", {"w": "7.5u", "l": "10u", "ng": "1"})
    # a well tie under 1 um wide breaks NBL.a
    wanted["ntap"] = ("ntap1", {"w": "1u", "l": "10u"})
    wanted["ptap"] = ("ptap1", {"w": "1u", "l": "10u"})
    wanted["xrf"] = ("rppd", {"w": "0.5u", "l": "88.2u", "b": "0"})
    wanted["unit"] = ("cmim", {"w": "10.3u", "l": "10.3u"})
    wanted["xcf"] = ("cmim", {"w": "12.9u", "l": "12.9u"})
    # the 40 and 12 pF filters are split into units under the 5625 um2 of MIM.g
    wanted["xcfp"] = ("cmim", {"w": "73u", "l": "73u"})
    wanted["xcfn"] = ("cmim", {"w": "66.67u", "l": "66.67u"})
    wanted["xcff"] = ("cmim", {"w": "63.22u", "l": "63.22u"})
    return wanted


def tier(drawing, channel, cells, devices, filters, filter_cell, x, base, down):
    """One row of transistors after a stack of bias filters. The filters are staggered so that
    their risers miss each other. Returns the right end, the height and the gaps between
    devices."""
    stagger, pitch = 3.2, 2.5
    for index, (_, nets) in enumerate(filters):
        row = index if down else len(filters) - 1 - index
        Transistor(cells[filter_cell], nets).draw(drawing, channel, x + index * stagger,
                                                  base + row * pitch)
    cursor = x + Transistor(cells[filter_cell], filters[0][1]).width + stagger * len(filters) + GAP
    height, gaps = pitch * len(filters), []
    for name, _, _, _, nets in devices:
        device = Transistor(cells[name], nets)
        gaps.append(cursor - GAP / 2)
        device.draw(drawing, channel, cursor, base, flip=name == "xm1b")
        height = max(height, device.poly_y[1])
        cursor += device.width + GAP
    return cursor, height, gaps


def build():
    cells = kit_library(requests())
    drawing = Drawing("csa")

    # Metal4 channel, one track per net, PMOS above and NMOS below
    channel = Channel(drawing, TRACKS, 0.0)
    left = 2.0

    # PMOS tier in one well, with the reset row at its end and well ties along both sides
    pmos_base = 5.0
    ntap_low = pmos_base - 3.2
    right, height, free = tier(drawing, channel, cells, PMOS, PMOS_FILTER, "pfilter", left,
                               pmos_base, down=True)
    row_right = reset_row(drawing, channel, cells, right, pmos_base + 1.7, RESET_ROW)
    ntap_high = pmos_base + max(height, 14.5) + 1.5
    tier_right = row_right + 1.0
    for level in (ntap_low, ntap_high):
        tie(drawing, channel, cells["ntap"], left - 1.0, level, tier_right - left + 1.0, "VDD",
            [*free, tier_right - 1.0])
    drawing.rect("nwell", left - 1.5, ntap_low - 0.5, tier_right + 0.5, ntap_high + 1.5)

    # NMOS tier, shifted so that its risers miss those of the PMOS filters
    ptap_high = channel.bottom - 3.0
    nmos_base = ptap_high - 16.0
    right, height, free = tier(drawing, channel, cells, NMOS, NMOS_FILTER, "nfilter", left + 1.8,
                               nmos_base, down=False)
    resistor(drawing, channel, cells["xrf"], right + 1.0, nmos_base + 12.0, ("vfraw", "VSS"))
    ptap_low = nmos_base - 3.0
    for level in (ptap_low, ptap_high):
        tie(drawing, channel, cells["ptap"], left - 1.0, level, tier_right - left + 1.0, "VSS",
            [*free, tier_right - 1.0])

    # signal array and the small filters above, the large filters below
    caps_low = ntap_high + 12.0
    array_right = signal_array(drawing, channel, cells["unit"], cells["xcf"], left, caps_low)
    after = cap_bank(drawing, channel, cells["xcfp"], array_right + 4.0, caps_low + 8.0, 1, 1,
                     "vpbf", "VDD", down=True)
    cap_bank(drawing, channel, cells["unit"], after + 6.0, caps_low + 8.0, 1, 1, "vgf", "VSS",
             down=True)
    caps_high = ptap_low - 10.0
    after = cap_bank(drawing, channel, cells["xcfn"], left, caps_high - 2 * 68.67 + 2.0, 2, 3,
                     "vnb", "VSS", down=False)
    cap_bank(drawing, channel, cells["xcff"], after + 6.0, caps_high - 2 * 65.22 + 2.0, 2, 1,
             "vfref", "VSS", down=False)

    channel.draw()

    for port in PORTS:
        track, _ = channel.y[port]
        low, _ = channel.ends[port]
        drawing.label(port, low, track)
    return drawing.cell


def main():
    top = build()
    library = gdstk.Library("csa", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
