# ----------------------------------------------------------------------
#  measure.py      Sweep measurements and table reader for sizing
# ----------------------------------------------------------------------
"""Measurements behind the sizing tables, and the reader the sizing scripts use.

gm/ID from an ID(VGS) sweep, 50 % crossing delays with their edge directions, charge
integrals, and a strict CSV table reader.  Every function raises on input it cannot
measure: a figure is never made up from a missing edge or a broken table.
Needs numpy only.
"""
import math
import os

import numpy as np

# Columns that hold text; every other column must parse as a finite number.
STRING_COLUMNS = ("corner", "type")
END_MARK = "# end of table:"


class MeasureError(ValueError):
    """A waveform or sweep that does not contain what was asked for."""


class TableError(ValueError):
    """A table that is missing, truncated, garbled, or lacks the asked-for row."""


# ---------------------------------------------------------------- sweeps

def gm_over_id(v, i):
    """gm/ID (1/V) = d ln(ID) / dV by a second-order numerical derivative.

    v: strictly increasing gate voltages; i: drain current magnitudes, all > 0.
    Taking the derivative of ln(ID) is exact for an exponential and keeps the
    relative error small in strong inversion.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 3:
        raise MeasureError("gm_over_id needs two equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("gm_over_id: non-finite sample")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("gm_over_id: voltages must be strictly increasing")
    if np.any(i <= 0):
        raise MeasureError("gm_over_id: currents must be positive magnitudes")
    return np.gradient(np.log(i), v, edge_order=2)


# ---------------------------------------------------------------- waveforms

def crossing(t, y, level, edge, after=-math.inf):
    """Time of the first crossing of `level` in direction `edge` ('rise' or 'fall')
    strictly after time `after`, linearly interpolated.  Raises if there is none."""
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be 'rise' or 'fall', got %r" % (edge,))
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("crossing needs two equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("crossing: non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("crossing: time must not decrease")
    a, b = y[:-1], y[1:]
    if edge == "rise":
        k = np.nonzero((a < level) & (b >= level))[0]
    else:
        k = np.nonzero((a > level) & (b <= level))[0]
    for j in k:
        tc = t[j] + (level - a[j]) * (t[j + 1] - t[j]) / (b[j] - a[j])
        if tc > after:
            return float(tc)
    raise MeasureError("no %s crossing of %g after t=%g" % (edge, level, after))


def delay(t, vin, vout, vdd, in_edge, out_edge, after=-math.inf):
    """50 % delay from the first `in_edge` of vin after `after` to the first
    `out_edge` of vout that follows it, and before vin's next opposite edge
    (so that the output edge is the response to that input edge)."""
    half = 0.5 * vdd
    t_in = crossing(t, vin, half, in_edge, after)
    t_out = crossing(t, vout, half, out_edge, t_in)
    other = "fall" if in_edge == "rise" else "rise"
    try:
        t_next = crossing(t, vin, half, other, t_in)
    except MeasureError:
        t_next = math.inf
    if t_out >= t_next:
        raise MeasureError("output %s edge comes after the next input edge: not its response"
                           % out_edge)
    return t_out - t_in


def inverter_delays(t, vin, vout, vdd):
    """(tphl, tplh) of an inverting stage: input rise -> output fall, and the first
    input fall after that -> output rise."""
    tphl = delay(t, vin, vout, vdd, "rise", "fall")
    t_rise = crossing(t, vin, 0.5 * vdd, "rise")
    tplh = delay(t, vin, vout, vdd, "fall", "rise", after=t_rise)
    return tphl, tplh


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoid on the samples, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise MeasureError("charge needs two equal 1-D arrays")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("charge window [%g, %g] is outside the waveform" % (t0, t1))
    if not np.all(np.isfinite(i)):
        raise MeasureError("charge: non-finite sample")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


# ---------------------------------------------------------------- tables

def write_table(path, header_comment, columns, rows):
    """Write a table: a comment line, a header, the rows, and an end line with the row
    count (so that a truncated file is caught even when it ends on a row boundary)."""
    if not rows:
        raise TableError("refusing to write an empty table %s" % path)
    with open(path, "w") as f:
        f.write(header_comment.rstrip("\n") + "\n")
        f.write(",".join(columns) + "\n")
        for r in rows:
            if len(r) != len(columns):
                raise TableError("row of %d fields for %d columns" % (len(r), len(columns)))
            f.write(",".join(_fmt(x) for x in r) + "\n")
        f.write("%s %d rows\n" % (END_MARK, len(rows)))


def _fmt(x):
    if isinstance(x, str):
        return x
    return "%.5g" % x


def read_table(path, columns=None):
    """Read a table written by write_table into a list of dicts.  Raises TableError on a
    missing file, a header other than `columns` (when given), a short or long row, a
    non-numeric or non-finite value, a missing end line or a row count that differs."""
    if not os.path.isfile(path):
        raise TableError("table %s is missing (run make tables)" % path)
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise TableError("%s: no comment line, header and rows" % path)
    header = lines[1].split(",")
    if columns is not None and header != list(columns):
        raise TableError("%s: header %s, expected %s" % (path, header, list(columns)))
    if not lines[-1].startswith(END_MARK):
        raise TableError("%s: no end line: truncated" % path)
    try:
        count = int(lines[-1][len(END_MARK):].split()[0])
    except (ValueError, IndexError):
        raise TableError("%s: garbled end line %r" % (path, lines[-1]))
    body = lines[2:-1]
    if count != len(body) or count == 0:
        raise TableError("%s: %d rows, end line says %d" % (path, len(body), count))
    rows = []
    for n, ln in enumerate(body, start=3):
        fields = ln.split(",")
        if len(fields) != len(header):
            raise TableError("%s line %d: %d fields, expected %d" % (path, n, len(fields), len(header)))
        row = {}
        for name, text in zip(header, fields):
            if name in STRING_COLUMNS:
                if not text:
                    raise TableError("%s line %d: empty %s" % (path, n, name))
                row[name] = text
            else:
                try:
                    x = float(text)
                except ValueError:
                    raise TableError("%s line %d: %s = %r is not a number" % (path, n, name, text))
                if not math.isfinite(x):
                    raise TableError("%s line %d: %s is not finite" % (path, n, name))
                row[name] = x
        rows.append(row)
    return rows


GMID_COLUMNS = ["corner", "l_um", "vds", "vgs", "id_per_w", "gm_id", "cgg_per_w"]
FO4_COLUMNS = ["corner", "tphl_ps", "tplh_ps", "fo4_ps", "cin_ff"]
ION_COLUMNS = ["corner", "type", "l_um", "ion_per_w", "ioff_per_w", "ilin_per_w", "vds_lin"]


class Tables:
    """The sizing tables of one directory, read on first use."""

    def __init__(self, directory):
        self.dir = directory
        self._cache = {}

    def _get(self, name, columns):
        if name not in self._cache:
            self._cache[name] = read_table(os.path.join(self.dir, name), columns)
        return self._cache[name]

    @staticmethod
    def _pick(rows, what, **keys):
        corner = keys.get("corner")
        if corner is not None and not any(r["corner"] == corner for r in rows):
            raise TableError("corner %r is not in the %s table" % (corner, what))
        out = []
        for r in rows:
            if all((abs(r[k] - v) < 1e-9) if isinstance(v, float) else r[k] == v
                   for k, v in keys.items()):
                out.append(r)
        if not out:
            raise TableError("no %s row for %s" % (what, keys))
        return out

    def ion(self, corner, typ, l_um):
        """Row of ion.csv: ion_per_w (A/um at VGS = VDS = VDD), ioff_per_w (VGS = 0,
        VDS = VDD), ilin_per_w (VGS = VDD, VDS = vds_lin)."""
        return self._pick(self._get("ion.csv", ION_COLUMNS), "ion",
                          corner=corner, type=typ, l_um=float(l_um))[0]

    def r_on(self, corner, typ, l_um, w_um):
        """Linear-region on-resistance (ohm) of a W x L device at VGS = VDD."""
        r = self.ion(corner, typ, l_um)
        return r["vds_lin"] / (r["ilin_per_w"] * w_um)

    def fo4(self, corner):
        return self._pick(self._get("fo4.csv", FO4_COLUMNS), "fo4", corner=corner)[0]

    def gmid(self, typ, corner, l_um, vds):
        """Sweep of one device: dict of arrays vgs, id_per_w, gm_id, cgg_per_w at the
        stored VDS nearest to `vds`."""
        rows = self._pick(self._get("gmid_%smos.csv" % typ, GMID_COLUMNS), "gmid",
                          corner=corner, l_um=float(l_um))
        vds_set = sorted({r["vds"] for r in rows})
        near = min(vds_set, key=lambda x: abs(x - vds))
        if abs(near - vds) > 0.02:
            raise TableError("no gmid sweep at vds=%g for %s %s L=%g" % (vds, typ, corner, l_um))
        rows = sorted((r for r in rows if r["vds"] == near), key=lambda r: r["vgs"])
        return {k: np.array([r[k] for r in rows]) for k in ("vgs", "id_per_w", "gm_id", "cgg_per_w")}

    def cgg_mean(self, typ, corner, l_um, vds):
        """Charge-equivalent gate capacitance per um (F/um): mean of cgg over the
        VGS sweep from 0 to VDD, i.e. Q(VDD)/VDD."""
        s = self.gmid(typ, corner, l_um, vds)
        v, c = s["vgs"], s["cgg_per_w"]
        return float(np.sum(0.5 * (c[1:] + c[:-1]) * np.diff(v)) / (v[-1] - v[0]))

    def id_vds(self, typ, corner, l_um, vdd, vds):
        """ID/W (A/um) at VGS = VDD for 0 <= VDS <= VDD, piecewise linear through the
        stored points VDS = 0, vds_lin (ion.csv), VDD/2 (gm/ID sweep) and VDD (ion.csv)."""
        if not 0 <= vds <= vdd + 1e-9:
            raise TableError("vds %g outside 0..%g" % (vds, vdd))
        r = self.ion(corner, typ + "mos", l_um)
        half = self.gmid(typ, corner, l_um, vdd / 2)
        if abs(half["vgs"][-1] - vdd) > 1e-6:
            raise TableError("gm/ID sweep at %s does not reach VGS = %g" % (corner, vdd))
        x = [0.0, r["vds_lin"], vdd / 2, vdd]
        y = [0.0, r["ilin_per_w"], half["id_per_w"][-1], r["ion_per_w"]]
        return float(np.interp(vds, x, y))
