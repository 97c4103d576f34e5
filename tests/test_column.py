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
