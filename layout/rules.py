#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  rules.py    Latch-up tie distance and wide-metal spacing on GDS
# ----------------------------------------------------------------------
"""Layers follow the kit's KLayout deck. N+ active is Activ without pSD or nSD:block, a
substrate tie is Activ with pSD, and both count only outside NWell and PWell:block. A
wide part is the metal opened by a square of the rule's width, and a run is the overlap
of two facing edges with no metal between them.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layers  # noqa: E402

# layers read only here
NSD_BLOCK   = (7, 21)
PWELL_BLOCK = (46, 21)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

LU_B_UM = 20.0

# ----------------------------------------------------------------------
#  Wide-metal rules: name, layer, width above, run above, space
# ----------------------------------------------------------------------
WIDE_RULES = [
    ("m1_e",   layers.METAL1,  0.30,  1.0, 0.22),
    ("m1_f",   layers.METAL1, 10.0,  10.0, 0.60),
    ("m2_e",   layers.METAL2,  0.39,  1.0, 0.24),
    ("m2_f",   layers.METAL2, 10.0,  10.0, 0.60),
    ("m3_e",   layers.METAL3,  0.39,  1.0, 0.24),
    ("m3_f",   layers.METAL3, 10.0,  10.0, 0.60),
    ("m4_e",   layers.METAL4,  0.39,  1.0, 0.24),
    ("m4_f",   layers.METAL4, 10.0,  10.0, 0.60),
    ("m5_e",   METAL5,         0.39,  1.0, 0.24),
    ("m5_f",   METAL5,        10.0,  10.0, 0.60),
    ("tm2_br", TOPMETAL2,      5.0,  50.0, 5.00),
]

# coordinates are snapped to 0.1 nm, far below the kit's 5 nm grid
SNAP = 1e-4
EPS = 1e-6


class RuleError(Exception):
    pass


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    violations: list = field(default_factory=list)


# ----------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------
def load_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError(f"{path}: not a readable GDS ({error})") from error
    if not library.cells:
        raise RuleError(f"{path}: no cells")

    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise RuleError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
        return tops[0]
    for cell in library.cells:
        if cell.name == cell_name:
            return cell
    raise RuleError(f"{path}: no cell named {cell_name}")


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or")


def subtract(a, b):
    if not a:
        return []
    if not b:
        return list(a)
    return gdstk.boolean(a, b, "not")


def intersect(a, b):
    if not a or not b:
        return []
    return gdstk.boolean(a, b, "and")


def total_area(polygons):
    return sum(p.area() for p in polygons)


def check_manhattan(polygons, what):
    for polygon in polygons:
        step = np.diff(np.vstack([polygon.points, polygon.points[:1]]), axis=0)
        if np.any((np.abs(step[:, 0]) > EPS) & (np.abs(step[:, 1]) > EPS)):
            x, y = polygon.points[0]
            raise RuleError(f"{what}: edge off 90 degrees near ({x:.3f}, {y:.3f}); "
                            "only Manhattan shapes are measured")


# ----------------------------------------------------------------------
#  LU.b
# ----------------------------------------------------------------------
def latchup_regions(cell):
    activ = shapes(cell, layers.ACTIV)
    psd = shapes(cell, layers.PSD)
    nsd_block = shapes(cell, NSD_BLOCK)
    nwell = shapes(cell, layers.NWELL)
    pwell_block = shapes(cell, PWELL_BLOCK)

    outside_pwell = merge(nwell + pwell_block)
    nplus = subtract(merge(activ), psd + nsd_block)
    nplus = subtract(nplus, outside_pwell)
    ties = subtract(intersect(merge(activ), merge(psd)), outside_pwell)
    return nplus, ties


def uncovered(nplus, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=1e-4)
    return [p for p in subtract(nplus, grown) if p.area() > EPS * EPS]


def measure_latchup(cell, result):
    nplus, ties = latchup_regions(cell)
    if not nplus:
        result.figures["lu_b_um"] = 0.0
        result.notes.append("LU.b: no N+ active outside NWell")
        return
    if not ties:
        result.figures["lu_b_um"] = float("inf")
        result.violations.append("LU.b: N+ active outside NWell and no substrate tie in the cell")
        return

    # largest distance from an N+ point to the nearest tie, by bisection to 1 nm
    boxes = np.array([p.bounding_box() for p in nplus + ties])
    extent = boxes[:, 1].max(axis=0) - boxes[:, 0].min(axis=0)
    low, high = 0.0, float(np.hypot(*extent)) + 1.0
    while high - low > 1e-3:
        middle = 0.5 * (low + high)
        if uncovered(nplus, ties, middle):
            low = middle
        else:
            high = middle
    result.figures["lu_b_um"] = round(high, 3)

    for part in uncovered(nplus, ties, LU_B_UM):
        (px0, py0), (px1, py1) = part.bounding_box()
        result.violations.append(
            f"LU.b: N+ active at ({px0:.3f}, {py0:.3f})-({px1:.3f}, {py1:.3f}) lies more than "
            f"{LU_B_UM:g} um from every substrate tie")


# ----------------------------------------------------------------------
#  Wide-metal spacing
# ----------------------------------------------------------------------
def opened(polygons, width):
    # Erode and grow by just over half the width, so a line of exactly W is not wide.
    half = width / 2 + 5e-4
    core = gdstk.offset(polygons, -half, join="miter", use_union=True)
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", use_union=True)


def raster(polygons, xs, ys):
    """Cells of the grid xs x ys inside the polygons, which must not overlap."""
    xc = 0.5 * (xs[:-1] + xs[1:])
    yc = 0.5 * (ys[:-1] + ys[1:])
    toggle = np.zeros((len(yc), len(xc) + 1), dtype=np.int32)
    for polygon in polygons:
        points = np.round(polygon.points / SNAP) * SNAP
        following = np.roll(points, -1, axis=0)
        vertical = np.abs(points[:, 0] - following[:, 0]) < EPS
        for x, y0, y1 in zip(points[vertical, 0], points[vertical, 1], following[vertical, 1]):
            low, high = min(y0, y1), max(y0, y1)
            toggle[np.searchsorted(yc, low):np.searchsorted(yc, high), np.searchsorted(xc, x)] ^= 1
    return (np.cumsum(toggle, axis=1)[:, :-1] % 2).astype(bool)


def facing_gaps(metal, wide, xs, ys):
    """Horizontal gaps beside wide metal: (space, run, x_left, x_right, y_low, y_high)."""
    found = []
    records = {}
    for j in range(metal.shape[0]):
        step = np.diff(metal[j].astype(np.int8))
        starts = np.nonzero(step == -1)[0] + 1
        ends = np.nonzero(step == 1)[0] + 1
        for start in starts:
            later = ends[ends > start]
            if len(later) == 0:
                break
            end = later[0]
            for side, cell in (("left", start - 1), ("right", end)):
                if wide[j, cell]:
                    records.setdefault((side, start, end), []).append(j)

    for (side, start, end), row_list in records.items():
        group = [row_list[0]]
        for j in row_list[1:] + [None]:
            if j is not None and j == group[-1] + 1:
                group.append(j)
                continue
            found.append((xs[end] - xs[start], ys[group[-1] + 1] - ys[group[0]],
                          xs[start], xs[end], ys[group[0]], ys[group[-1] + 1]))
            if j is not None:
                group = [j]
    return found


def measure_wide(cell, result):
    for name, layer, width, run, space in WIDE_RULES:
        polygons = shapes(cell, layer)
        if not polygons:
            continue
        check_manhattan(polygons, f"{name}: layer {layer[0]}/{layer[1]}")
        metal = merge(polygons)
        wide = opened(metal, width)
        if not wide:
            result.notes.append(f"{name}: no line wider than {width:g} um")
            continue

        points = np.vstack([p.points for p in metal + wide])
        xs = np.unique(np.round(points[:, 0] / SNAP) * SNAP)
        ys = np.unique(np.round(points[:, 1] / SNAP) * SNAP)
        metal_grid = raster(metal, xs, ys)
        wide_grid = raster(wide, xs, ys)

        gaps = [g for g in facing_gaps(metal_grid, wide_grid, xs, ys) if g[1] > run + EPS]
        gaps += [(g[0], g[1], g[4], g[5], g[2], g[3])
                 for g in facing_gaps(metal_grid.T, wide_grid.T, ys, xs) if g[1] > run + EPS]
        if not gaps:
            result.notes.append(f"{name}: no line wider than {width:g} um faces other metal "
                                f"over a run above {run:g} um")
            continue

        result.figures[f"{name}_um"] = round(min(g[0] for g in gaps), 4)
        for gap, length, x0, x1, y0, y1 in sorted(gaps):
            if gap < space - EPS:
                result.violations.append(
                    f"{name}: space {gap:.3f} um < {space:g} um beside a line wider than "
                    f"{width:g} um, run {length:.3f} um, at ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})")


# ----------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------
def check(path, cell_name=None):
    cell = load_cell(path, cell_name)
    result = Result()
    measure_latchup(cell, result)
    measure_wide(cell, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    arguments = parser.parse_args(argv)

    try:
        result = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in result.figures.items():
        print(f"{name} = {value:g}")
    for note in result.notes:
        print(f"note: {note}")
    for violation in result.violations:
        print(f"violation: {violation}")
    print(f"rules: {len(result.violations)} violations")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main())
