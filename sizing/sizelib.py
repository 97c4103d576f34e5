# ----------------------------------------------------------------------
#  sizelib.py      Shared tables, corners and report of sizing
# ----------------------------------------------------------------------
"""Shared helper of the sizing scripts: tables, corners, the printed table, exit code.

Each script prints rows of: item, first cut, what its rule gives, the target, and the
figure that set it; a row whose target is missed is marked MISS and the script exits 1.
A table that is missing or broken exits 2 (never a pass).
"""
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from sizing import measure  # noqa: E402
from sizing.tables import KIT, load_corners  # noqa: E402


class Sizing:
    def __init__(self, block, about):
        ap = argparse.ArgumentParser(description="%s: %s" % (block, about))
        ap.add_argument("--tables", default=os.path.join(ROOT, "sizing"),
                        help="folder of the sizing tables (default sizing/)")
        self.args = ap.parse_args()
        self.block = block
        self.t = measure.Tables(self.args.tables)
        self.corners = {c["name"]: c for c in load_corners()}
        self.misses = []
        print("%s: %s" % (block, about))
        print("%-34s %12s %12s %14s  %s" % ("item", "first cut", "rule gives", "target", "figure that set it"))

    def vdd(self, corner):
        return self.corners[corner]["vdd"]

    def row(self, item, first_cut, rule, target="", figure="", ok=None):
        mark = "" if ok is None else ("ok" if ok else "MISS")
        print("%-34s %12s %12s %14s  %s %s" % (item, first_cut, rule, target, figure, mark))
        if ok is False:
            self.misses.append(item.strip())

    def note(self, text):
        print("  note: " + text)

    def finish(self):
        if self.misses:
            print("%s: target missed: %s" % (self.block, "; ".join(self.misses)))
            return 1
        print("%s: all targets met" % self.block)
        return 0


def main(fn):
    """Run a sizing script; a table or measurement error exits 2."""
    try:
        sys.exit(fn())
    except (measure.TableError, measure.MeasureError, KeyError) as e:
        print("sizing error: %s" % e, file=sys.stderr)
        sys.exit(2)


# ---- kit figures read from the model files ----

def _product(expr):
    """Value of a product of plain numbers, e.g. '1.1*1.5E-15'."""
    x = 1.0
    for f in expr.split("*"):
        x *= float(f)
    return x


def cmim_figures(corner_cap="typ"):
    """(area F/um^2, fringe F/um) of cap_cmim at a cap corner (typ, wcs, bcs), read from
    the kit's cornerCAP.lib (cap_carea) and capacitors_mod.lib (CJSW of cmim_core).
    In cap_cmim, l and w are divided by sf = 1e-6, so CJ is per um^2 and CJSW per um."""
    models = os.path.join(KIT, "libs.tech", "ngspice", "models")
    with open(os.path.join(models, "cornerCAP.lib")) as f:
        text = f.read()
    m = re.search(r"^\.LIB cap_%s\s*\n\.param cap_carea\s*=\s*([0-9.eE*+-]+)" % corner_cap, text, re.M)
    if not m:
        raise measure.TableError("cap_carea for cap_%s not found in cornerCAP.lib" % corner_cap)
    area = _product(m.group(1))
    with open(os.path.join(models, "capacitors_mod.lib")) as f:
        text = f.read()
    m = re.search(r"\.model cmim_core C \(.*CJSW=([0-9.eE+-]+)", text)
    if not m:
        raise measure.TableError("CJSW of cmim_core not found in capacitors_mod.lib")
    return area, float(m.group(1))


def square_side(c, area, fringe):
    """Side (um) of a square cap of capacitance c: area*s^2 + fringe*4*s = c."""
    return (-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * c)) / (2 * area)
