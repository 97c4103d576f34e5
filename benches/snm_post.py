#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  snm_post.py     Butterfly SNM from the curves of snm.sp
# ----------------------------------------------------------------------
"""Butterfly static noise margin of the bitcell from the curves that benches/snm.sp writes.

Method: the SNM is the side of the largest square that fits in the smaller lobe of
the butterfly formed by the two inverter transfer curves (P. Royer, "SRAM design
beyond 22 nm under variability, low power and radiation", doctoral thesis, Madrid
2015, section 2.2.1 "Stability metrics", after Seevinck, List and Lohstroh, "Static-
noise margin analysis of MOS SRAM cells", 1987). It is computed by Seevinck's
rotation: in the plane x = V(Q), y = V(QB) both curves are turned by 45 degrees,
w = (y - x)/sqrt(2) across the diagonal and z = (x + y)/sqrt(2) along it. For a fixed
w the two curves lie on one line of slope 1, and the distance d(w) between them along
that line is the diagonal of a square whose opposite corners touch the two curves.
The upper-left lobe (Q = 0 stored) is the largest d > 0, the lower-right lobe
(Q = 1) the largest -d; side = diagonal / sqrt(2). Both curves are piecewise linear
between samples, so d is evaluated at every breakpoint of either curve, which is
exact for the sampled curves.

When the curves cross only once (a cell that cannot hold one state) that lobe is
missing and its value is zero (the curves still meet at the remaining stable point),
or negative where they do not meet anywhere in the common range.

Inputs, in the run folder ($SIGNOFF_DIR, or the first argument): two columns each,
the forced node and the read node, forced node from 0 to VDD:
  snm_read_left.dat   QB forced, Q read   (WL = BL = BLB = VDD)
  snm_read_right.dat  Q forced, QB read
  snm_hold_left.dat   QB forced, Q read   (WL = 0)
  snm_hold_right.dat  Q forced, QB read
Prints read_snm_mv and hold_snm_mv. Exits non-zero on a missing, short or garbled file.
"""
import os
import sys

import numpy as np

SQRT2 = np.sqrt(2.0)
MIN_POINTS = 10


class CurveError(ValueError):
    """A transfer curve that cannot be used: missing, short, garbled or not an inverter."""


def load_curve(path):
    """Read a two-column curve (forced node, read node). Raises CurveError."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise CurveError(f"{path}: garbled ({err})") from err
    if data.ndim != 2 or data.shape[1] != 2:
        raise CurveError(f"{path}: expected 2 columns, found shape {data.shape}")
    if data.shape[0] < MIN_POINTS:
        raise CurveError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-finite values")
    forced, read = data[:, 0], data[:, 1]
    if not np.all(np.diff(forced) > 0):
        raise CurveError(f"{path}: forced node does not rise monotonically")
    return forced, read


def _rotated(x, y):
    """Curve in the rotated frame, sorted by w; requires w strictly monotonic."""
    w = (y - x) / SQRT2
    z = (x + y) / SQRT2
    dw = np.diff(w)
    if not (np.all(dw > 0) or np.all(dw < 0)):
        raise CurveError("curve is not single-valued in the rotated frame "
                         "(not an inverting transfer curve)")
    order = np.argsort(w)
    return w[order], z[order]


def lobes(left, right):
    """Sides of the largest squares in the two lobes, (upper-left, lower-right), in volts.

    left  = (v_qb forced, v_q read):  left inverter,  x = f_L(y)
    right = (v_q forced,  v_qb read): right inverter, y = f_R(x)
    """
    qb_f, q_r = left
    q_f, qb_r = right
    wl, zl = _rotated(q_r, qb_f)      # left curve: points (x = Q read, y = QB forced)
    wr, zr = _rotated(q_f, qb_r)      # right curve: points (x = Q forced, y = QB read)
    lo = max(wl[0], wr[0])
    hi = min(wl[-1], wr[-1])
    if not hi > lo:
        raise CurveError("curves share no range in the rotated frame")
    w = np.unique(np.concatenate([wl, wr, [lo, hi]]))
    w = w[(w >= lo) & (w <= hi)]
    d = np.interp(w, wr, zr) - np.interp(w, wl, zl)
    return float(np.max(d)) / SQRT2, float(np.max(-d)) / SQRT2


def butterfly_snm(left, right):
    """SNM in volts: the smaller of the two lobes' squares (negative if a lobe is missing)."""
    upper_left, lower_right = lobes(left, right)
    return min(upper_left, lower_right)


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("snm_post: no run folder ($SIGNOFF_DIR unset and no argument)", file=sys.stderr)
        return 2
    try:
        figures = {}
        for cond in ("read", "hold"):
            left = load_curve(os.path.join(run_dir, f"snm_{cond}_left.dat"))
            right = load_curve(os.path.join(run_dir, f"snm_{cond}_right.dat"))
            figures[cond] = butterfly_snm(left, right)
    except CurveError as err:
        print(f"snm_post: {err}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {figures['read'] * 1e3:.2f}")
    print(f"hold_snm_mv = {figures['hold'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
