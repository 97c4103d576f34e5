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
                    METAL1_TEXT, METAL2_TEXT, METAL3_TEXT, METAL4_TEXT, TOPMETAL1_TEXT)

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


# Via pads: the cut is 0.19 um and every pad keeps the 0.05 um end enclosure along
# the layer's direction. PAD is for a pad with a wire on it, LONE for one that must
# meet the metal's minimum area by itself.
PAD = {1: (0.21, 0.29), 2: (0.20, 0.29), 3: (0.29, 0.20), 4: (0.20, 0.29), 5: (0.38, 0.38)}
LONE = {1: (0.21, 0.43), 2: (0.20, 0.72), 3: (0.72, 0.20), 4: (0.20, 0.72), 5: (0.38, 0.38)}


def pad(cell, level, x, y, shape=None):
    width, height = shape or PAD[level]
    centred(cell, METALS[level - 1], x, y, width, height)


def via(cell, level, x, y, below=None, above=None):
    """Via<level> between Metal<level> and Metal<level+1>, with both pads; a pad
    shape of False leaves that pad out."""
    centred(cell, VIAS[level - 1], x, y, 0.19, 0.19)
    if below is not False:
        pad(cell, level, x, y, below)
    if above is not False:
        pad(cell, level + 1, x, y, above)


def stack(cell, x, y, low, high, shapes=None):
    """Vias from Metal<low> up to Metal<high> at one point; shapes maps a metal
    level to its pad shape."""
    shapes = shapes or {}
    for level in range(low, high):
        inner = LONE.get(level + 1) if level + 1 < high else None
        via(cell, level, x, y, shapes.get(level), shapes.get(level + 1, inner))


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

    def __init__(self, cell, kind, x, y, diffs, gates, align="bottom"):
        self.cell, self.kind = cell, kind
        self.diffs, self.gates = diffs, gates
        self.dx, self.gx = [], []
        narrow = [g[1] < 0.30 for g in gates]
        cx = x + 0.15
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
            count = max(1, int((high - low - 0.14 + 0.18 + 1e-6) / 0.34))
            span = count * 0.16 + (count - 1) * 0.18
            start = (low + high) / 2 - span / 2
            for k in range(count):
                contact(cell, self.dx[i], start + 0.08 + k * 0.34)
            top = start + span + 0.05
            bottom = start - 0.05
            half = 0.08
            if count == 1:
                # a lone contact gets a 0.30 um square to meet the Metal1 minimum area
                half, top, bottom = 0.15, top + 0.02, bottom - 0.02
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
                pad_y = self.y1 + self.PAD_OFFSET + 0.08
                y1 = pad_y + 0.15
            elif side == "bottom":
                pad_y = self.y0 - self.PAD_OFFSET - 0.08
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
                  [("PCH_N", 1.0, 0.13, "top"), ("PCH_N", 0.5, 0.13, "top"),
                   ("PCH_N", 1.0, 0.13, "top")])
    top = strip.y1
    strip.tie(0, rail_y)
    strip.tie(3, rail_y)
    pad_y = strip.bar(0, 2)
    x = strip.gx[1]

    # PCH_N on Metal3 across the slice
    stack(cell, x, pad_y, 1, 3, {2: (0.72, 0.20)})
    box(cell, METAL3, 0.0, pad_y - 0.10, PITCH, pad_y + 0.10)

    # bit-lines: Metal2 jogs from the drains out to the bit-line tracks
    jog_y = (strip.strap[1][0] + strip.strap[1][1]) / 2
    for i, track in ((1, BL_X), (2, BLB_X)):
        via(cell, 1, strip.dx[i], jog_y)
        wire(cell, 2, [(strip.dx[i], jog_y), (track, jog_y)])

    box(cell, NWELL, -0.24, rail_y, PITCH + 0.24, top + 0.31)
    return max(top + 0.31, pad_y + 0.15), pad_y


# ======================================================================
#  Floor plan (y, um)
# ======================================================================

RAILS = [0.22 + ROW * k for k in range(7)]     # VSS on even k, VDDP on odd k
Y5 = RAILS[6]                                  # VSS over the sense amplifier's row
YM = Y5 + 2.30                                 # VSS between write driver and sense amplifier
SA0 = YM + 0.08                                # datum of the sense amplifier's strips
YP = SA0 + 6.94                                # VDDP under the precharge
MATCH_Y0, MATCH_Y1 = SA0 + 1.34, SA0 + 3.62    # SAE dummy plate over the SB column
BL_JOIN = SA0 + 5.58                           # bit-line contact of the isolation devices
PERIPHERY_HEIGHT = round(YP + 1.94, 3)         # top of the precharge's gate landings

# Metal4 tracks that run through several rows
TRACK = {"SO": 0.36, "SX": 0.87, "ENL": 1.38, "SAE": 1.89, "FG": 2.40, "WR": 2.40,
         "ENR": 3.42, "SXB": 3.93, "SO_N": 4.44}


# ======================================================================
#  Kit standard cells
# ======================================================================

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
_kit = {}


def kit_cell(library, name):
    if not _kit:
        for cell in gdstk.read_gds(KIT_GDS).cells:
            _kit[cell.name] = cell
    cell = _kit[name]
    if name not in {c.name for c in library.cells}:
        library.add(cell)
    return cell


# pin centres of the kit cells, unflipped (from the cells' Metal1 pin shapes)
PINS = {
    "sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 1.90)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.26)},
    "sg13g2_and3_2": {"A": (1.4075, 0.7825), "B": (1.3425, 1.675), "C": (1.91, 1.675),
                      "X": (2.88, 1.90)},
    "sg13g2_buf_2": {"A": (1.9475, 1.68), "X": (0.95, 1.685)},
}
WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_and3_2": 3.36,
         "sg13g2_buf_2": 2.40, "sg13g2_fill_2": 0.96}


class Row:
    """One row of kit cells; odd rows are flipped so that rows share rails."""

    def __init__(self, library, cell, index):
        self.library, self.cell, self.index = library, cell, index
        self.flipped = index % 2 == 1
        self.base = RAILS[index]
        self.x = 0.0
        self.placed = {}

    def y(self, y_rel):
        return self.base + (ROW - y_rel if self.flipped else y_rel)

    def place(self, name, kit, mirror=False):
        master = kit_cell(self.library, kit)
        width = WIDTH[kit]
        y = self.base + (ROW if self.flipped else 0.0)
        if mirror:
            origin, rotation, reflect = (self.x + width, y), math.pi, not self.flipped
        else:
            origin, rotation, reflect = (self.x, y), 0.0, self.flipped
        self.cell.add(gdstk.Reference(master, origin, rotation=rotation,
                                      x_reflection=reflect))
        self.placed[name] = (kit, self.x, mirror)
        self.x += width

    def pin(self, name, pin, y_rel=None):
        kit, x0, mirror = self.placed[name]
        px, py = PINS[kit][pin]
        if y_rel is not None:
            py = y_rel
        x = x0 + (WIDTH[kit] - px if mirror else px)
        return snap(x), snap(self.y(py))


def pin_via(cell, point, high=2, shapes=None):
    """Vias from a kit cell's Metal1 pin up to Metal<high>; the pin is the landing."""
    shapes = dict(shapes or {})
    shapes.setdefault(1, False)
    stack(cell, point[0], point[1], 1, high, shapes)


def track(cell, name, y0, y1):
    x = TRACK[name]
    box(cell, METAL4, x - 0.10, min(y0, y1) - 0.10, x + 0.10, max(y0, y1) + 0.10)


def line(cell, layer, y):
    """A shared horizontal line across the whole slice."""
    box(cell, layer, 0.0, y - 0.10, PITCH, y + 0.10)


# ======================================================================
#  Coupling capacitor
# ======================================================================

CAP_SIDE = "1.4u"
CAP_SCRIPT = """
import os
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("periph_cmim")
lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
pcell = lib.layout().pcell_declaration("cmim")
variant = layout.add_pcell_variant(lib, pcell.id(), {"w": "%s", "l": "%s"})
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
layout.write(os.environ["PERIPH_CAP_GDS"])
"""


def cap_cell(library):
    """The kit's cap_cmim PCell, generated by KLayout into build/ and read back."""
    os.makedirs(BUILD, exist_ok=True)
    gds = os.path.join(BUILD, "periph_cmim.gds")
    script = os.path.join(BUILD, "periph_cmim.py")
    with open(script, "w") as handle:
        handle.write(CAP_SCRIPT % (CAP_SIDE, CAP_SIDE))
    env = dict(os.environ, PERIPH_CAP_GDS=gds,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2",
                                         "libs.tech", "klayout"))
    subprocess.run(["klayout", "-zz", "-r", script], env=env, check=True,
                   stdout=subprocess.DEVNULL)
    cell = gdstk.read_gds(gds).cells[0]
    library.add(cell)
    return cell


# ======================================================================
#  Write driver
# ======================================================================

def draw_wdrv(library, cell):
    """Window and footer logic in rows 0 to 4, pull-downs and footer above row 5,
    and the coupling capacitor over row 4."""
    rows = [Row(library, cell, k) for k in range(5)]
    r0, r1, r2, r3, r4 = rows
    r0.place("XID", "sg13g2_inv_1")
    r0.place("XAR", "sg13g2_and3_2")
    r1.place("XIW", "sg13g2_inv_1")
    r1.place("XAL", "sg13g2_and3_2")
    r2.place("XNW", "sg13g2_nand2_1")
    r2.place("XIO", "sg13g2_inv_1")
    r2.place("XIK", "sg13g2_inv_1")
    r3.place("XL1", "sg13g2_nand2_1")
    r3.place("XL2", "sg13g2_nand2_1")
    r3.place("FILL", "sg13g2_fill_2")
    r4.place("XBF", "sg13g2_buf_2")
    r4.place("XBP", "sg13g2_buf_2")
    lines = {}

    # ---- DIN from the bottom edge to both its gates ----
    a = r0.pin("XID", "A")
    c = r0.pin("XAR", "C", 1.685)
    box(cell, METAL2, a[0] - 0.10, 0.0, a[0] + 0.10, a[1])
    pin_via(cell, a, 3)
    wire(cell, 3, [a, (c[0], a[1])])
    pin_via(cell, (c[0], a[1]), 3)

    # ---- WR line, and up to the second and-gate on Metal4 ----
    a0 = r0.pin("XAR", "A")
    a1 = r1.pin("XAL", "A")
    lines["WR"] = a0[1]
    line(cell, METAL3, a0[1])
    pin_via(cell, a0, 3)
    stack(cell, TRACK["WR"], a0[1], 3, 4)
    track(cell, "WR", a0[1], a1[1])
    stack(cell, TRACK["WR"], a1[1], 3, 4)
    wire(cell, 3, [(TRACK["WR"], a1[1]), a1])
    pin_via(cell, a1, 3)

    # ---- DINB ----
    y = r0.pin("XID", "Y", 2.78)
    c = r1.pin("XAL", "C")
    c = (c[0], snap(c[1] - 0.105))
    pin_via(cell, y)
    wire(cell, 2, [y, (y[0], 5.5)])
    via(cell, 2, y[0], 5.5)
    wire(cell, 3, [(y[0], 5.5), (c[0], 5.5)])
    via(cell, 2, c[0], 5.5)
    wire(cell, 2, [(c[0], 5.5), c])
    pin_via(cell, c)

    # ---- WIN: nand output down to both and-gates ----
    b0 = r0.pin("XAR", "B", 1.83)
    b1 = r1.pin("XAL", "B")
    b1 = (b1[0], snap(b1[1] - 0.105))
    win = r2.pin("XNW", "Y", 2.72)
    pin_via(cell, b0)
    pin_via(cell, b1, 3)
    wire(cell, 2, [b0, b1])
    wire(cell, 3, [b1, (1.95, b1[1])])
    via(cell, 2, 1.95, b1[1])
    wire(cell, 2, [(1.95, b1[1]), (1.95, win[1])])
    via(cell, 2, 1.95, win[1])
    wire(cell, 3, [(1.95, win[1]), win])
    pin_via(cell, win, 3)

    # ---- WLEN line and WLENB ----
    a = r1.pin("XIW", "A")
    lines["WLEN"] = RAILS[1]
    line(cell, METAL3, RAILS[1])
    pin_via(cell, a)
    wire(cell, 2, [a, (a[0], RAILS[1])])
    via(cell, 2, a[0], RAILS[1])
    y = r1.pin("XIW", "Y", 0.90)
    a = r2.pin("XNW", "A")
    pin_via(cell, y)
    pin_via(cell, a)
    wire(cell, 2, [y, (y[0], a[1] - 0.30), (a[0], a[1] - 0.30), a])

    # ---- WLOFF line ----
    b = r2.pin("XNW", "B")
    a = r2.pin("XIO", "A")
    lines["WLOFF"] = b[1]
    line(cell, METAL3, b[1])
    pin_via(cell, b, 3)
    pin_via(cell, a, 3)

    # ---- KICK line and KICKB ----
    a = r2.pin("XIK", "A")
    lines["KICK"] = RAILS[3]
    line(cell, METAL3, RAILS[3])
    pin_via(cell, a)
    wire(cell, 2, [a, (a[0], RAILS[3])])
    via(cell, 2, a[0], RAILS[3])
    y = r2.pin("XIK", "Y", 2.92)
    a = r3.pin("XL1", "A")
    top = RAILS[4] - 0.59
    pin_via(cell, y)
    wire(cell, 2, [y, (y[0], top)])
    via(cell, 2, y[0], top)
    wire(cell, 3, [(y[0], top), (a[0], top)])
    via(cell, 2, a[0], top)
    wire(cell, 2, [(a[0], top), a])
    pin_via(cell, a)

    # ---- WLOFFB ----
    y = r2.pin("XIO", "Y", 2.92)
    a = r3.pin("XL2", "A")
    jog = 12.20
    pin_via(cell, y)
    wire(cell, 2, [y, (y[0], jog), (a[0], jog), a])
    pin_via(cell, a)

    # ---- FOFF ----
    y = r3.pin("XL1", "Y", 2.84)
    b = r3.pin("XL2", "B")
    pin_via(cell, y, 3)
    wire(cell, 3, [y, (b[0], y[1])])
    via(cell, 2, b[0], y[1])
    wire(cell, 2, [(b[0], y[1]), b])
    pin_via(cell, b)

    # ---- FON to the latch and the footer buffer ----
    y = r3.pin("XL2", "Y", 2.04)
    b = r3.pin("XL1", "B")
    a = r4.pin("XBF", "A")
    level = 14.20
    pin_via(cell, y)
    wire(cell, 2, [y, (y[0], level)])
    via(cell, 2, y[0], level)
    wire(cell, 3, [(y[0], level), (b[0], level)])
    via(cell, 2, b[0], level)
    wire(cell, 2, [(b[0], level), b])
    pin_via(cell, b)
    via(cell, 2, a[0], level)
    wire(cell, 2, [(a[0], level), a])
    pin_via(cell, a)

    # ---- FG to the plate buffer and up to the footer ----
    x = r4.pin("XBF", "X")
    a = r4.pin("XBP", "A")
    level = 17.70
    pin_via(cell, x)
    wire(cell, 2, [x, (x[0], level)])
    via(cell, 2, x[0], level)
    wire(cell, 3, [(x[0], level), (a[0], level)])
    via(cell, 2, a[0], level)
    wire(cell, 2, [(a[0], level), a])
    pin_via(cell, a)
    stack(cell, TRACK["FG"], level, 3, 4)
    track(cell, "FG", level, Y5)

    # ---- ENR and ENL up to the pull-downs ----
    x = r0.pin("XAR", "X", 2.18)
    pin_via(cell, x, 3)
    wire(cell, 3, [x, (TRACK["ENR"], x[1])])
    stack(cell, TRACK["ENR"], x[1], 3, 4)
    track(cell, "ENR", x[1], Y5 + 0.51)
    x = r1.pin("XAL", "X", 1.48)
    pin_via(cell, x, 2, {2: LONE[2]})
    wire(cell, 2, [x, (x[0], 6.55)])
    via(cell, 2, x[0], 6.55)
    wire(cell, 3, [(x[0], 6.55), (TRACK["ENL"], 6.55)])
    stack(cell, TRACK["ENL"], 6.55, 3, 4)
    track(cell, "ENL", 6.55, Y5 + 0.51)

    # ---- PL to the capacitor's plate ----
    x = r4.pin("XBP", "X")
    plate_x = 2.90
    pin_via(cell, x, 3)
    wire(cell, 3, [x, (plate_x, x[1])])
    stack(cell, plate_x, x[1], 3, 5)

    # ---- pull-downs and footer ----
    rail(cell, Y5, "VSS")
    rail(cell, YM, "VSS")
    bottom = Y5 + 0.82              # its top stays 0.48 um under the VSS rail's implant
    strip = Strip(cell, "n", 0.21, bottom,
                  ["VSS", "NBL", "BL", "NBL", "VSS", "NBL", "BLB", "NBL", "VSS"],
                  [("FG", 1.0, 0.13, "bottom"), ("ENL", 1.0, 0.13, "bottom"),
                   ("ENL", 1.0, 0.13, "bottom"), ("FG", 1.0, 0.13, "bottom"),
                   ("FG", 1.0, 0.13, "bottom"), ("ENR", 1.0, 0.13, "bottom"),
                   ("ENR", 1.0, 0.13, "bottom"), ("FG", 1.0, 0.13, "bottom")])
    for i in (0, 4, 8):
        strip.tie(i, YM)
    gate_y = strip.bar(1, 2)
    strip.bar(3, 4)
    strip.bar(5, 6)

    # enables arrive on Metal4 from below
    for name in ("ENL", "ENR"):
        stack(cell, TRACK[name], gate_y, 1, 4, {1: (0.29, 0.21)})

    # footer gates joined on Metal3 over the VSS rail
    for x in (strip.gx[0], TRACK["FG"], strip.gx[7]):
        via(cell, 1, x, gate_y, (0.29, 0.21))
        if x != TRACK["FG"]:
            box(cell, METAL1, x - 0.18, Y5 + 0.405, x + 0.18, Y5 + 0.655)
        wire(cell, 2, [(x, gate_y), (x, Y5)])
        via(cell, 2, x, Y5)
    wire(cell, 3, [(strip.gx[0], Y5), (strip.gx[7], Y5)])
    stack(cell, TRACK["FG"], Y5, 3, 4)

    # NBL: drains joined on Metal3, then up to the capacitor's top plate
    nbl_y = bottom + 0.40
    for i in (1, 3, 5, 7):
        stack(cell, strip.dx[i], nbl_y, 1, 3)
    wire(cell, 3, [(strip.dx[1], nbl_y), (strip.dx[7], nbl_y)])
    stack(cell, 2.40, nbl_y, 3, 5, {5: (0.62, 0.62)})
    centred(cell, TOPVIA1, 2.40, nbl_y, 0.42, 0.42)

    # bit-lines reach their drains on Metal2
    bl_y = bottom + 0.75
    for i, x in ((2, BL_X), (6, BLB_X)):
        via(cell, 1, x, bl_y)
        box(cell, METAL2, x - 0.10, bl_y - 0.145, x + 0.10, BL_JOIN)

    # capacitor over row 4. The PCell draws a 1.26 um TopMetal1 plate at this size,
    # under the 1.64 um minimum (TM1.a), so the plate is widened here and run up to
    # the NBL landing.
    cap = cap_cell(library)
    cap_x, cap_y = 1.70, 16.40
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))
    box(cell, TOPMETAL1, 1.58, cap_y - 0.12, 3.22, nbl_y + 0.63)
    return lines


# ======================================================================
#  Sense amplifier
# ======================================================================

def draw_senseamp(library, cell):
    """Output gates in row 5; tail, detectors and the n-channel pair above the write
    driver; the p-channel pair, isolation and detector pull-ups under the precharge."""
    row = Row(library, cell, 5)
    row.place("XGO", "sg13g2_nand2_1")
    row.place("FILL", "sg13g2_fill_2")
    row.place("XGON", "sg13g2_nand2_1", mirror=True)
    rail(cell, YM, "VSS")
    rail(cell, YP, "VDDP")
    lines = {"SAE": YM}
    line(cell, METAL3, YM)

    # ---- output gates: SAE, SX and SXB in, SO and SO_N down to the bottom edge ----
    pins = {}
    for name, out, side in (("XGO", "SO", "SX"), ("XGON", "SO_N", "SXB")):
        a = row.pin(name, "A")
        b = row.pin(name, "B")
        y = row.pin(name, "Y", 2.70)
        pin_via(cell, a)
        wire(cell, 2, [a, (a[0], Y5 - 0.50)])
        via(cell, 2, a[0], Y5 - 0.50)
        pin_via(cell, b, 3)
        reach = -0.15 if out == "SO" else 0.15
        wire(cell, 3, [(b[0] + reach, b[1]), (TRACK[side], b[1])])
        stack(cell, TRACK[side], b[1], 3, 4)
        pin_via(cell, y, 3)
        wire(cell, 3, [y, (TRACK[out], y[1])])
        stack(cell, TRACK[out], y[1], 3, 4)
        track(cell, out, y[1], 0.50)
        stack(cell, TRACK[out], 0.50, 3, 4)
        stub = 1.44 if out == "SO" else 3.90
        wire(cell, 3, [(TRACK[out], 0.50), (stub, 0.50)])
        via(cell, 2, stub, 0.50)
        box(cell, METAL2, stub - 0.13, 0.0, stub + 0.13, 0.50)
        pins[out] = (METAL2, stub - 0.13, 0.0, stub + 0.13, 0.40)
    left, right = row.pin("XGO", "A"), row.pin("XGON", "A")
    wire(cell, 3, [(left[0], Y5 - 0.50), (right[0], Y5 - 0.50)])
    stack(cell, TRACK["SAE"], Y5 - 0.50, 3, 4)
    track(cell, "SAE", Y5 - 0.50, YM)
    stack(cell, TRACK["SAE"], YM, 3, 4)

    # ---- detector pull-downs either side of the tail ----
    det_l = Strip(cell, "n", 0.72, SA0 + 0.40, ["SX", "VSS"], [("S", 0.8, 0.13, "top")])
    tail = Strip(cell, "n", 1.74, SA0 + 0.40, ["VSS", "T", "VSS"],
                 [("SAE", 1.0, 0.13, None), ("SAE", 1.0, 0.13, None)])
    det_r = Strip(cell, "n", 3.27, SA0 + 0.40, ["VSS", "SXB"], [("SB", 0.8, 0.13, "top")])
    for strip, i in ((det_l, 1), (tail, 0), (tail, 2), (det_r, 0)):
        strip.tie(i, YM)
    pull_y = det_l.pad_y[0]
    # Tail gates joined in poly, with one contact under the SAE track. A Metal1 bar here
    # coupled SAE into the S bar just above it, which offset the amplifier.
    sae_y = pull_y + 0.20
    centred(cell, GATPOLY, TRACK["SAE"], sae_y, 0.30, 0.30)
    box(cell, GATPOLY, TRACK["SAE"], sae_y - 0.15, tail.gx[1] + 0.065, sae_y + 0.15)
    for x in tail.gx:
        box(cell, GATPOLY, x - 0.065, tail.y1, x + 0.065, sae_y)
    contact(cell, TRACK["SAE"], sae_y)
    via(cell, 1, TRACK["SAE"], sae_y, (0.43, 0.21))
    wire(cell, 2, [(TRACK["SAE"], sae_y), (TRACK["SAE"], YM)])
    via(cell, 2, TRACK["SAE"], YM)
    for strip, i in ((det_l, 0), (det_r, 1)):
        stack(cell, strip.dx[i], SA0 + 0.55, 1, 4)

    # ---- n-channel pair: S at the ends and on the inner gates, SB in the middle ----
    pair_n = Strip(cell, "n", 0.51, SA0 + 2.50,
                   ["S", "S", "T", "SB", "T", "S", "S"],
                   [("S", 0.5, 0.20, "bottom"), ("SB", 0.5, 0.20, "top"),
                    ("S", 0.5, 0.20, "bottom"), ("S", 0.5, 0.20, "bottom"),
                    ("SB", 0.5, 0.20, "top"), ("S", 0.5, 0.20, "bottom")])
    s_y = pair_n.bar(0, 5, 0.24, 0.24)
    for i in (0, 1, 5, 6):
        pair_n.tie(i, s_y)
    sb_y = pair_n.bar(1, 4)
    pair_n.tie(3, sb_y)

    # detector gate DNL straight up to the S bar; DNR reaches SB on Metal2 at x = 4.0
    box(cell, METAL1, det_l.gx[0] - 0.08, pull_y, det_l.gx[0] + 0.08, s_y)
    box(cell, METAL1, det_r.gx[0] - 0.13, pull_y - 0.105, 4.13, pull_y + 0.105)
    sb_x = 4.00

    # tail node: pair sources joined on Metal3 and down to the tail drain
    t_y = SA0 + 2.75
    for i in (2, 4):
        stack(cell, pair_n.dx[i], t_y, 1, 3)
    wire(cell, 3, [(pair_n.dx[2], t_y), (pair_n.dx[4], t_y)])
    stack(cell, tail.dx[1], SA0 + 0.90, 1, 3)
    wire(cell, 3, [(tail.dx[1], SA0 + 0.90), (tail.dx[1], t_y)])

    # ---- p-channel pair: SB at the ends and on the inner gates, S in the middle ----
    centre = SA0 + 3.945
    pair_p = Strip(cell, "p", 0.54, centre,
                   ["SB", "SB", "VDDP", "S", "VDDP", "SB", "SB"],
                   [("SB", 0.25, 0.13, "bottom"), ("S", 0.25, 0.13, "top"),
                    ("SB", 0.25, 0.13, "bottom"), ("SB", 0.25, 0.13, "bottom"),
                    ("S", 0.25, 0.13, "top"), ("SB", 0.25, 0.13, "bottom")],
                   align="centre")
    psb_y = pair_p.bar(0, 5, 0.235, 0.235)
    for i in (0, 1, 5, 6):
        pair_p.tie(i, psb_y)
    ps_y = pair_p.bar(1, 4)
    pair_p.tie(3, ps_y)
    box(cell, METAL1, 1.40, sb_y, 3.40, psb_y)
    lines["VDDP"] = centre
    line(cell, METAL3, centre)
    for i in (2, 4):
        stack(cell, pair_p.dx[i], centre, 1, 3, {1: False})

    # ---- isolation, detector pull-ups ----
    bottom = SA0 + 5.08
    iso_l = Strip(cell, "p", 0.21, bottom, ["S", "S", "BL"],
                  [("S", 1.0, 0.13, "bottom"), ("SAE", 1.0, 0.13, "top")])
    load = Strip(cell, "p", 1.74, bottom, ["SX", "SAE", "SXB"],
                 [("S", 0.3, 0.13, "bottom"), ("SB", 0.3, 0.13, "bottom")])
    iso_r = Strip(cell, "p", 3.27, bottom, ["BLB", "SB", "SB"],
                  [("SAE", 1.0, 0.13, "top"), ("SB", 1.0, 0.13, "bottom")])
    low_y = iso_l.pad_y[0]
    box(cell, METAL1, 0.28, low_y - 0.105, load.gx[0] + 0.13, low_y + 0.105)
    box(cell, METAL1, load.gx[1] - 0.13, low_y - 0.105, 4.52, low_y + 0.105)
    for strip, i in ((iso_l, 0), (iso_l, 1), (iso_r, 1), (iso_r, 2)):
        strip.tie(i, low_y)
    box(cell, METAL1, 1.415, ps_y, load.gx[0] + 0.13, low_y)

    # S column on Metal2 at x = 0.80: n-pair's S bar up to the isolation S bar
    for y in (s_y, low_y):
        via(cell, 1, 0.80, y, (0.29, 0.21))
    wire(cell, 2, [(0.80, s_y), (0.80, low_y)])

    # SB column on Metal2: detector gate DNR, the pair's SB, the right-hand SB group
    for y in (pull_y, psb_y, low_y):
        via(cell, 1, sb_x, y, (0.29, 0.21))
    wire(cell, 2, [(sb_x, pull_y), (sb_x, low_y)])

    # SAE dummy plate over the SB column. S carries about 0.08 fF more wire load than
    # SB, which slows its fall; the plate gives SB about 0.04 fF more coupling to SAE
    # than S, which cancels it. Its length was set on the extracted column with no
    # mismatch.
    box(cell, METAL3, sb_x - 0.15, MATCH_Y0, 4.55, MATCH_Y1)
    for y in (MATCH_Y0 + 0.20, MATCH_Y1 - 0.20):
        via(cell, 2, 4.45, y, False, False)

    # detector outputs on Metal4 down to the output gates
    det_y = bottom + 0.15
    for i, name in ((0, "SX"), (2, "SXB")):
        stack(cell, load.dx[i], det_y, 1, 4, {1: False})
        x = TRACK[name]
        box(cell, METAL4, min(x, load.dx[i]) - 0.10, det_y - 0.10,
            max(x, load.dx[i]) + 0.10, det_y + 0.10)
        track(cell, name, det_y, row.pin("XGO", "B")[1])

    # VDDP rail down to the VDDP line of the pair on Metal2
    via(cell, 1, load.dx[1], YP, False)
    wire(cell, 2, [(load.dx[1], YP), (load.dx[1], centre)])
    via(cell, 2, load.dx[1], centre)

    # isolation gates and the detector source on one bar, down to the SAE line on Metal2
    top_y = iso_l.pad_y[1]
    box(cell, METAL1, 0.25, top_y - 0.105, 4.55, top_y + 0.105)
    load.tie(1, top_y)
    for x in (0.35, 4.45):
        via(cell, 1, x, top_y, (0.29, 0.21))
        wire(cell, 2, [(x, top_y), (x, YM)])
        via(cell, 2, x, YM)

    # bit-lines
    for strip, i, x in ((iso_l, 2, BL_X), (iso_r, 0, BLB_X)):
        via(cell, 1, x, BL_JOIN)
        box(cell, METAL2, x - 0.10, BL_JOIN - 0.145, x + 0.10, YP + 0.10)

    box(cell, NWELL, -0.24, SA0 + 3.31, PITCH + 0.24, YP)
    return lines, pins


# ======================================================================
#  Periphery
# ======================================================================

def blocks(library):
    """The three block cells, each complete with its own ties and rails."""
    precharge = library.new_cell("periph_precharge")
    top, pch_y = draw_precharge(precharge, YP)
    for x in (BL_X, BLB_X):
        box(precharge, METAL2, x - 0.10, YP - 0.10, x + 0.10, top)
    wdrv = library.new_cell("periph_wdrv")
    lines = draw_wdrv(library, wdrv)
    senseamp = library.new_cell("periph_senseamp")
    sa_lines, pins = draw_senseamp(library, senseamp)
    lines.update(sa_lines)
    lines["PCH_N"] = pch_y
    return {"precharge": precharge, "wdrv": wdrv, "senseamp": senseamp}, lines, pins, top


def draw_periphery(library):
    """Adds the periphery cell and its subcells to library; returns the cell (origin
    at the slice's bottom-left corner) and its pins."""
    cells, lines, pins, top = blocks(library)
    if snap(top) != snap(PERIPHERY_HEIGHT):
        raise RuntimeError(f"periphery top {top:.3f} um differs from PERIPHERY_HEIGHT")
    top = PERIPHERY_HEIGHT
    periphery = library.new_cell("periph_slice")
    for cell in cells.values():
        periphery.add(gdstk.Reference(cell))

    for name, x in (("BL", BL_X), ("BLB", BLB_X)):
        pins[name] = (METAL2, x - 0.10, top - 0.40, x + 0.10, top)
    pins["DIN"] = (METAL2, 0.3675, 0.0, 0.5675, 0.40)
    for name in ("PCH_N", "WLEN", "WLOFF", "WR", "KICK", "SAE", "VDDP"):
        y = lines[name]
        pins[name] = (METAL3, 0.0, y - 0.10, PITCH, y + 0.10)
    pins["VSS"] = (METAL1, 0.0, RAILS[0] - 0.22, PITCH, RAILS[0] + 0.22)
    return periphery, pins
