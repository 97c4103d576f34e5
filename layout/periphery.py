# ----------------------------------------------------------------------
#  periphery.py    column periphery: precharge, wdrv, senseamp
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import (ACTIV, GATPOLY, PSD, CONT, NWELL, METAL1, VIA1, METAL2, VIA2,
                    METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1,
                    METAL1_TEXT, METAL2_PIN, METAL2_TEXT, METAL3_TEXT,
                    METAL4_TEXT, TOPMETAL1_TEXT, PRBOUNDARY)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "periph")

# ======================================================================
#  Slice constants
# ======================================================================

PITCH = 4.80
ROW = 3.78                  # kit standard-cell row height
GRID = 0.005

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
TEXTS = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT,
         METAL4: METAL4_TEXT, TOPMETAL1: TOPMETAL1_TEXT}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ======================================================================
#  Shapes
# ======================================================================

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, level, points, width=None):
    """Manhattan wire on Metal<level> through the points, square ends."""
    width = width or (0.16 if level == 1 else 0.20)
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, METALS[level - 1], min(x0, x1) - half, min(y0, y1) - half,
            max(x0, x1) + half, max(y0, y1) + half)


def contact(cell, x, y):
    centred(cell, CONT, x, y, 0.16, 0.16)


# Via pads: the cut is 0.19 um; every pad keeps the 0.05 um end enclosure along
# its length and meets the minimum area of its metal.
PAD = {1: (0.21, 0.43), 2: (0.20, 0.72), 3: (0.72, 0.20), 4: (0.20, 0.72), 5: (0.38, 0.38)}


def pad(cell, level, x, y, shape=None):
    width, height = shape or PAD[level]
    centred(cell, METALS[level - 1], x, y, width, height)


def via(cell, level, x, y, pads=True):
    """Via<level> between Metal<level> and Metal<level+1>, with both pads."""
    centred(cell, VIAS[level - 1], x, y, 0.19, 0.19)
    if pads:
        pad(cell, level, x, y)
        pad(cell, level + 1, x, y)


def stack(cell, x, y, low, high, pads=True):
    for level in range(low, high):
        via(cell, level, x, y, pads)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXTS[layer][0],
                         texttype=TEXTS[layer][1]))


# ======================================================================
#  MOS strip
# ======================================================================

class Strip:
    """A row of gate fingers on one active area, poly vertical.

    diffs: net of each source/drain region, left to right (one more than gates).
    gates: (net, width, length, pad) per finger; pad is "top", "bottom" or None.
    align: "bottom" lines up the fingers' lower edges at y, "centre" their centres.
    Narrow fingers (under 0.30 um) get 0.30 um contact landings, as the kit's PCell
    draws them."""

    CONT_GATE = 0.11
    CONT_GATE_NARROW = 0.14
    PAD_OFFSET = 0.23           # finger edge to gate contact

    def __init__(self, cell, kind, x, y, diffs, gates, align="bottom", contacts=None):
        self.cell, self.kind = cell, kind
        self.diffs, self.gates = diffs, gates
        self.dx, self.gx = [], []
        narrow = [g[1] < 0.30 for g in gates]
        first_narrow = narrow[0]
        cx = x + (0.15 if first_narrow else 0.15)
        self.left = x
        self.dx.append(cx)
        for i, (net, width, length, side) in enumerate(gates):
            space = self.CONT_GATE_NARROW if narrow[i] else self.CONT_GATE
            gate = cx + 0.08 + space + length / 2
            self.gx.append(gate)
            cx = gate + length / 2 + space + 0.08
            self.dx.append(cx)
        self.right = cx + 0.15
        self.spans = []
        for net, width, length, side in gates:
            if align == "bottom":
                self.spans.append((y, y + width))
            else:
                self.spans.append((y - width / 2, y + width / 2))
        self.y0 = min(s[0] for s in self.spans)
        self.y1 = max(s[1] for s in self.spans)
        self.contacts = contacts or {}
        self._draw(narrow)

    def diff_span(self, i):
        """Vertical range where region i can take contacts."""
        spans = []
        if i > 0:
            spans.append(self.spans[i - 1])
        if i < len(self.gates):
            spans.append(self.spans[i])
        return max(s[0] for s in spans), min(s[1] for s in spans)

    def _draw(self, narrow):
        cell = self.cell

        # active: one rectangle per finger, reaching 0.23 um past the gate, and to
        # the far side of a shared region where the neighbour is no taller
        for i, (low, high) in enumerate(self.spans):
            half = self.gates[i][2] / 2
            x0 = self.gx[i] - half - 0.23
            x1 = self.gx[i] + half + 0.23
            if i == 0:
                x0 = self.left
            elif self.spans[i - 1][1] - self.spans[i - 1][0] >= high - low:
                x0 = self.dx[i]
            if i == len(self.gates) - 1:
                x1 = self.right
            elif self.spans[i + 1][1] - self.spans[i + 1][0] >= high - low:
                x1 = self.dx[i + 1]
            box(cell, ACTIV, x0, low, x1, high)
        for i in range(len(self.diffs)):
            near = []
            if i > 0:
                near.append(narrow[i - 1])
            if i < len(self.gates):
                near.append(narrow[i])
            if any(near):
                low, high = self.diff_span(i)
                centre = (low + high) / 2
                centred(cell, ACTIV, self.dx[i], centre, 0.30, 0.30)

        # source/drain contacts and their Metal1 straps
        self.strap = []
        for i in range(len(self.diffs)):
            low, high = self.diff_span(i)
            if high - low < 0.30:
                centre = (low + high) / 2
                low, high = centre - 0.15, centre + 0.15
            limit = self.contacts.get(i)
            if limit:
                low, high = max(low, limit[0]), min(high, limit[1])
            count = max(1, int((high - low - 0.14 + 0.18 + 1e-6) / 0.34))
            span = count * 0.16 + (count - 1) * 0.18
            start = (low + high) / 2 - span / 2
            for k in range(count):
                contact(cell, self.dx[i], start + 0.08 + k * 0.34)
            top = start + span + 0.05
            bottom = start - 0.05
            half = 0.08
            if count == 1:
                # a lone contact gets a wider strap to meet the Metal1 minimum area
                half, top, bottom = 0.13, top + 0.045, bottom - 0.045
            box(cell, METAL1, self.dx[i] - half, bottom, self.dx[i] + half, top)
            self.strap.append((bottom, top))

        # gates, with a contact landing on the chosen side
        self.pad_y = []
        for i, (net, width, length, side) in enumerate(self.gates):
            low, high = self.spans[i]
            x = self.gx[i]
            y0, y1 = low - 0.18, high + 0.18
            pad_y = None
            if side == "top":
                pad_y = high + self.PAD_OFFSET + 0.08
                y1 = pad_y + 0.15
            elif side == "bottom":
                pad_y = low - self.PAD_OFFSET - 0.08
                y0 = pad_y - 0.15
            box(cell, GATPOLY, x - length / 2, y0, x + length / 2, y1)
            if pad_y is not None:
                half = max(length / 2, 0.15)
                centred(cell, GATPOLY, x, pad_y, 2 * half, 0.30)
                contact(cell, x, pad_y)
                centred(cell, METAL1, x, pad_y, 0.26, 0.21)
            self.pad_y.append(pad_y)

        # implant for the p-channel strip
        if self.kind == "p":
            box(cell, PSD, self.left - 0.30, self.y0 - 0.30, self.right + 0.30,
                self.y1 + 0.30)

    def tie(self, i, y):
        """Extend the strap of region i to height y (a rail or a bar)."""
        bottom, top = self.strap[i]
        box(self.cell, METAL1, self.dx[i] - 0.08, min(bottom, y), self.dx[i] + 0.08,
            max(top, y))

    def bar(self, first, last, extra_left=0.0, extra_right=0.0):
        """Metal1 bar across the gate landings of fingers first..last."""
        y = self.pad_y[first]
        box(self.cell, METAL1, self.gx[first] - 0.13 - extra_left, y - 0.105,
            self.gx[last] + 0.13 + extra_right, y + 0.105)
        return y


# ======================================================================
#  Rails with their ties
# ======================================================================

def rail(cell, y, net):
    """Supply rail across the slice as the kit cells draw it: Metal1 0.44 um wide
    over an active tie, p+ under VSS, n+ (in the well) under VDDP."""
    box(cell, METAL1, 0.0, y - 0.22, PITCH, y + 0.22)
    box(cell, ACTIV, 0.0, y - 0.15, PITCH, y + 0.15)
    for k in range(10):
        contact(cell, 0.24 + 0.48 * k, y)
    if net == "VSS":
        box(cell, PSD, -0.07, y - 0.18, PITCH + 0.07, y + 0.18)
    else:
        box(cell, NWELL, -0.24, y - 0.39, PITCH + 0.24, y + 0.39)


# ======================================================================
#  Precharge
# ======================================================================

BL_X, BLB_X = 1.38, 3.42


def draw_precharge(cell, rail_y):
    """Pull-ups and equalizer in one p-channel strip above the VDDP rail at rail_y.
    Returns the top of the block and the PCH_N line's height."""
    rail(cell, rail_y, "VDDP")
    y = rail_y + 0.48
    strip = Strip(cell, "p", 1.485, y, ["VDDP", "BL", "BLB", "VDDP"],
                  [("PCH_N", 1.0, 0.13, "top"), ("PCH_N", 0.5, 0.13, None),
                   ("PCH_N", 1.0, 0.13, "top")])
    top = strip.y1
    strip.tie(0, rail_y)
    strip.tie(3, rail_y)

    # equalizer gate runs up to the pull-ups' landing row
    pad_y = strip.pad_y[0]
    x = strip.gx[1]
    box(cell, GATPOLY, x - 0.065, y + 0.5, x + 0.065, pad_y + 0.15)
    centred(cell, GATPOLY, x, pad_y, 0.30, 0.30)
    contact(cell, x, pad_y)
    strip.bar(0, 2)

    # PCH_N on Metal3 across the slice
    stack(cell, x, pad_y, 1, 3)
    box(cell, METAL3, 0.0, pad_y - 0.10, PITCH, pad_y + 0.10)

    # bit-lines: Metal2 jogs from the drains out to the bit-line tracks
    jog_y = (strip.strap[1][0] + strip.strap[1][1]) / 2
    for i, track in ((1, BL_X), (2, BLB_X)):
        via(cell, 1, strip.dx[i], jog_y)
        wire(cell, 2, [(strip.dx[i], jog_y), (track, jog_y)])

    box(cell, NWELL, -0.24, rail_y, PITCH + 0.24, top + 0.31)
    return max(top + 0.31, pad_y + 0.15), pad_y
