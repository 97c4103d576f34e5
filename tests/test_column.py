# ----------------------------------------------------------------------
#  test_column.py    column slice drawing: array and port checks
# ----------------------------------------------------------------------

import os
import re
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import column  # noqa: E402
import layers  # noqa: E402


@pytest.fixture(scope="module")
def array():
    library = gdstk.Library()
    cell, lines = column.draw_array(library)
    return library, cell, lines


def test_ports_in_schematic_order():
    text = open(os.path.join(ROOT, "cells", "column.sp")).read()
    header = re.search(r"^\.subckt column (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    assert header.replace("\n+", " ").split() == column.PORTS


def test_bitcell_fits_the_pitch(array):
    library, _, _ = array
    bitcell = [cell for cell in library.cells if cell.name == "bitcell"][0]
    for layer in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1):
        for polygon in bitcell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, _), (x1, _) = polygon.bounding_box()
            assert 0.09 <= x0 and x1 <= column.PITCH - 0.09


def test_word_lines_in_row_order(array):
    _, _, lines = array
    ys = [lines[f"WL{row}"] for row in range(column.ROWS)]
    assert ys == sorted(ys)
    assert ys[0] > 0.0 and ys[-1] < column.ROWS * column.HEIGHT


def test_shared_lines_span_the_slice(array):
    _, cell, lines = array
    metal3 = cell.get_polygons(layer=layers.METAL3[0], datatype=layers.METAL3[1])
    spans = {}
    for polygon in metal3:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        spans.setdefault(round((y0 + y1) / 2, 3), set()).add((round(x0, 3), round(x1, 3)))
    for name in [f"WL{row}" for row in range(column.ROWS)] + ["VDD", "VSS"]:
        assert spans[round(lines[name], 3)] == {(0.0, column.PITCH)}


def test_nothing_crosses_the_side_edges(array):
    _, cell, _ = array
    (x0, _), (x1, _) = cell.bounding_box()
    assert x0 == pytest.approx(0.0) and x1 == pytest.approx(column.PITCH)


# ----------------------------------------------------------------------
#  Whole slice
# ----------------------------------------------------------------------
METALS = [layers.METAL1, layers.METAL2, layers.METAL3, layers.METAL4, layers.METAL5]
CUTS = [layers.VIA1, layers.VIA2, layers.VIA3, layers.VIA4]


@pytest.fixture(scope="module")
def slice_cell():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cells can't be placed")
    library = gdstk.Library()
    top = column.draw_column(library)
    return top, top.copy("flat").flatten()


def metal_nets(flat):
    """Pieces of merged metal, joined through the vias (no diffusion, no
    substrate): returns the pieces and a function giving a piece's net."""
    pieces = []
    for metal in METALS:
        shapes = flat.get_polygons(layer=metal[0], datatype=metal[1])
        merged = gdstk.boolean(shapes, [], "or", layer=metal[0], datatype=metal[1])
        pieces.extend((metal, polygon, polygon.bounding_box()) for polygon in merged)
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def piece_at(metal, x, y):
        for i, (layer, polygon, ((x0, y0), (x1, y1))) in enumerate(pieces):
            if layer == metal and x0 <= x <= x1 and y0 <= y <= y1 and polygon.contain((x, y)):
                return i
        return None

    for k, cut in enumerate(CUTS):
        for polygon in flat.get_polygons(layer=cut[0], datatype=cut[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            below, above = piece_at(METALS[k], x, y), piece_at(METALS[k + 1], x, y)
            if below is not None and above is not None:
                parent[find(below)] = find(above)
    return lambda metal, x, y: find(piece_at(metal, x, y))


def test_every_port_labelled_on_metal(slice_cell):
    top, flat = slice_cell
    texts = {layer[0]: layer for layer in METALS}
    found = {}
    for label in top.labels:
        if label.texttype == 25 and label.layer in texts:
            metal = texts[label.layer]
            under = [p for p in flat.get_polygons(layer=metal[0], datatype=metal[1])
                     if p.contain(label.origin)]
            if under:
                found[label.text] = metal
    assert set(found) == set(column.PORTS)


def test_metal_inside_the_pitch(slice_cell):
    _, flat = slice_cell
    for metal in METALS + CUTS:
        for polygon in flat.get_polygons(layer=metal[0], datatype=metal[1]):
            (x0, _), (x1, _) = polygon.bounding_box()
            assert -1e-6 <= x0 and x1 <= column.PITCH + 1e-6, (metal, x0, x1)


def test_each_supply_is_one_metal_net(slice_cell):
    import periphery

    _, flat = slice_cell
    net = metal_nets(flat)
    x = 0.05
    vss = [net(layers.METAL1, x, y) for y in periphery.RAILS[0::2] + [periphery.YM]]
    vddp = [net(layers.METAL1, x, y) for y in periphery.RAILS[1::2] + [periphery.YP]]
    assert None not in vss + vddp
    assert len(set(vss)) == 1 and len(set(vddp)) == 1
    assert vss[0] != vddp[0]


def test_array_vss_on_the_periphery_vss(slice_cell, array):
    import periphery

    top, flat = slice_cell
    _, _, lines = array
    origin = [ref.origin for ref in top.references if ref.cell.name == "array_core"][0]
    net = metal_nets(flat)
    for key in ("VSS", "VSS_TOP"):
        assert net(layers.METAL3, 0.05, origin[1] + lines[key]) == \
            net(layers.METAL1, 0.05, periphery.RAILS[0])
    assert net(layers.METAL3, 0.05, origin[1] + lines["VDD"]) != \
        net(layers.METAL1, 0.05, periphery.RAILS[1])
