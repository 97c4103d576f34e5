# ----------------------------------------------------------------------
#  test_periphery.py    column periphery drawing: interface checks
# ----------------------------------------------------------------------

import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import periphery  # noqa: E402
from layers import MIM  # noqa: E402

EDGE = ("BL", "BLB")
BOTTOM = ("DIN", "SO", "SO_N")
LINES = ("PCH_N", "WLEN", "WLOFF", "WR", "KICK", "SAE", "VDDP", "VSS")


@pytest.fixture(scope="module")
def drawn():
    library = gdstk.Library()
    cell, pins = periphery.draw_periphery(library)
    return library, cell, pins


def test_every_pin(drawn):
    _, _, pins = drawn
    assert set(pins) == set(EDGE + BOTTOM + LINES)


def test_bit_lines_reach_the_top(drawn):
    _, _, pins = drawn
    for name in EDGE:
        layer, x0, y0, x1, y1 = pins[name]
        assert layer == periphery.METAL2
        assert y1 == pytest.approx(periphery.PERIPHERY_HEIGHT)
        assert 0.0 < x0 < x1 < periphery.PITCH


def test_column_pins_reach_the_bottom(drawn):
    _, _, pins = drawn
    for name in BOTTOM:
        layer, x0, y0, x1, y1 = pins[name]
        assert layer == periphery.METAL2
        assert y0 == 0.0 and y1 > 0.0


def test_lines_span_the_slice(drawn):
    _, _, pins = drawn
    heights = []
    for name in LINES:
        layer, x0, y0, x1, y1 = pins[name]
        assert (x0, x1) == (0.0, periphery.PITCH)
        heights.append((layer, y0))
    assert len(set(heights)) == len(heights)


def test_inside_the_periphery_band(drawn):
    _, cell, _ = drawn
    (_, low), (_, high) = cell.bounding_box()
    assert low >= 0.0
    assert high == pytest.approx(periphery.PERIPHERY_HEIGHT)


def test_cell_names(drawn):
    library, _, _ = drawn
    for cell in library.cells:
        assert cell.name.startswith(("periph_", "sg13g2_")), cell.name


def test_capacitor_from_the_kit(drawn):
    library, _, _ = drawn
    cap = [c for c in library.cells if c.name == "periph_cmim"]
    assert len(cap) == 1
    mim = [p for p in cap[0].polygons if (p.layer, p.datatype) == MIM]
    assert len(mim) == 1
    (x0, y0), (x1, y1) = mim[0].bounding_box()
    assert (x1 - x0, y1 - y0) == (pytest.approx(1.4), pytest.approx(1.4))


# ----------------------------------------------------------------------
#  Sense-node balance
# ----------------------------------------------------------------------

def shapes(library, layer, name="periph_senseamp"):
    cell = [c for c in library.cells if c.name == name][0]
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def covers(boxes, x, y):
    return any(x0 <= x <= x1 and y0 <= y <= y1 for (x0, y0), (x1, y1) in boxes)


def test_no_metal1_across_the_tail_gates(drawn):
    library, _, _ = drawn
    metal1 = shapes(library, periphery.METAL1)
    y = periphery.SA0 + 1.71
    assert covers(metal1, periphery.TRACK["SAE"], y)
    for x in (2.15, 2.40, 2.65):
        assert not covers(metal1, x, y)


def test_sae_plate_over_the_sb_column_only(drawn):
    library, _, _ = drawn
    metal3 = shapes(library, periphery.METAL3)
    middle = (periphery.MATCH_Y0 + periphery.MATCH_Y1) / 2
    assert covers(metal3, 4.00, middle)
    assert not covers(metal3, 0.80, middle)
