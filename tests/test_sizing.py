# ----------------------------------------------------------------------
#  test_sizing.py  Sizing tables, reader and scripts
# ----------------------------------------------------------------------
"""Tests of the sizing measurements (sizing/measure.py) and the table reader."""
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sizing import measure  # noqa: E402
from sizing.measure import MeasureError, TableError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ---- gm/ID

def test_gmid_exponential():
    n, ut = 1.4, 0.02585
    v = np.arange(0.0, 0.3, 0.02)
    i = 1e-12 * np.exp(v / (n * ut))
    g = measure.gm_over_id(v, i)
    assert np.allclose(g, 1 / (n * ut), rtol=0.01)


def test_gmid_square_law():
    vt, k = 0.4, 2e-4
    v = np.arange(0.5, 1.2, 0.005)
    i = k * (v - vt) ** 2
    g = measure.gm_over_id(v, i)
    assert np.allclose(g, 2 / (v - vt), rtol=0.01)
    # a factor of 2 would be caught: square law is not an exponent-one law
    assert not np.allclose(g, 1 / (v - vt), rtol=0.2)


def test_gmid_rejects_bad_sweeps():
    with pytest.raises(MeasureError):
        measure.gm_over_id([0, 0.1, 0.1], [1, 2, 3])        # not increasing
    with pytest.raises(MeasureError):
        measure.gm_over_id([0, 0.1, 0.2], [1, 0, 3])        # zero current
    with pytest.raises(MeasureError):
        measure.gm_over_id([0, 0.1, 0.2], [1, 2])           # unequal lengths
    with pytest.raises(MeasureError):
        measure.gm_over_id([0, 0.1, 0.2], [1, np.nan, 3])


# ---- delays

def _ramp(t, t50, tr, vdd, rising):
    x = np.clip((t - (t50 - tr / 2)) / tr, 0, 1) * vdd
    return x if rising else vdd - x


def _pulse(t, t_up, t_down, tr, vdd):
    return np.minimum(_ramp(t, t_up, tr, vdd, True), _ramp(t, t_down, tr, vdd, False))


def test_delay_known_crossings():
    vdd = 1.2
    t = np.linspace(0, 2e-9, 2001)
    vin = _pulse(t, 0.2e-9, 1.0e-9, 40e-12, vdd)
    vout = vdd - _pulse(t, 0.2e-9 + 60e-12, 1.0e-9 + 45e-12, 70e-12, vdd)   # inverted, delayed
    tphl, tplh = measure.inverter_delays(t, vin, vout, vdd)
    assert tphl == pytest.approx(60e-12, rel=0.01)
    assert tplh == pytest.approx(45e-12, rel=0.01)


def test_delay_swapped_edge_is_not_the_answer():
    vdd = 1.2
    t = np.linspace(0, 2e-9, 2001)
    vin = _pulse(t, 0.2e-9, 1.0e-9, 40e-12, vdd)
    vout = vdd - _pulse(t, 0.26e-9, 1.045e-9, 70e-12, vdd)
    # output rising after the input rise is the response to the input fall: refused
    with pytest.raises(MeasureError):
        measure.delay(t, vin, vout, vdd, "rise", "rise")
    # a single step: the asked-for edge does not exist at all
    vstep_in = _ramp(t, 0.5e-9, 40e-12, vdd, True)
    vstep_out = _ramp(t, 0.56e-9, 40e-12, vdd, False)
    with pytest.raises(MeasureError):
        measure.delay(t, vstep_in, vstep_out, vdd, "rise", "rise")
    assert measure.delay(t, vstep_in, vstep_out, vdd, "rise", "fall") == pytest.approx(60e-12, rel=0.01)


def test_crossing_direction_and_missing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(t, y, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(t, y, 0.5, "fall") == pytest.approx(1.5)
    assert measure.crossing(t, y, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.crossing(t, y, 2.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(t, y, 0.5, "up")


def test_charge_of_a_known_current():
    t = np.linspace(0, 1e-9, 101)
    i = np.full_like(t, 2e-3)
    assert measure.charge(t, i, 0.1e-9, 0.6e-9) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.charge(t, i, 0.5e-9, 2e-9)


# ---- tables

def test_read_good_table():
    rows = measure.read_table(os.path.join(CASES, "sizing_good.csv"), measure.FO4_COLUMNS)
    assert [r["corner"] for r in rows] == ["typ", "slow"]
    assert rows[1]["fo4_ps"] == 124.0


@pytest.mark.parametrize("name", ["sizing_truncated.csv", "sizing_truncated_row_boundary.csv",
                                  "sizing_garbled.csv", "sizing_count.csv", "sizing_missing.csv"])
def test_broken_tables_raise(name):
    with pytest.raises(TableError):
        measure.read_table(os.path.join(CASES, name), measure.FO4_COLUMNS)


def test_wrong_header_raises():
    with pytest.raises(TableError):
        measure.read_table(os.path.join(CASES, "sizing_good.csv"), measure.ION_COLUMNS)


def _tables(tmp_path):
    shutil.copy(os.path.join(CASES, "sizing_good.csv"), tmp_path / "fo4.csv")
    shutil.copy(os.path.join(CASES, "sizing_ion.csv"), tmp_path / "ion.csv")
    return measure.Tables(str(tmp_path))


def test_corner_missing_raises(tmp_path):
    t = _tables(tmp_path)
    assert t.fo4("slow")["fo4_ps"] == 124.0
    with pytest.raises(TableError):
        t.fo4("fast")
    with pytest.raises(TableError):
        t.ion("nokit_corner", "nmos", 0.13)
    with pytest.raises(TableError):
        t.ion("typ", "nmos", 0.30)        # corner there, length not


def test_lookup_picks_the_right_row(tmp_path):
    t = _tables(tmp_path)
    assert t.ion("typ", "nmos", 0.13)["ion_per_w"] == 4e-4
    assert t.ion("slow", "pmos", 0.13)["ion_per_w"] == 1.2e-4
    assert t.r_on("typ", "pmos", 0.13, 2.0) == pytest.approx(0.05 / (2.5e-5 * 2.0))


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(TableError):
        measure.Tables(str(tmp_path)).fo4("typ")


def test_write_then_read_round_trip(tmp_path):
    p = str(tmp_path / "x.csv")
    measure.write_table(p, "# generated by a test", measure.FO4_COLUMNS, [["typ", 1.0, 2.0, 1.5, 3.0]])
    assert measure.read_table(p, measure.FO4_COLUMNS)[0]["cin_ff"] == 3.0
    with pytest.raises(TableError):
        measure.write_table(p, "# x", measure.FO4_COLUMNS, [])


@pytest.mark.parametrize("case", ["sizing_gmid_a.csv", "sizing_gmid_b.csv"])
def test_gmid_lookup_in_both_row_orders(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "gmid_nmos.csv")
    shutil.copy(os.path.join(CASES, "sizing_ion.csv"), tmp_path / "ion.csv")
    t = measure.Tables(str(tmp_path))
    half = t.gmid("n", "typ", 0.13, 0.6)
    assert list(half["vgs"]) == [0.0, 0.6, 1.2]
    assert half["id_per_w"][-1] == 3e-4
    assert t.gmid("n", "typ", 0.13, 1.2)["id_per_w"][-1] == 4e-4
    # mean of cgg over 0..1.2 V by trapezoid: (1 + 1.5)/2 and (1.5 + 2)/2 -> 1.5 fF/um
    assert t.cgg_mean("n", "typ", 0.13, 0.6) == pytest.approx(1.5e-15)
    # ID(VDS) at VGS = VDD through (0, 0), (0.05, ilin), (0.6, half), (1.2, ion)
    assert t.id_vds("n", "typ", 0.13, 1.2, 0.025) == pytest.approx(3.4e-5)
    assert t.id_vds("n", "typ", 0.13, 1.2, 0.9) == pytest.approx(0.5 * (3e-4 + 4e-4))
    with pytest.raises(TableError):
        t.gmid("n", "typ", 0.13, 0.9)         # no sweep at that VDS
    with pytest.raises(TableError):
        t.gmid("n", "slow", 0.13, 0.6)        # corner missing from the gm/ID table


def test_ngspice_output_reader_refuses_missing_and_wrong_columns(tmp_path):
    from sizing import tables
    with pytest.raises(MeasureError):
        tables.read_wrdata(str(tmp_path / "none.dat"), ["v(b)"])
    p = tmp_path / "w.dat"
    p.write_text(" time v(b) v(c)\n0 0 1\n1e-12 0.1 1\n2e-12 0.2 1\n")
    with pytest.raises(MeasureError):
        tables.read_wrdata(str(p), ["v(c)", "v(b)"])       # swapped column names
    assert tables.read_wrdata(str(p), ["v(b)", "v(c)"]).shape == (3, 3)


def test_sizing_script_without_tables_fails(tmp_path):
    import subprocess
    r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "size_bitcell.py"),
                        "--tables", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2
    assert "missing" in r.stderr


@pytest.mark.parametrize("rc", [1, 0])
def test_tables_exit_non_zero_when_ngspice_fails_or_writes_nothing(tmp_path, monkeypatch, rc):
    from sizing import tables
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit %d\n" % rc)
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake) + os.pathsep + os.environ["PATH"])
    out = tmp_path / "out"
    assert tables.main(["--corners", "typ", "--out", str(out), "--run", str(tmp_path / "run")]) == 1
    assert not (out / "fo4.csv").exists()


def test_tables_unknown_corner():
    from sizing import tables
    assert tables.main(["--corners", "nokit"]) != 0
