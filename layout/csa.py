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

# Risers of nets that follow OUTP stay this far from IN's. Their coupling is a feedback
# capacitor that the loop bench, opened at FB, leaves closed.
LOOP_NETS = ("Y", "ycomp", "OUTP", "buffer_tail", "buffer_mirror")
APART = {"IN": LOOP_NETS, **{net: ("IN",) for net in LOOP_NETS}}
APART_GAP = 8.0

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

    def clear(self, layer, x0, y0, x1, y1, net=None):
        """Whether a shape of net fits here without coming near any other, and no nearer than
        APART to a net that must stay apart from it."""
        apart = APART.get(net, ())
        for other, (a0, b0, a1, b1) in self.owned[layer]:
            gap = APART_GAP if other in apart else SPACE[layer]
            if max(a0 - x1, x0 - a1, b0 - y1, y0 - b1) < gap:
                return False
        return True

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

    def free(self, net, x, y):
        """Whether a Metal3 riser from (x, y) to the net's track meets nothing drawn so far."""
        track, _ = self.y[net]
        return self.drawing.clear("m3", x - 0.25, min(y, track) - 0.25, x + 0.25,
                                  max(y, track) + 0.25, net)

    def tap_free(self, net, places, y, layer="m1"):
        """A tap at the first of places (x) whose riser is clear. Returns its x."""
        for x in places:
            x = grid(x)
            if self.free(net, x, y):
                self.tap(net, x, y, layer)
                return x
        raise ValueError(f"no free riser for {net} at y {y}")

    def riser(self, net, x, y, layer="m3"):
        """A riser from (x, y) to the net's track, on Metal3 or, from a capacitor, Metal5."""
        track, width = self.y[net]
        self.drawing.rect(layer, x - RISER / 2, y, x + RISER / 2, track, net)
        self.drawing.stack(x, track, layer, "m4", net)
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def join(self, other, net, step=0.5):
        """A Metal3 drop from this channel's track of net to the other's, placed at the first free
        place outward from the middle of both tracks' common span."""
        top, bottom = self.y[net][0], other.y[net][0]
        (low, high), (other_low, other_high) = self.ends[net], other.ends[net]
        middle = (max(low, other_low) + min(high, other_high)) / 2
        for index in range(2000):
            x = grid(middle + (index + 1) // 2 * step * (1 if index % 2 else -1))
            if self.drawing.clear("m3", x - 0.2, bottom - 0.2, x + 0.2, top + 0.2, net):
                break
        else:
            raise ValueError(f"no place to join {net}")
        self.drawing.stack(x, top, "m3", "m4", net)
        other.riser(net, x, top)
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

    def draw(self, drawing, channel, x, y, flip=False, search=False):
        """Draws at (x, y), mirrored about the vertical axis with flip, and taps each bar. With
        search, each tap moves along its bar to the nearest place whose riser is clear."""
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
        # A pad on the source bar sits on a strip or midway between two, because one near a
        # strip leaves a Metal1 notch under the bar.
        centres = [(x0 + x1) / 2 for x0, _, x1, _ in self.even]
        spans = {"even": sorted(centres + [(a + b) / 2 for a, b in zip(centres, centres[1:])]),
                 "gate": self.along(left + 0.3, right - 0.3),
                 "odd": self.along((self.odd[0][0] + self.odd[0][2]) / 2,
                                   (self.odd[-1][0] + self.odd[-1][2]) / 2)}
        for role, (px, py, layer) in taps.items():
            if not search:
                channel.tap(self.nets[role], *at(px, py), layer)
                continue
            places = sorted(spans[role], key=lambda place: abs(place - px))
            channel.tap_free(self.nets[role], [at(place, py)[0] for place in places],
                             at(px, py)[1], layer)

    @staticmethod
    def along(low, high, step=0.25):
        return [low + index * step for index in range(max(int((high - low) / step), 0) + 1)]


TIE = 10.0


def tie(drawing, channel, device, x, y, length, net, taps):
    """A horizontal well or substrate tie of 10 um pieces, with Metal3 pads at taps (x). Returns
    the right end, which can pass x + length by up to one piece."""
    pieces = int(length / TIE + 0.999)
    for piece in range(pieces):
        drawing.place(device, x + (piece + 1) * TIE, y, rotation=90)
    drawing.rect("m1", x + 0.18, y + 0.08, x + pieces * TIE - 0.18, y + 0.92)
    for tap in taps:
        channel.tap(net, tap, y + 0.5)
    return x + pieces * TIE


# reset row: Mf, its replica and the pole-zero copies

ROW_GAP = 0.36
RESET_LENGTH = 5.0


def reset_row(drawing, channel, cells, x, y, pattern):
    """One row of 0.3 um devices turned upright under a common poly gate, from pattern: D dummy,
    P pole-zero copy, M Mf, R replica finger. Returns the right end."""
    length = RESET_LENGTH
    columns = []
    cursor = x + 1.2
    for kind in pattern:
        drawing.place(cells["reset"], cursor + 0.3, y, rotation=90)
        columns.append((kind, cursor, cursor + 0.3))
        cursor += 0.3 + ROW_GAP
    right = cursor - ROW_GAP + 1.2
    drawing.rect("poly", x + 0.2, y + 0.34, right - 0.2, y + length + 0.34)
    drawing.rect("psd", x, y - 0.3, right, y + length + 0.98)

    # gate contacts at both ends
    # Every terminal of a dummy is on vgf, so LVS drops the dummies.
    for end in (x + 0.4, right - 0.56):
        for index in range(int(length) - 1):
            cy = 1.0 + index
            drawing.rect("cont", end, y + cy, end + 0.16, y + cy + 0.16)
        drawing.rect("m1", end - 0.05, y + 0.07, end + 0.21, y + length + 2.6)
    drawing.rect("m1", x + 0.35, y + length + 2.2, right - 0.35, y + length + 2.6)
    dummies = [(a, b) for kind, a, b in columns if kind == "D"]
    for low, high in ((x + 0.35, dummies[1][1]), (dummies[2][0], right - 0.35)):
        drawing.rect("m1", low, y + 0.07, high, y + 0.23)
        drawing.rect("m1", low, y + length + 0.45, high, y + length + 0.61)

    # Via1 pads on copies and Mf, Metal1 from the replica fingers to the VRS and vgf bars
    for kind, a, b in columns:
        if kind in "PM":
            drawing.rect("m1", a, y - 0.4, b, y + 0.23)
            drawing.rect("v1", a + 0.055, y - 0.3, b - 0.055, y - 0.11)
            drawing.rect("m1", a, y + length + 0.45, b, y + length + 1.05)
            drawing.rect("v1", a + 0.055, y + length + 0.755, b - 0.055, y + length + 0.945)
        if kind == "R":
            drawing.rect("m1", a, y - 1.6, b, y + 0.23)
            drawing.rect("m1", a, y + length + 0.45, b, y + length + 2.6)
    replicas = [(a, b) for kind, a, b in columns if kind == "R"]
    drawing.rect("m1", replicas[0][0], y - 1.6, replicas[-1][1], y - 1.2)
    channel.tap("VRS", replicas[0][0] + 0.15, y - 1.4)
    channel.tap("vgf", x + 1.6, y + length + 2.4)

    # OUTP on one Metal2 bar below, X on two bars above broken at Mf
    copies = [(a, b) for kind, a, b in columns if kind in "PM"]
    drawing.rect("m2", copies[0][0] - 0.05, y - 0.35, copies[-1][1] + 0.05, y - 0.05)
    (mf_low, mf_high), = [(a, b) for kind, a, b in columns if kind == "M"]
    drawing.rect("m2", mf_low - 0.05, y + length + 0.65, mf_high + 0.05, y + length + 1.05)
    channel.tap("FB", (mf_low + mf_high) / 2, y + length + 0.85, "m2")
    for side in ([c for c in copies if c[1] < mf_low], [c for c in copies if c[0] > mf_high]):
        low, high = side[0][0], side[-1][1]
        drawing.rect("m2", low - 0.05, y + length + 0.7, high + 0.05, y + length + 1.0)
        channel.tap("X", (low + high) / 2 + 0.33, y + length + 0.85, "m2")
    for tap in (copies[0][0] + 0.15, copies[len(copies) // 4][0] + 0.15,
                copies[-len(copies) // 4][0] + 0.15, copies[-1][0] + 0.15):
        channel.tap("OUTP", tap, y - 0.2, "m2")
    return right


def reset_pattern(copies=32, replicas=100):
    """Mf in the middle, the copies spread evenly among the replica fingers on either side, and
    two dummies at each end."""
    half = (copies + replicas) // 2
    picks = {round((index + 0.5) * half / (copies // 2) - 0.5) for index in range(copies // 2)}
    left = "".join("P" if column in picks else "R" for column in range(half))
    return "DD" + left + "M" + left[::-1] + "DD"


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
    """Cf in the middle of the 40 fixed Csig units, with four dummies in its row and a ring of
    dummies around. Every dummy has both plates on OUTP."""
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
            if column in (1, 2, columns - 3, columns - 2):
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


def divider(drawing, channel, cell, x, y, count, taps):
    """Equal upright resistors in series, joined at alternate ends by Metal1, with the chain's
    ends and inner taps taken to the channel above. taps maps a joint (after that many units,
    from 0 to count) to its net. Returns the right end."""
    pitch = 2.0
    heads = sorted(boxes(cell, LAYERS["m1"]), key=lambda box: box[1])
    for index in range(count):
        drawing.place(cell, x + index * pitch, y)

    def head(index, end):
        x0, y0, x1, y1 = heads[end]
        return x + index * pitch + x0, y + y0, x + index * pitch + x1, y + y1

    # joint k lies between units k - 1 and k, at the top where k is even
    for joint, net in taps.items():
        x0, y0, x1, y1 = head(min(joint, count - 1), 1 if joint % 2 == 0 else 0)
        centre = (x0 + x1) / 2
        if 0 < joint < count:
            centre -= pitch / 2
        channel.tap(net, centre, (y0 + y1) / 2)
    for joint in range(1, count):
        end = 1 if joint % 2 == 0 else 0
        x0, y0, _, y1 = head(joint - 1, end)
        _, _, x1, _ = head(joint, end)
        drawing.rect("m1", x0, y0, x1, y1)
    return x + count * pitch


# the preamplifier

# Metal4 tracks of the PMOS half above and of the NMOS half below
# A net in both halves has a track in each, joined by one drop, so that the risers of one tier
# never cross those of the other.
UPPER_TRACKS = [["VDD"], ["buffer_bias"], ["buffer_tail"], ["pl"], ["vpbf"], ["fp1"], ["fp2"],
                ["bt"], ["X"], ["vcp"], ["FB"], ["vpb"], ["vgn"], ["F"], ["Y"], ["OUTP"],
                ["buffer_mirror"], ["bm"], ["vcn"], ["vfref"], ["vgf"], ["VRS"], ["vcl"], ["da"],
                ["vrp"], ["VREF1"], ["vrn"], ["IN"], ["VSS"]]
LOWER_TRACKS = [["vpb"], ["IN"], ["vgn"], ["F"], ["vcp"], ["Y"], ["OUTP"], ["buffer_mirror"],
                ["buffer_bias"], ["ycomp"], ["bm"], ["vcn"], ["vfref"], ["vgf"], ["VRS"], ["vcl"],
                ["da"], ["vrp"], ["VREF1"], ["vrn"], ["vfraw"], ["vnb"], ["IBC"], ["fn1"], ["ff1"],
                ["ta"], ["gs"], ["VSS"]]
PORTS = ["IN", "FB", "OUTP", "X", "VREF1", "IBC", "VDD", "VSS"]

# devices as in spice/csa.spice: name, w, l, fingers, (source, gate, drain)
PMOS = [
    ("xmpb", 60, 1, 6, ("VDD", "vpb", "vpb")),
    ("xmpg", 12, 1, 2, ("VDD", "vpb", "vgn")),
    ("xmrp", 13.2, 4, 2, ("VDD", "vpb", "vrn")),
    ("xmpcb", 10.5, 3.1, 1, ("VDD", "vcp", "vcp")),
    ("xmrs", 0.4, 4, 1, ("VDD", "vrp", "VRS")),
    ("xmrq", 4, 4, 10, ("VDD", "vrp", "vrp")),
    ("xclp", 3.2, 4, 8, ("VDD", "vrp", "VRS")),
    ("xa3", 16, 2, 2, ("VDD", "da", "da")),
    ("xa4", 16, 2, 2, ("VDD", "da", "VRS")),
    ("xmbt", 480, 1, 48, ("VDD", "vpb", "bt")),
    ("xmp3", 90, 1, 9, ("VDD", "vpbf", "pl")),
    ("xmp4", 240, 1.5, 24, ("pl", "vcp", "Y")),
    ("xm1a", 180, 0.5, 9, ("VDD", "IN", "F")),
    ("xm1b", 180, 0.5, 9, ("VDD", "IN", "F")),
    ("xmb2", 48, 2, 4, ("bt", "F", "vcn")),
    ("xmb1", 48, 2, 4, ("bt", "vfref", "bm")),
]
NMOS = [
    ("xmnb", 18, 2, 2, ("VSS", "IBC", "IBC")),
    ("xmn2", 18, 4, 2, ("VSS", "IBC", "vpb")),
    ("xmn3", 9, 2, 1, ("VSS", "IBC", "vcp")),
    ("xat", 7.2, 2, 1, ("VSS", "IBC", "ta")),
    ("xa1", 1, 4, 1, ("ta", "IN", "da")),
    ("xa2", 1, 4, 1, ("ta", "VRS", "VRS")),
    ("xmg2", 1.8, 2, 1, ("VSS", "gs", "gs")),
    ("xmg1", 1, 2, 1, ("gs", "vgn", "vgn")),
    ("xmb3", 16, 4, 2, ("VSS", "bm", "bm")),
    ("xmb4", 16, 4, 2, ("VSS", "bm", "vcn")),
    ("xmn1", 336, 2, 28, ("VSS", "vnb", "F")),
    ("xmc1", 100, 0.5, 10, ("F", "vcn", "Y")),
    ("xqn", 9, 2, 1, ("VSS", "IBC", "buffer_bias")),
    ("xqm", 36, 1, 4, ("VSS", "buffer_mirror", "buffer_mirror")),
    ("xqo", 26, 1, 4, ("VSS", "buffer_mirror", "OUTP")),
]
# long and narrow NMOS on vrn, stacked under the bias filters
NMOS_LONG = [
    ("xmnr", 0.4, 16, 1, ("VSS", "vrn", "vgf")),
    ("xclk", 3.2, 16, 8, ("VSS", "vrn", "vcl")),
    ("xmrm", 3.6, 16, 9, ("VSS", "vrn", "vrp")),
    ("xmrd", 4, 16, 10, ("VSS", "vrn", "vrn")),
]
# clamp devices, each in its own well tied to its source
CLAMPS = [
    ("xcl", 8, 1, 1, ("VRS", "vcl", "VSS")),
    ("xcld", 8, 1, 1, ("VREF1", "vcl", "vcl")),
]
# bias filters and start-up bypasses, 0.15 um wide: name, l, (source, gate, drain)
PMOS_FILTER = [("xfp1", 50, ("fp1", "VSS", "vpb")), ("xfp2", 50, ("fp2", "VSS", "fp1")),
               ("xfp3", 50, ("vpbf", "VSS", "fp2")), ("xsp", 10, ("vpb", "pl", "vpbf"))]
NMOS_FILTER = [("xfn1", 40, ("fn1", "vgn", "IBC")), ("xfn2", 40, ("vnb", "vgn", "fn1")),
               ("xff1", 25, ("ff1", "vgn", "vfraw")), ("xff2", 25, ("vfref", "vgn", "ff1")),
               ("xst", 10, ("vnb", "F", "IBC"))]
# fold reference: 17 units from VREF1 to VSS, vfraw after the eleventh
DIVIDER = 17
DIVIDER_TAPS = {0: "VREF1", 11: "vfraw", 17: "VSS"}
GAP = 3.0
BUFFER_LEFT = 296.0
# buffer rows: the pair as a cross-coupled quad of halves, the tail in thirds beside its diode
BUFFER_NETS = {"xqa": ("buffer_tail", "Y", "buffer_mirror"),
               "xqb": ("buffer_tail", "OUTP", "OUTP"),
               "xqt": ("VDD", "buffer_bias", "buffer_tail"),
               "xqd": ("VDD", "buffer_bias", "buffer_bias")}
BUFFER_WELLS = [
    ("buffer_tail", [[("pair", "xqa"), ("pair", "xqb")], [("pair", "xqb"), ("pair", "xqa")]]),
    ("VDD", [[("xqd", "xqd"), ("tail", "xqt")], [("tail", "xqt")], [("tail", "xqt")]]),
]


def size(value):
    return f"{value:g}u"


def requests():
    wanted = {}
    for kind, devices in (("pmos", PMOS + CLAMPS), ("nmos", NMOS + NMOS_LONG)):
        for name, w, l, fingers, _ in devices:
            wanted[name] = (kind, {"w": size(w), "l": size(l), "ng": str(fingers)})
    for kind, filters in (("pmos", PMOS_FILTER), ("nmos", NMOS_FILTER)):
        for name, l, _ in filters:
            wanted[name] = (kind, {"w": "0.15u", "l": size(l), "ng": "1"})
    # the buffer's pair halves and tail thirds, which LVS adds up
    wanted["pair"] = ("pmos", {"w": "900u", "l": "0.5u", "ng": "90"})
    wanted["tail"] = ("pmos", {"w": "1000u", "l": "1u", "ng": "100"})
    wanted["xqd"] = ("pmos", {"w": "220u", "l": "1u", "ng": "22"})
    wanted["xrz"] = ("rppd", {"w": "1u", "l": "7.5u", "b": "0"})
    wanted["xcc"] = ("cmim", {"w": "34u", "l": "34u"})
    # xmr is drawn as 100 single fingers in the reset row, which LVS adds up
    wanted["reset"] = ("pmos", {"w": "0.3u", "l": size(RESET_LENGTH), "ng": "1"})
    # a well tie under 1 um wide breaks NBL.a
    wanted["ntap"] = ("ntap1", {"w": "1u", "l": "10u"})
    wanted["ptap"] = ("ptap1", {"w": "1u", "l": "10u"})
    wanted["xrf"] = ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"})
    wanted["unit"] = ("cmim", {"w": "10.3u", "l": "10.3u"})
    wanted["xcf"] = ("cmim", {"w": "12.9u", "l": "12.9u"})
    wanted["xcrs"] = ("cmim", {"w": "25.8u", "l": "25.8u"})
    # the 50 and 12 pF filters are split into units under the 5625 um2 of MIM.g
    wanted["xcfp"] = ("cmim", {"w": "73u", "l": "73u"})
    wanted["xcfn"] = ("cmim", {"w": "74.55u", "l": "74.55u"})
    wanted["xcff"] = ("cmim", {"w": "63.22u", "l": "63.22u"})
    return wanted


def tier(drawing, channel, cells, devices, stack, x, base, down):
    """One row of transistors after a stack of long, narrow ones (name, nets). The stack is
    staggered so that its risers miss each other. Returns the right end, the height and the gaps
    between devices."""
    stagger, pitch = 3.2, 2.5
    cursor = x
    for index, (name, nets) in enumerate(stack):
        row = index if down else len(stack) - 1 - index
        device = Transistor(cells[name], nets)
        device.draw(drawing, channel, x + index * stagger, base + row * pitch)
        cursor = max(cursor, x + index * stagger + device.width)
    cursor += GAP
    height, gaps = pitch * len(stack), []
    for name, _, _, _, nets in devices:
        device = Transistor(cells[name], nets)
        gaps.append(cursor - GAP / 2)
        device.draw(drawing, channel, cursor, base, flip=name == "xm1b")
        height = max(height, device.poly_y[1])
        cursor += device.width + GAP
    return cursor, height, gaps


def clamp_wells(drawing, channel, cells, x, base, tie_level):
    """The clamp devices, each in an n-well of its own with a tie to its source. Returns the
    right end."""
    for name, _, _, _, nets in CLAMPS:
        device = Transistor(cells[name], nets)
        device.draw(drawing, channel, x + 1.0, base)
        tie(drawing, channel, cells["ntap"], x, tie_level, TIE, nets[0], [x + TIE - 1.0])
        drawing.rect("nwell", x - 0.5, tie_level - 0.5, x + TIE + 0.5,
                     base + device.poly_y[1] + 1.5)
        x += TIE + 4.0
    return x


def buffer_block(drawing, channel, cells, x, y):
    """The buffer's PMOS in rows above the PMOS tier, the pair nearest the channel in a well on
    buffer_tail and the tail with its diode above in a well on VDD. Every row has a tie below and
    above it (LU.a)."""
    for net, rows in BUFFER_WELLS:
        level, width = y, 0.0
        levels = [level]
        for index, row in enumerate(rows):
            base = level + 3.2
            cursor = x
            for cell, name in row:
                device = Transistor(cells[cell], BUFFER_NETS[name])
                device.draw(drawing, channel, cursor, base, flip=index % 2 == 1, search=True)
                cursor += device.width + GAP
            width = max(width, cursor - GAP - x)
            level = base + device.poly_y[1] + 1.5
            levels.append(level)
        for level in levels:
            end = tie(drawing, channel, cells["ntap"], x - 1.0, level, width + 2.0, net, [])
            for start in (x + 1.0, end - 1.0):
                places = [start + step * (0.5 if start < end - 2.0 else -0.5) for step in range(40)]
                channel.tap_free(net, places, level + 0.5)
        drawing.rect("nwell", x - 1.5, y - 0.5, end + 0.5, level + 1.5)
        y = level + 5.0


def bank_height(cell, rows, gap=2.0):
    return rows * (unit_geometry(cell) + gap) - gap


def build():
    cells = kit_library(requests())
    drawing = Drawing("csa")

    # Metal4 channel, one track per net, PMOS above and NMOS below
    upper = Channel(drawing, UPPER_TRACKS, 0.0)
    lower = Channel(drawing, LOWER_TRACKS, upper.bottom)
    left = 2.0

    # PMOS tier in one well, with the reset row at its end and well ties along both sides
    pmos_base = 5.0
    ntap_low = pmos_base - 3.2
    stack = [(name, nets) for name, _, nets in PMOS_FILTER]
    right, height, free = tier(drawing, upper, cells, PMOS, stack, left, pmos_base, down=True)
    row_right = reset_row(drawing, upper, cells, right, pmos_base + 1.7, reset_pattern())
    ntap_high = pmos_base + max(height, RESET_LENGTH + 4.5) + 1.5
    tier_right = row_right + 1.0
    for level in (ntap_low, ntap_high):
        tie_right = tie(drawing, upper, cells["ntap"], left - 1.0, level, tier_right - left + 1.0,
                        "VDD", [*free, tier_right - 1.0])
    drawing.rect("nwell", left - 1.5, ntap_low - 0.5, tie_right + 0.5, ntap_high + 1.5)
    clamp_wells(drawing, upper, cells, tie_right + 4.0, pmos_base, ntap_low)
    buffer_block(drawing, upper, cells, BUFFER_LEFT, ntap_high + 4.0)

    # NMOS tier, as tall as the upright fold-reference units at its end
    ptap_high = lower.bottom - 3.0
    nmos_base = ptap_high - 23.0
    stack = [(name, nets) for name, _, nets in NMOS_FILTER if name != "xst"]
    stack += [(name, nets) for name, _, _, _, nets in NMOS_LONG]
    # the short start-up bypass sits second to last, where its drain riser and the tie's
    # contact bars below clear the others
    stack.insert(len(stack) - 1, next((name, nets) for name, _, nets in NMOS_FILTER if name == "xst"))
    right, height, free = tier(drawing, lower, cells, NMOS, stack, left, nmos_base, down=False)
    nmos_right = divider(drawing, lower, cells["xrf"], right + 1.0, nmos_base + 0.8, DIVIDER,
                         DIVIDER_TAPS)
    # lead resistor of the compensation, upright beside the fold reference
    heads = sorted(boxes(cells["xrz"], LAYERS["m1"]), key=lambda box: box[1])
    drawing.place(cells["xrz"], nmos_right + 2.0, nmos_base + 0.8)
    (x0, y0, x1, y1), (a0, b0, a1, b1) = heads
    origin_x, origin_y = nmos_right + 2.0, nmos_base + 0.8
    lower.tap("Y", origin_x + (x0 + x1) / 2, origin_y + (y0 + y1) / 2)
    # the upper head's tap steps aside, off the riser from the lower head
    drawing.rect("m1", origin_x + a1 - 0.1, origin_y + b0, origin_x + a1 + 1.0, origin_y + b1)
    lower.tap("ycomp", origin_x + a1 + 0.7, origin_y + (b0 + b1) / 2)
    nmos_right += 4.0
    ptap_low = nmos_base - 3.0
    ptap_right = max(tier_right, nmos_right + 2.0)
    for level in (ptap_low, ptap_high):
        tie(drawing, lower, cells["ptap"], left - 1.0, level, ptap_right - left + 1.0, "VSS",
            [*free, ptap_right - 1.0])

    # signal array and the small filters above, the large filters below
    caps_low = ntap_high + 12.0
    after = signal_array(drawing, upper, cells["unit"], cells["xcf"], left, caps_low)
    for name, top_net, bottom_net in (("xcfp", "vpbf", "VDD"), ("unit", "vgf", "VSS"),
                                      ("xcrs", "VRS", "VSS")):
        after = cap_bank(drawing, upper, cells[name], after + 6.0, caps_low + 8.0, 1, 1,
                         top_net, bottom_net, down=True)
    caps_high = ptap_low - 10.0
    after = left
    for name, rows, columns, top_net in (("xcfn", 2, 3, "vnb"), ("xcff", 2, 1, "vfref"),
                                         ("xcc", 1, 1, "ycomp")):
        after = cap_bank(drawing, lower, cells[name], after,
                         caps_high - bank_height(cells[name], rows), rows, columns, top_net,
                         "VSS", down=False) + 6.0

    for net in sorted(set(upper.ends) & set(lower.ends)):
        upper.join(lower, net)
    upper.draw()
    lower.draw()

    for port in PORTS:
        channel = upper if port in upper.ends else lower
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
