# ----------------------------------------------------------------------
#  test_rules.py    LU.b and wide-metal spacing on small layouts
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import layers  # noqa: E402
import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"


def write(tmp_path, boxes, name="top"):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def tie(x0, y0, x1, y1):
    return [(layers.ACTIV, (x0, y0, x1, y1)), (layers.PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def nplus(x0, y0, x1, y1):
    return [(layers.ACTIV, (x0, y0, x1, y1))]


# ----------------------------------------------------------------------
#  LU.b
# ----------------------------------------------------------------------
def test_latchup_known_distance_passes(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(1.5, 0, 20.99, 1))
    result = rules.check(path)
    assert result.figures["lu_b_um"] == pytest.approx(19.99, abs=2e-3)
    assert not result.violations
    assert run(path).returncode == 0


def test_latchup_fails_by_ten_nm(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(1.5, 0, 21.01, 1))
    result = rules.check(path)
    assert result.figures["lu_b_um"] == pytest.approx(20.01, abs=2e-3)
    assert len(result.violations) == 1
    completed = run(path)
    assert completed.returncode == 1
    assert "lu_b_um = 20.01" in completed.stdout


def test_latchup_worst_of_two_in_both_orders(tmp_path):
    near = nplus(1.5, 0, 21.5, 1)
    far = nplus(-22.3, 0, -1.5, 1)
    for order in (near + far, far + near):
        result = rules.check(write(tmp_path, tie(0, 0, 1, 1) + order))
        assert result.figures["lu_b_um"] == pytest.approx(22.3, abs=2e-3)
        assert len(result.violations) == 2


def test_latchup_reads_wells_and_implants(tmp_path):
    # N+ inside NWell is a well tap; P+ inside NWell is no substrate tie
    well_tap = nplus(30, 0, 31, 1) + [(layers.NWELL, (29, -1, 32, 2))]
    result = rules.check(write(tmp_path, tie(0, 0, 1, 1) + well_tap))
    assert result.figures["lu_b_um"] == 0.0
    assert not result.violations

    pmos_only = tie(0, 0, 1, 1) + [(layers.NWELL, (-1, -1, 2, 2))] + nplus(1.5 + 3, 0, 6, 1)
    result = rules.check(write(tmp_path, pmos_only))
    assert result.figures["lu_b_um"] == float("inf")
    assert result.violations


# ----------------------------------------------------------------------
#  Wide-metal spacing
# ----------------------------------------------------------------------
def pair(layer, width, space, length=5.0, other=0.2):
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + other, length))]


@pytest.mark.parametrize("layer, width, space, name", [
    (layers.METAL1, 0.40, 0.22, "m1_e"),
    (layers.METAL3, 0.40, 0.24, "m3_e"),
])
def test_wide_space_pass_and_fail(tmp_path, layer, width, space, name):
    result = rules.check(write(tmp_path, pair(layer, width, space + 0.01)))
    assert result.figures[f"{name}_um"] == pytest.approx(space + 0.01)
    assert not result.violations

    path = write(tmp_path, pair(layer, width, space - 0.01))
    result = rules.check(path)
    assert result.figures[f"{name}_um"] == pytest.approx(space - 0.01)
    assert len(result.violations) == 1 and result.violations[0].startswith(name)
    assert run(path).returncode == 1


def test_wide_space_vertical_gap(tmp_path):
    boxes = [(layers.METAL2, (0, 0, 5, 0.5)), (layers.METAL2, (0, 0.73, 5, 0.93))]
    result = rules.check(write(tmp_path, boxes))
    assert result.figures["m2_e_um"] == pytest.approx(0.23)
    assert len(result.violations) == 1


def test_line_of_exactly_the_width_and_short_run_are_not_wide(tmp_path):
    result = rules.check(write(tmp_path, pair(layers.METAL1, 0.30, 0.19)))
    assert "m1_e_um" not in result.figures
    assert not result.violations

    result = rules.check(write(tmp_path, pair(layers.METAL1, 0.40, 0.19, length=1.0)))
    assert not result.violations
    result = rules.check(write(tmp_path, pair(layers.METAL1, 0.40, 0.19, length=1.01)))
    assert len(result.violations) == 1


def test_very_wide_lines(tmp_path):
    result = rules.check(write(tmp_path, pair(layers.METAL4, 10.5, 0.61, length=12, other=10.5)))
    assert result.figures["m4_f_um"] == pytest.approx(0.61)
    assert not result.violations

    result = rules.check(write(tmp_path, pair(layers.METAL4, 10.5, 0.59, length=12, other=10.5)))
    assert [v.split(":")[0] for v in result.violations] == ["m4_f"]


def test_topmetal2(tmp_path):
    result = rules.check(write(tmp_path, pair(rules.TOPMETAL2, 5.5, 5.01, length=60, other=2)))
    assert result.figures["tm2_br_um"] == pytest.approx(5.01)
    assert not result.violations

    result = rules.check(write(tmp_path, pair(rules.TOPMETAL2, 5.5, 4.99, length=60, other=2)))
    assert len(result.violations) == 1


def test_wide_space_worst_of_two_in_both_orders(tmp_path):
    tight = [(layers.METAL2, (0, 0, 0.5, 5)), (layers.METAL2, (0.70, 0, 0.9, 5))]
    loose = [(layers.METAL2, (10, 0, 10.5, 5)), (layers.METAL2, (10.72, 0, 10.92, 5))]
    for order in (tight + loose, loose + tight):
        result = rules.check(write(tmp_path, order))
        assert result.figures["m2_e_um"] == pytest.approx(0.20)
        assert len(result.violations) == 2


def test_shielded_gap_is_not_a_run(tmp_path):
    # a line inside the gap shields the far one; the near space passes
    boxes = pair(layers.METAL1, 0.40, 0.25) + [(layers.METAL1, (0.85, 0, 1.05, 5))]
    result = rules.check(write(tmp_path, boxes))
    assert result.figures["m1_e_um"] == pytest.approx(0.25)
    assert not result.violations


# ----------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_file(tmp_path):
    completed = run(tmp_path / "none.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run(path).returncode == 2

    good = write(tmp_path, pair(layers.METAL1, 0.40, 0.30))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:60])
    assert run(cut).returncode == 2


def test_missing_cell(tmp_path):
    path = write(tmp_path, pair(layers.METAL1, 0.40, 0.30))
    completed = run(path, "--cell", "column")
    assert completed.returncode == 2
    assert "no cell named column" in completed.stderr
