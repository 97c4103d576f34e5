#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  column.py    Column slice layout: bitcell array and periphery
# ----------------------------------------------------------------------
import pathlib
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import layers as L

# ----------------------------------------------------------------------
#  Bitcell geometry (um)
# ----------------------------------------------------------------------
PITCH  = 4.80            # slice width, also the bitcell width
HEIGHT = 1.11            # bitcell height

X_NL   = 0.80            # left NMOS column (PD_L, PG_L)
X_PL   = 1.76            # PU_L column
X_QPAD = 2.16            # contact on the gate of the right inverter
X_WL   = X_NL - 0.42     # word-line and VSS via stacks
X_VSS  = PITCH / 2       # VSS strap on Metal4

Y_MID_N = 0.51           # storage-node contact on the NMOS column
Y_MID_P = 0.62           # storage-node contact on the PMOS column
Y_PD    = (0.19, 0.32)   # PD_L gate, L 0.13
Y_PU    = (0.22, 0.40)   # PU_L gate, L 0.18
Y_PG    = (0.73, 0.89)   # PG_L gate, L 0.16
Y_WLV2  = HEIGHT / 2     # word line on Metal3

W_PD, W_PG, W_PU = 0.36, 0.20, 0.15

CONT   = 0.16
VIA    = 0.19


def snap(value):
    return round(value * 200) / 200


class Drawing:
    """Rectangles into one cell, optionally repeated turned by 180 degrees."""

    def __init__(self, cell, width=0.0, height=0.0):
        self.cell = cell
        self.width = width
        self.height = height

    def rect(self, layer, x0, y0, x1, y1, turned=False):
        points = [(snap(min(x0, x1)), snap(min(y0, y1))),
                  (snap(max(x0, x1)), snap(max(y0, y1)))]
        self.cell.add(gdstk.rectangle(*points, layer=layer[0], datatype=layer[1]))
        if turned:
            self.rect(layer, self.width - x1, self.height - y1,
                      self.width - x0, self.height - y0)

    def square(self, layer, x, y, size, turned=False):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, turned)

    def contact(self, x, y, turned=False):
        self.square(L.CONT, x, y, CONT, turned)

    def via1(self, x, y, turned=False):
        self.square(L.VIA1, x, y, VIA, turned)

    def via2(self, x, y, turned=False):
        self.square(L.VIA2, x, y, VIA, turned)

    def via3(self, x, y, turned=False):
        self.square(L.VIA3, x, y, VIA, turned)


def pin(cell, layer_pin, layer_text, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_pin[0], datatype=layer_pin[1]))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=layer_text[0], texttype=layer_text[1]))


METAL_PINS = {
    L.METAL1: (L.METAL1_PIN, L.METAL1_TEXT),
    L.METAL2: (L.METAL2_PIN, L.METAL2_TEXT),
    L.METAL3: (L.METAL3_PIN, L.METAL3_TEXT),
}


# ----------------------------------------------------------------------
#  Bitcell
# ----------------------------------------------------------------------
def draw_bitcell(library):
    """6T cell, 180-degree symmetric: the left half is drawn and turned
    to give the right half. Contacts on the top and bottom edges are
    shared with the mirrored neighbour."""
    cell = library.new_cell("bitcell")
    d = Drawing(cell, PITCH, HEIGHT)
    h = HEIGHT

    # left NMOS column: VSS, PD_L, Q, PG_L, BL
    y_neck = (Y_PG[0] - 0.07, Y_PG[1] + 0.07)
    d.rect(L.ACTIV, X_NL - W_PD / 2, -0.15, X_NL + W_PD / 2, y_neck[0], turned=True)
    d.rect(L.ACTIV, X_NL - W_PG / 2, y_neck[0], X_NL + W_PG / 2, y_neck[1], turned=True)
    d.rect(L.ACTIV, X_NL - 0.15, y_neck[1], X_NL + 0.15, h + 0.15, turned=True)
    for y in (0.0, Y_MID_N, h):
        d.contact(X_NL, y, turned=True)

    # PU_L column: VDD, PU_L, Q
    d.rect(L.ACTIV, X_PL - 0.15, -0.15, X_PL + 0.15, 0.15, turned=True)
    d.rect(L.ACTIV, X_PL - W_PU / 2, 0.15, X_PL + W_PU / 2, Y_MID_P - 0.15, turned=True)
    d.rect(L.ACTIV, X_PL - 0.15, Y_MID_P - 0.15, X_PL + 0.15, Y_MID_P + 0.15, turned=True)
    for y in (0.0, Y_MID_P):
        d.contact(X_PL, y, turned=True)

    # left inverter gate: PD_L, PU_L, pad at the far side of the cell
    x_qbpad = PITCH - X_QPAD
    d.rect(L.GATPOLY, X_NL - W_PD / 2 - 0.18, Y_PD[0], X_PL - 0.26, Y_PD[1], turned=True)
    d.rect(L.GATPOLY, X_PL - 0.41, Y_PU[0], x_qbpad + 0.15, Y_PU[1], turned=True)
    y_qbpad = (Y_PU[0] + Y_PU[1]) / 2
    d.rect(L.GATPOLY, x_qbpad - 0.15, y_qbpad - 0.15, x_qbpad + 0.15, y_qbpad + 0.15, turned=True)
    d.contact(x_qbpad, y_qbpad, turned=True)

    # pass gate, with its word-line pad outside the column
    y_pg = (Y_PG[0] + Y_PG[1]) / 2
    d.rect(L.GATPOLY, X_WL - 0.15, y_pg - 0.15, X_WL + 0.15, y_pg + 0.15, turned=True)
    d.rect(L.GATPOLY, X_WL, Y_PG[0], X_NL + W_PG / 2 + 0.18, Y_PG[1], turned=True)
    d.contact(X_WL, y_pg, turned=True)

    # storage node Q on Metal1, up to the right inverter's gate pad
    y_qpad = h - y_qbpad
    d.rect(L.METAL1, X_NL - 0.13, Y_MID_N - 0.08, X_PL, Y_MID_N + 0.08, turned=True)
    d.rect(L.METAL1, X_NL + 0.30, Y_MID_P - 0.08, X_QPAD + 0.08, Y_MID_P + 0.08, turned=True)
    d.rect(L.METAL1, X_QPAD - 0.08, Y_MID_P - 0.08, X_QPAD + 0.08, y_qpad + 0.13, turned=True)

    # VSS: contact to a via stack onto the edge line on Metal3
    d.rect(L.METAL1, X_WL - 0.145, -0.105, X_NL + 0.13, 0.105, turned=True)
    d.via1(X_WL, 0.0, turned=True)
    d.rect(L.METAL2, X_WL - 0.195, -0.19, X_WL + 0.195, 0.19, turned=True)
    d.via2(X_WL, 0.0, turned=True)

    # VDD: via on the contact, vertical line on Metal2
    d.rect(L.METAL1, X_PL - 0.15, -0.155, X_PL + 0.15, 0.155, turned=True)
    d.via1(X_PL, 0.0, turned=True)
    d.rect(L.METAL2, X_PL - 0.10, 0.0, X_PL + 0.10, h, turned=True)

    # bit line: contact, via beside it, vertical line on Metal2
    d.rect(L.METAL1, X_NL - 0.13, h - 0.13, X_NL + 0.245, h + 0.13, turned=True)
    d.via1(X_NL + 0.10, h, turned=True)
    d.rect(L.METAL2, X_NL, 0.0, X_NL + 0.20, h, turned=True)

    # word line: poly contact, via stack, stub down to the Metal3 line
    d.rect(L.METAL1, X_WL - 0.28, y_pg - 0.145, X_WL + 0.105, y_pg + 0.145, turned=True)
    d.via1(X_WL, y_pg, turned=True)
    d.rect(L.METAL2, X_WL - 0.135, Y_WLV2 - 0.145, X_WL + 0.135, y_pg + 0.145, turned=True)
    d.via2(X_WL, Y_WLV2, turned=True)

    # Metal3: word line across the cell, VSS lines on both edges
    d.rect(L.METAL3, 0.0, Y_WLV2 - 0.10, PITCH, Y_WLV2 + 0.10)
    d.rect(L.METAL3, 0.0, -0.10, PITCH, 0.10)
    d.rect(L.METAL3, 0.0, h - 0.10, PITCH, h + 0.10)

    # Metal4: VSS strap joining the edge lines
    d.rect(L.METAL4, X_VSS - 0.10, 0.0, X_VSS + 0.10, h)
    d.via3(X_VSS, 0.0)
    d.via3(X_VSS, h)

    # NWell and pSD over both pull-ups
    x_well = (X_PL - 0.46, PITCH - X_PL + 0.46)
    d.rect(L.NWELL, x_well[0], 0.0, x_well[1], h)
    d.rect(L.PSD, x_well[0], 0.0, x_well[1], h)
    return cell


# ----------------------------------------------------------------------
#  Array: tie rows and 16 cells
# ----------------------------------------------------------------------
TIE_HEIGHT = 1.50
ROWS = 16


def draw_tie(library):
    """Well and substrate ties below row 0 (turned over for the top row),
    with the VDD and VSS lines across the slice on Metal3."""
    cell = library.new_cell("array_tie")
    d = Drawing(cell)
    x_well = (X_PL - 0.46, PITCH - X_PL + 0.46)
    x_vdd = (X_PL, PITCH - X_PL)

    # NWell tie on VDD
    d.rect(L.NWELL, x_well[0], -0.90, x_well[1], 0.0)
    d.rect(L.PSD, x_well[0], -0.33, x_well[1], 0.0)
    d.rect(L.ACTIV, x_well[0] + 0.30, -0.66, x_well[1] - 0.30, -0.36)
    d.rect(L.METAL1, x_well[0] + 0.25, -0.62, x_well[1] - 0.25, -0.40)
    x = x_well[0] + 0.45
    while x < x_well[1] - 0.37:
        d.contact(x, -0.51)
        x += 0.36
    for x in x_vdd:
        d.rect(L.METAL2, x - 0.10, -0.66, x + 0.10, 0.0)
        d.via1(x, -0.51)
        d.via2(x, -0.51)
    d.rect(L.METAL3, 0.0, -0.61, PITCH, -0.41)

    # bit-line ends, past the edge vias
    d.rect(L.METAL2, X_NL, -0.15, X_NL + 0.20, 0.0)
    d.rect(L.METAL2, PITCH - X_NL - 0.20, -0.15, PITCH - X_NL, 0.0)

    # substrate tie on VSS
    d.rect(L.PSD, 0.16, -1.47, PITCH - 0.16, -1.11)
    d.rect(L.ACTIV, 0.19, -1.44, PITCH - 0.19, -1.14)
    d.rect(L.METAL1, 0.19, -1.40, PITCH - 0.19, -1.18)
    x = 0.34
    while x < PITCH - 0.33:
        d.contact(x, -1.29)
        x += 0.36
    d.rect(L.METAL2, X_WL - 0.18, -1.48, X_WL + 0.18, 0.0)
    d.rect(L.METAL2, PITCH - X_WL - 0.18, -1.50, PITCH - X_WL + 0.18, -1.08)
    for x in (X_WL, PITCH - X_WL):
        d.via1(x, -1.29)
        d.via2(x, -1.29)
    d.rect(L.METAL3, 0.0, -1.39, PITCH, -1.19)
    d.rect(L.METAL4, X_VSS - 0.10, -1.44, X_VSS + 0.10, 0.0)
    d.via3(X_VSS, -1.29)
    return cell


def draw_array(library):
    """16 cells mirrored in pairs between two tie rows. Row r is on WLr;
    row 0 is at the bottom, next to the periphery. Returns the cell
    (origin at the bottom-left corner of row 0) and the y of each
    horizontal line."""
    bitcell = draw_bitcell(library)
    tie = draw_tie(library)
    cell = library.new_cell("array_core")
    cell.add(gdstk.Reference(tie, (0, 0)))
    for row in range(ROWS):
        if row % 2:
            cell.add(gdstk.Reference(bitcell, (0, (row + 1) * HEIGHT), x_reflection=True))
        else:
            cell.add(gdstk.Reference(bitcell, (0, row * HEIGHT)))
    top = ROWS * HEIGHT
    cell.add(gdstk.Reference(tie, (0, top), x_reflection=True))

    lines = {f"WL{row}": snap(row * HEIGHT + (HEIGHT - Y_WLV2 if row % 2 else Y_WLV2))
             for row in range(ROWS)}
    lines["VDD"] = -0.51
    lines["VSS"] = -1.29
    lines["VDD_TOP"] = snap(top + 0.51)
    lines["VSS_TOP"] = snap(top + 1.29)
    lines["BOTTOM"] = -TIE_HEIGHT
    lines["TOP"] = snap(top + TIE_HEIGHT)
    lines["BL"] = (X_NL, X_NL + 0.20)
    lines["BLB"] = (PITCH - X_NL - 0.20, PITCH - X_NL)
    return cell, lines


# ----------------------------------------------------------------------
#  Column slice: periphery below, array above
# ----------------------------------------------------------------------
PORTS = [f"WL{row}" for row in range(ROWS - 1, -1, -1)] + [
    "PCH_N", "DIN", "WLEN", "WLOFF", "WR", "KICK", "SAE", "SO", "SO_N",
    "VDDP", "VDD", "VSS"]

# spacing kept between the periphery's top and the array's bottom tie row
SPACE = {L.ACTIV: 0.21, L.PSD: 0.31, L.GATPOLY: 0.18, L.METAL1: 0.22,
         L.METAL2: 0.24, L.METAL3: 0.24, L.METAL4: 0.24}
NWELL_SPACE = 1.80       # PWell between the VDDP and the VDD wells
ARRAY_NWELL_BOTTOM = -0.90

# ----------------------------------------------------------------------
#  Supply straps on Metal5
# ----------------------------------------------------------------------
# The periphery's rails are separate pieces of VSS and VDDP. Each is tapped
# by a via stack at (x, rail, escape): Via1 on the rail, a Metal2 jog to the
# escape height where Metal3 and Metal4 are free (WLEN, KICK, FG and SAE run
# on Metal3 over rails), then Via2 to Via4 onto a Metal5 spine. The MIM
# capacitor's plate holds Metal5 from x 1.10 to 3.70 over y 15.8 to 18.4, so
# VSS passes it on the left and VDDP on the right.
VDDP_SPINE_X = 4.05
VDDP_TAPS = [            # x, rail index or name, escape (um), square Metal2 pad
    (3.95, 1, -0.50),
    (2.20, 3, -0.50),
    (3.95, 5, 0.0),
    (3.95, "YP", 0.0),
]
VSS_TAPS = [
    (2.20, 0, 0.0),
    (2.50, 2, 0.0, True),
    (0.875, 4, 0.0),
    (2.925, 6, -1.00),
    (2.925, "YM", 0.50),
]
# VSS spine: up from VSS_TAPS[0] at x 2.20, left to 1.00 along rail 2, up to
# rail 4, left to VSS_RISER_X past the capacitor and up to the array's tie row
VSS_LOW_X   = 2.20
VSS_MID_X   = 1.00
VSS_RISER_X = 0.60


def extent(cell, layer, top=True):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    if not polygons:
        return None
    ys = [y for polygon in polygons for _, y in polygon.points]
    return max(ys) if top else min(ys)


def array_origin(periphery_cell, periphery_height, array_cell):
    """Lowest y of row 0 that keeps every layer of the bottom tie row
    clear of the periphery, and the two wells apart."""
    y = periphery_height - TIE_HEIGHT
    for layer, space in SPACE.items():
        periphery_top = extent(periphery_cell, layer)
        array_bottom = extent(array_cell, layer, top=False)
        if periphery_top is not None and array_bottom is not None:
            y = max(y, periphery_top + space - array_bottom)
    well_top = extent(periphery_cell, L.NWELL)
    if well_top is not None:
        y = max(y, well_top + NWELL_SPACE - ARRAY_NWELL_BOTTOM)
    return round(y * 100 + 0.4999) / 100


class Route:
    """Wiring of the assembly over the periphery. Every rectangle is checked
    against the periphery's shapes of its layer, so that a change of the
    periphery stops the script instead of shorting a net."""

    def __init__(self, cell, periphery_cell):
        self.drawing = Drawing(cell)
        self.periphery = periphery_cell
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1, space=0.21):
        if layer not in self.shapes:
            self.shapes[layer] = [polygon.bounding_box() for polygon in
                                  self.periphery.get_polygons(layer=layer[0], datatype=layer[1])]
        for (a0, b0), (a1, b1) in self.shapes[layer]:
            if a0 < x1 + space and a1 > x0 - space and b0 < y1 + space and b1 > y0 - space:
                raise SystemExit(f"column.py: the assembly's {layer} wire at "
                                 f"({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}) meets the periphery's "
                                 f"shape at ({a0:.3f}, {b0:.3f}, {a1:.3f}, {b1:.3f})")
        self.drawing.rect(layer, x0, y0, x1, y1)

    def tap(self, x, y_rail, y_via, square=False):
        """Via1 on a Metal1 rail, a Metal2 jog to y_via, Via2 to Via4 up to
        Metal5. Pads meet the 0.144 um2 minimum area, the Metal2 pad of a tap
        with no jog as a 0.40 um square or a 0.72 um bar."""
        d = self.drawing
        d.via1(x, y_rail)
        low = min(y_rail, y_via) - 0.145
        high = max(y_rail, y_via) + 0.145
        half = 0.10
        if high - low < 0.72 and square:
            half, low, high = 0.20, y_via - 0.20, y_via + 0.20
        elif high - low < 0.72:
            grow = (0.72 - (high - low)) / 2
            low, high = low - grow, high + grow
        if low < 0.0:
            low, high = 0.0, high - low
        self.rect(L.METAL2, x - half, low, x + half, high)
        bottom = max(y_via - 0.25, 0.0)
        d.square(L.VIA2, x, y_via, VIA)
        self.rect(L.METAL3, x - 0.25, y_via - 0.15, x + 0.25, y_via + 0.15)
        d.square(L.VIA3, x, y_via, VIA)
        self.rect(L.METAL4, x - 0.15, bottom, x + 0.15, bottom + 0.50)
        d.square(L.VIA4, x, y_via, VIA)
        self.rect(L.METAL5, x - 0.15, y_via - 0.15, x + 0.15, y_via + 0.15)
        return y_via


def draw_column(library):
    import periphery

    periphery_cell, pins = periphery.draw_periphery(library)
    array_cell, lines = draw_array(library)
    top = library.new_cell("column")
    route = Route(top, periphery_cell)

    y0 = array_origin(periphery_cell, periphery.PERIPHERY_HEIGHT, array_cell)
    top.add(gdstk.Reference(periphery_cell, (0, 0)))
    top.add(gdstk.Reference(array_cell, (0, y0)))

    # bit lines down to the periphery, with a jog in the gap if needed
    y_gap = (periphery.PERIPHERY_HEIGHT + y0 - TIE_HEIGHT) / 2
    for name in ("BL", "BLB"):
        layer, x0, _, x1, y1 = pins[name]
        ax0, ax1 = lines[name]
        if abs(x0 - ax0) < 1e-6 and abs(x1 - ax1) < 1e-6:
            route.drawing.rect(L.METAL2, ax0, y1, ax1, y0)
        else:
            route.drawing.rect(L.METAL2, x0, y1, x1, y_gap + 0.10)
            route.drawing.rect(L.METAL2, min(x0, ax0), y_gap - 0.10, max(x1, ax1), y_gap + 0.10)
            route.drawing.rect(L.METAL2, ax0, y_gap - 0.10, ax1, y0)

    # supply straps
    def rail_y(key):
        return getattr(periphery, key) if isinstance(key, str) else periphery.RAILS[key]

    def metal5(xa, ya, xb, yb):
        # a horizontal run is as tall as the tap pads, to leave no notch
        half = 0.15 if ya == yb else 0.10
        route.rect(L.METAL5, min(xa, xb) - half, min(ya, yb) - half,
                   max(xa, xb) + half, max(ya, yb) + half)

    spine = [route.tap(x, rail_y(key), rail_y(key) + escape, *rest)
             for x, key, escape, *rest in VDDP_TAPS]
    metal5(VDDP_SPINE_X, spine[0], VDDP_SPINE_X, spine[-1])
    for (x, *_), y in zip(VDDP_TAPS, spine):
        metal5(x, y, VDDP_SPINE_X, y)

    taps = [route.tap(x, rail_y(key), rail_y(key) + escape, *rest)
            for x, key, escape, *rest in VSS_TAPS]
    y_tie = y0 + lines["VSS"]
    path = [(VSS_LOW_X, taps[0]), (VSS_LOW_X, taps[1]), (VSS_MID_X, taps[1]),
            (VSS_MID_X, taps[2]), (VSS_RISER_X, taps[2]), (VSS_RISER_X, y_tie)]
    for (xa, ya), (xb, yb) in zip(path, path[1:]):
        metal5(xa, ya, xb, yb)
    for (x, *_), y in list(zip(VSS_TAPS, taps))[3:]:
        metal5(VSS_RISER_X, y, x, y)
    route.drawing.via3(VSS_RISER_X, y_tie)
    route.drawing.square(L.VIA4, VSS_RISER_X, y_tie, VIA)
    route.drawing.rect(L.METAL4, VSS_RISER_X - 0.15, y_tie - 0.25, VSS_RISER_X + 0.15, y_tie + 0.25)
    route.drawing.rect(L.METAL5, VSS_RISER_X - 0.15, y_tie - 0.15, VSS_RISER_X + 0.15, y_tie + 0.15)

    # ports
    for row in range(ROWS):
        y = y0 + lines[f"WL{row}"]
        pin(top, *METAL_PINS[L.METAL3], f"WL{row}", 0.10, y - 0.10, 0.50, y + 0.10)
    y = y0 + lines["VDD"]
    pin(top, *METAL_PINS[L.METAL3], "VDD", 0.10, y - 0.10, 0.50, y + 0.10)
    for name in PORTS:
        if name in pins:
            layer, x0, y_0, x1, y_1 = pins[name]
            pin(top, (layer[0], 2), (layer[0], 25), name, x0, y_0, x1, y_1)
    return top


def main():
    library = gdstk.Library("sevnblram_column", unit=1e-6, precision=1e-9)
    top = draw_column(library)
    out = HERE.parent / "build" / "column" / "column.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out.relative_to(HERE.parent)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
