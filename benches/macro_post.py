# ----------------------------------------------------------------------------
# macro_post.py: bit errors, standby, word-line glitch, WLEN pulses
# ----------------------------------------------------------------------------
"""Figures of the whole-macro bench from the files that benches/macro.sp writes into
its run folder ($SIGNOFF_DIR):

- macro_samples.txt, every vector at every cycle end: bit_errors counts each storage
  node (xs.xcB.xbW_q, bit B of word W) and each Q pin that differs from
  macro_pattern's expected contents, against half the supply at that sample.
- macro_waves.txt, a few vectors at the simulator's own time points:
  i_standby_ua is the mean VDD current over the standby window (whole clock periods
  with the clock stopped at the pin, ending before PD falls), split into its leakage
  part (the mean over the quiet stretch of each half period, from 2 ns after a CLK
  edge to the next edge) and its clock part (the rest); wl_glitch_mv is the highest
  voltage of any word line in a cycle that does not select it; wlen_pulse_errors counts
  the cycles whose number of WLEN pulses is not one in an access and zero otherwise;
  i_pd_held_ua is the highest 1 us mean of the VDD current in the power-down that the
  CI pattern ends with, over windows that start from 0.5 us after S2's rising edge, a
  period apart, up to the run's end (the march has no such power-down, and no figure).

A missing, short or garbled file is an error, never a zero.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import macro_pattern as mp  # noqa: E402

NODE = re.compile(r"^(?:v\()?xs\.xc(\d+)\.xb(\d+)_q\)?$")
QPIN = re.compile(r"^(?:v\()?q(\d+)\)?$")
WLINE = re.compile(r"^(?:v\()?xs\.wl(\d+)\)?$")

# quiet stretch of each half period: from this long after a CLK edge to the next edge
QUIET_AFTER_EDGE = 2e-9

# A WLEN pulse starts where WLEN rises above half VDDP plus this fraction of VDD, and
# the next one can start only after WLEN has fallen below half VDDP minus it, so that
# ringing near the threshold is not counted twice. The band also keeps out the bump of
# the rail's ramp at E0 (typ: WLEN 0.36 V against half VDDP at 0.31 V).
WLEN_HYSTERESIS = 0.10


class SampleError(Exception):
    pass


def read_table(path):
    """Header of vector names and the rows of numbers under it."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SampleError(f"{path}: no samples")
    names = [n.lower() for n in lines[0].split()]
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise SampleError(f"{path}:{n}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise SampleError(f"{path}:{n}: {exc}") from None
    return names, rows


read_samples = read_table


def column(names, *aliases):
    for a in aliases:
        if a in names:
            return names.index(a)
    raise SampleError(f"no column {aliases[0]}")


# ---- bit errors ----

def columns(names):
    """Map (bit, word) -> column of the storage nodes, bit -> column of the Q pins."""
    nodes, qpins = {}, {}
    for i, n in enumerate(names):
        m = NODE.match(n)
        if m:
            nodes[(int(m.group(1)), int(m.group(2)))] = i
            continue
        m = QPIN.match(n)
        if m:
            qpins[int(m.group(1))] = i
    want = {(b, w) for b in range(mp.BITS) for w in range(mp.WORDS)}
    if set(nodes) != want:
        raise SampleError(f"storage nodes: {len(want - set(nodes))} missing")
    if set(qpins) != set(range(mp.BITS)):
        raise SampleError(f"Q pins: {sorted(set(range(mp.BITS)) - set(qpins))} missing")
    return nodes, qpins, column(names, "time"), column(names, "vsup", "v(vsup)")


def count_errors(names, rows, cyc, period=mp.PERIOD):
    """Wrong storage nodes and Q bits summed over every sample (k = 1 .. number of cycles)."""
    exp = mp.expected(cyc)
    nodes, qpins, tcol, vcol = columns([n.lower() for n in names])
    by_k = {}
    for r in rows:
        k = round(r[tcol] / period)
        if abs(r[tcol] - k * period) < period * 1e-3:
            by_k[k] = r
    missing = [k for k in range(1, len(cyc) + 1) if k not in by_k]
    if missing:
        raise SampleError(f"samples missing at cycle ends {missing[:5]}")
    errors = []
    for k in range(1, len(cyc) + 1):
        r = by_k[k]
        half = r[vcol] / 2
        if not half > 0.2:
            raise SampleError(f"sample {k}: supply {r[vcol]} V")
        mem, q = exp[k - 1]
        for (b, w), col in nodes.items():
            if (r[col] > half) != bool((mem[w] >> b) & 1):
                errors.append((k, f"word {w} bit {b}"))
        for b, col in qpins.items():
            if (r[col] > half) != bool((q >> b) & 1):
                errors.append((k, f"Q{b}"))
    return errors


# ---- waves ----

def waves(names, rows):
    """Arrays by lower-case vector name without v(...), time first and increasing."""
    a = np.array(rows, dtype=float)
    out = {}
    for i, n in enumerate(names):
        key = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out[key] = a[:, i]
    if "time" not in out:
        raise SampleError("no column time")
    t = out["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise SampleError("time is not increasing")
    return out


def average(t, y, t0, t1):
    """Mean of y over [t0, t1], trapezoidal on the simulator's points."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise SampleError(f"window {t0:.4g} .. {t1:.4g} s outside the run {t[0]:.4g} .. {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def standby_split(t, i_supply, t_from, t_to, period=mp.PERIOD, t0=mp.T0, duty=0.5):
    """(total, clock part, leakage part) of the mean supply current over [t_from, t_to],
    in A, positive when the macro draws current. The window must hold whole periods
    and start at a rising CLK edge (t0 + k * period); each falls duty x period later."""
    high = duty * period
    if min(high, period - high) <= QUIET_AFTER_EDGE:
        raise SampleError(f"clock phases of {high * 1e9:.2f} and {(period - high) * 1e9:.2f} ns "
                          f"leave no quiet stretch after {QUIET_AFTER_EDGE * 1e9:.1f} ns")
    n = (t_to - t_from) / period
    k = (t_from - t0) / period
    if n < 1 - 1e-6 or abs(n - round(n)) > 1e-6 or abs(k - round(k)) > 1e-6:
        raise SampleError("standby window is not whole clock periods from a rising CLK edge")
    draw = -np.asarray(i_supply)
    total = average(t, draw, t_from, t_to)
    quiet = []
    for c in range(round(n)):
        rise = t_from + c * period
        quiet.append(average(t, draw, rise + QUIET_AFTER_EDGE, rise + high))
        quiet.append(average(t, draw, rise + high + QUIET_AFTER_EDGE, rise + period))
    leak = float(np.mean(quiet))
    return total, total - leak, leak


def pd_held_peak(t, i_supply, t_s2, t_end, start=mp.PD_WINDOW_FROM, span=mp.PD_MEAN_SPAN,
                 step=mp.PERIOD):
    """(highest mean, its window's start after t_s2) of the supply current drawn over
    windows span long that start at t_s2 + start, then every step, while they end by
    t_end. Positive when the macro draws current."""
    first = t_s2 + start
    n = int(np.floor((t_end - span - first) / step * (1 + 1e-9))) + 1
    if n < 1:
        raise SampleError(f"power-down from {t_s2:.4g} s to {t_end:.4g} s holds no {span * 1e6:g} us window "
                          f"from {start * 1e6:g} us after S2")
    draw = -np.asarray(i_supply)
    best = (-np.inf, None)
    for k in range(n):
        a = first + k * step
        m = average(t, draw, a, a + span)
        if m > best[0]:
            best = (m, a - t_s2)
    return best


def wl_glitch(t, wl, cyc, period=mp.PERIOD, t0=mp.T0):
    """(highest voltage, word line, cycle) over every word line in every cycle that does
    not select it. Cycle c runs from its rising edge t0 + c * period to the next; its
    values are the time points inside it and the lines at its two ends, so that a cycle
    of the held power-down that one long step spans still counts."""
    if set(wl) != set(range(mp.WORDS)):
        raise SampleError(f"word lines {sorted(set(range(mp.WORDS)) - set(wl))} missing")
    sel = mp.selected(cyc)
    worst = (-np.inf, None, None)
    for c in range(len(cyc)):
        a, b = t0 + c * period, min(t0 + (c + 1) * period, t[-1])
        if not a < b:
            raise SampleError(f"waves end at {t[-1]:.4g} s, before cycle {c} starts")
        inside = (t >= a) & (t < b)
        for w in range(mp.WORDS):
            if w == sel[c]:
                continue
            v = float(max(np.max(wl[w][inside], initial=-np.inf), np.interp(a, t, wl[w]), np.interp(b, t, wl[w])))
            if v > worst[0]:
                worst = (v, w, c)
    return worst


def wlen_pulses(t, wlen, vddp, vdd, cyc, period=mp.PERIOD, t0=mp.T0):
    """WLEN pulses started in each cycle. Cycle c runs from its rising edge
    t0 + c * period to the next; cycle 0 also takes the run's start."""
    t_end = t0 + len(cyc) * period
    if t[-1] < t_end - period * 1e-3:
        raise SampleError(f"waves end at {t[-1]:.4g} s, before the last cycle's end {t_end:.4g} s")
    band = WLEN_HYSTERESIS * np.asarray(vdd)
    upper = np.asarray(vddp) / 2 + band
    lower = np.asarray(vddp) / 2 - band
    wlen = np.asarray(wlen)
    count = [0] * len(cyc)
    high = wlen[0] > vddp[0] / 2
    for i in range(len(t)):
        if not high and wlen[i] > upper[i]:
            high = True
            c = max(0, int(np.floor((t[i] - t0) / period)))
            if c < len(cyc):
                count[c] += 1
        elif high and wlen[i] < lower[i]:
            high = False
    return count


def wlen_errors(count, cyc):
    """(cycle, kind, pulses, expected) of every cycle whose count is wrong."""
    access = set(mp.accesses(cyc))
    out = []
    for c, n in enumerate(count):
        want = 1 if c in access else 0
        if n != want:
            out.append((c, mp.kind(cyc[c]), n, want))
    return out


def wave_figures(w, cyc, marks, duty=0.5):
    for key in ("vsup", "i(vsup)", "xs.wlen", "xs.vddp"):
        if key not in w:
            raise SampleError(f"no column {key}")
    t = w["time"]
    wl = {int(WLINE.match(k).group(1)): v for k, v in w.items() if WLINE.match(k)}
    stb = standby_split(t, w["i(vsup)"], mp.T0 + marks["standby"] * mp.PERIOD,
                        mp.T0 + marks["standby_end"] * mp.PERIOD, duty=duty)
    glitch = wl_glitch(t, wl, cyc)
    pulses = wlen_errors(wlen_pulses(t, w["xs.wlen"], w["xs.vddp"], w["vsup"], cyc), cyc)
    held = None
    if "pd_s2" in marks:
        t_s2 = mp.T0 + marks["pd_s2"] * mp.PERIOD
        held = pd_held_peak(t, w["i(vsup)"], t_s2, mp.T0 + len(cyc) * mp.PERIOD)
        held += (float(np.interp(t_s2 + held[1], t, w["xs.vddp"])),)
    return stb, glitch, pulses, held


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--march", action="store_true", help="the full march's pattern")
    ap.add_argument("--duty", type=float, default=0.5, help="clock high time over the period")
    args = ap.parse_args(argv[1:])
    p = mp.march_pattern() if args.march else mp.ci_pattern()
    folder = Path(args.folder)
    try:
        names, rows = read_table(folder / "macro_samples.txt")
        errors = count_errors(names, rows, p.cyc)
        wnames, wrows = read_table(folder / "macro_waves.txt")
        (total, clock, leak), (vmax, line, cyc_no), pulses, held = wave_figures(
            waves(wnames, wrows), p.cyc, p.marks, args.duty)
    except SampleError as exc:
        print(f"macro_post: {exc}", file=sys.stderr)
        return 1
    for k, what in errors[:20]:
        print(f"macro_post: sample {k} (cycle {k - 1}): {what} wrong")
    print(f"bit_errors = {len(errors)}")
    print(f"i_standby_ua = {total * 1e6:.4f}")
    print(f"i_standby_clock_ua = {clock * 1e6:.4f}")
    print(f"i_standby_leak_ua = {leak * 1e6:.4f}")
    print(f"macro_post: highest unselected word line: WL{line} in cycle {cyc_no}")
    print(f"wl_glitch_mv = {vmax * 1e3:.2f}")
    for c, what, n, want in pulses:
        print(f"macro_post: cycle {c} ({what}): {n} WLEN pulses, {want} expected")
    print(f"wlen_pulse_errors = {len(pulses)}")
    if held is not None:
        peak, at, vddp = held
        print(f"macro_post: power-down after a read: highest 1 us mean from {at * 1e6:.2f} us after S2, "
              f"VDDP {vddp:.3f} V there")
        print(f"i_pd_held_ua = {peak * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
