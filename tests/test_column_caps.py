# ----------------------------------------------------------------------
#  test_column_caps.py    effective capacitance measured by AC runs
# ----------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import column_caps  # noqa: E402

# A on 10 fF to ground and 5 fF to the bit-line, which has 3 fF more; inner net n
# on 2 fF to ground and 1 fF to A
NETLIST = """* known loads
.subckt column A B VSS
C1 A VSS 10f
C2 A bl 5f
C3 bl VSS 3f
C4 B VSS 1f
C5 n VSS 2f
C6 n A 1f
.ends column
"""


@pytest.fixture
def needs_tools():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the AC runs")


def write(tmp_path, text):
    path = tmp_path / "column.spice"
    path.write_text(text)
    return str(path)


def test_known_capacitances(tmp_path, needs_tools):
    results = column_caps.measure(write(tmp_path, NETLIST), ["A", "bl", "B"], {"B": 1.2},
                                  out=tmp_path / "decks")
    # n is not brought out, so C6 reaches ground through C5 in series
    assert results["A"] == pytest.approx(15.0 + 2.0 / 3.0, rel=1e-3)
    assert results["bl"] == pytest.approx(8.0, rel=1e-3)
    assert results["B"] == pytest.approx(1.0, rel=1e-3)


def test_garbled_netlist_fails(tmp_path, needs_tools):
    with pytest.raises(SystemExit):
        column_caps.measure(write(tmp_path, NETLIST.replace("C3 bl VSS 3f", "C3 bl VSS")),
                            ["A"], {}, out=tmp_path / "decks")


def test_missing_subcircuit_fails(tmp_path, needs_tools):
    with pytest.raises(SystemExit):
        column_caps.measure(write(tmp_path, NETLIST.replace("column", "col")), ["A"], {},
                            out=tmp_path / "decks")


def test_missing_netlist_fails(tmp_path, needs_tools):
    with pytest.raises((SystemExit, OSError)):
        column_caps.measure(str(tmp_path / "absent.spice"), ["A"], {}, out=tmp_path / "decks")


def test_unknown_net_fails(tmp_path, needs_tools):
    with pytest.raises(SystemExit):
        column_caps.measure(write(tmp_path, NETLIST), ["WL0"], {}, out=tmp_path / "decks")


def test_inner_net(tmp_path, needs_tools):
    results = column_caps.measure(write(tmp_path, NETLIST), ["n", "A"], {}, out=tmp_path / "decks",
                                  inner=["n"])
    assert results["n"] == pytest.approx(3.0, rel=1e-3)
    assert results["A"] == pytest.approx(16.0, rel=1e-3)


def test_unknown_inner_net_fails(tmp_path, needs_tools):
    with pytest.raises(SystemExit):
        column_caps.measure(write(tmp_path, NETLIST), ["nx"], {}, out=tmp_path / "decks",
                            inner=["nx"])


def test_inner_net_not_brought_out_fails(tmp_path, needs_tools):
    with pytest.raises(SystemExit):
        column_caps.measure(write(tmp_path, NETLIST), ["n"], {}, out=tmp_path / "decks")
