# ----------------------------------------------------------------------
#  margins.py     Butterfly noise margin and write trip point
# ----------------------------------------------------------------------
import numpy as np

from model.waves import crossing


def butterfly_snm(forced, left, right):
    """Seevinck's rotation on one cell's curves: Q = left(QB forced) and QB = right(Q
    forced), both sampled on `forced`. The diagonal between the curves along lines of
    slope 1, at every breakpoint of either, gives each lobe's square; the smaller lobe's
    side is the SNM (negative where a lobe is missing)."""
    forced = np.asarray(forced, dtype=float)
    root = np.sqrt(2.0)

    # plane x = V(Q), y = V(QB); rotated w = (y - x)/sqrt2 across, z = (x + y)/sqrt2 along
    w_a = (forced - np.asarray(left)) / root
    z_a = (forced + np.asarray(left)) / root
    w_b = (np.asarray(right) - forced) / root
    z_b = (np.asarray(right) + forced) / root
    order_a, order_b = np.argsort(w_a), np.argsort(w_b)
    w_a, z_a, w_b, z_b = w_a[order_a], z_a[order_a], w_b[order_b], z_b[order_b]

    low, high = max(w_a[0], w_b[0]), min(w_a[-1], w_b[-1])
    w = np.union1d(w_a, w_b)
    w = w[(w >= low) & (w <= high)]
    if w.size < 3:
        raise ValueError("butterfly curves do not overlap")
    diagonal = np.interp(w, w_a, z_a) - np.interp(w, w_b, z_b)
    return float(min(diagonal.max(), (-diagonal).max()) / root)


def write_trip(time, bitline, q, qb):
    """Bit-line voltage at which Q - QB first falls through zero."""
    flip = crossing(time, np.asarray(q) - np.asarray(qb), 0.0, "fall")
    return float(np.interp(flip, time, bitline))
