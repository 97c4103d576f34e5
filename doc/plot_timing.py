# ----------------------------------------------------------------------------
# plot_timing.py: datasheet timing diagram from a macro run
# ----------------------------------------------------------------------------
"""Timing diagram of the datasheet, drawn from one macro bench run.

    python3 doc/plot_timing.py RUN_FOLDER OUT.png --run NAME

RUN_FOLDER is a `signoff sim ... macro` or `signoff run` run folder of benches/macro.sp
(macro_waves.txt). The left half shows writes and reads at 100 MHz, the right half a
power-down (S0 to S2) and a wake (E0 to E3, with the first read). Inputs EN, WE and A
are drawn from the bench's pattern; every other trace is the simulated node.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import macro_pattern as mp  # noqa: E402
import macro_post as post  # noqa: E402

NEEDED = ["time", "clk", "pd", "ready", "xs.wlen", "xs.sae", "xs.kick", "q0", "xs.vddp"]


def load(folder):
    names, rows = post.read_table(Path(folder) / "macro_waves.txt")
    w = post.waves(names, rows)
    missing = [n for n in NEEDED + [f"xs.wl{r}" for r in range(mp.WORDS)] if n not in w]
    if missing:
        raise SystemExit(f"plot_timing: {folder}/macro_waves.txt lacks {', '.join(missing)}")
    return w


def pattern_trace(cyc, key, t):
    """Logic level of a pattern input at times t (changes at the falling edge)."""
    out = np.zeros_like(t)
    for i in range(len(cyc)):
        t_change = mp.change_time(cyc, i, key) if i else -1.0
        out[t >= t_change] = cyc[i][key]
    return out


def draw(ax, t, w, cyc, t0, t1, title, edge_names=()):
    sel = (t >= t0) & (t <= t1)
    tt = t[sel] * 1e9
    vdd = float(w["vsup"][0]) if "vsup" in w else float(np.max(w["clk"]))
    word_lines = np.max(np.vstack([w[f"xs.wl{r}"] for r in range(mp.WORDS)]), axis=0)
    rows = [
        ("CLK", w["clk"] / vdd),
        ("PD", w["pd"] / vdd),
        ("EN", pattern_trace(cyc, "en", t)),
        ("WE", pattern_trace(cyc, "we", t)),
        ("A", None),
        ("READY", w["ready"] / vdd),
        ("WL (any)", word_lines / vdd),
        ("SAE", w["xs.sae"] / vdd),
        ("KICK", w["xs.kick"] / vdd),
        ("Q0", w["q0"] / vdd),
        ("VDDP", w["xs.vddp"] / vdd),
    ]
    for k, (label, y) in enumerate(rows):
        base = (len(rows) - 1 - k) * 1.4
        ax.text(t0 * 1e9 - 0.5, base + 0.4, label, ha="right", va="center", fontsize=7)
        if y is not None:
            ax.plot(tt, base + y[sel], lw=1.0, color="black" if label in ("EN", "WE") else "C0")
            continue

        # address bus: value of each accepted access, from the falling edge before it
        for i, c in enumerate(cyc):
            t_from = mp.T0 + i * mp.PERIOD - mp.PERIOD / 2
            if not c["en"] or t_from + mp.PERIOD < t0 or t_from > t1:
                continue
            a, b = max(t_from, t0) * 1e9, min(t_from + mp.PERIOD, t1) * 1e9
            ax.plot([a, b], [base + 0.8, base + 0.8], color="black", lw=0.8)
            ax.plot([a, b], [base, base], color="black", lw=0.8)
            if b - a > 3:
                ax.text((a + b) / 2, base + 0.4, str(c["a"]), fontsize=6, ha="center", va="center")

    for i in range(len(cyc)):
        te = mp.T0 + i * mp.PERIOD
        if t0 <= te <= t1:
            ax.axvline(te * 1e9, color="grey", lw=0.4, alpha=0.5)
    for i, name in edge_names:
        ax.text((mp.T0 + i * mp.PERIOD) * 1e9, len(rows) * 1.4 - 0.3, name, fontsize=6, ha="center")
    ax.set_xlim(t0 * 1e9, t1 * 1e9)
    ax.set_yticks([])
    ax.set_xlabel("time (ns)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(title, fontsize=8)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="name of the run, printed in the title")
    args = ap.parse_args(argv[1:])
    w = load(args.folder)
    p = mp.ci_pattern()
    cyc, t = p.cyc, w["time"]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 5), dpi=100,
                                      gridspec_kw={"width_ratios": [5, 9]})
    a = p.marks["active"]
    draw(left, t, w, cyc, mp.T0 + (a - 1.5) * mp.PERIOD, mp.T0 + (a + 3.5) * mp.PERIOD,
         "write, read, write, read at 100 MHz")
    s0 = p.marks["s0"]
    draw(right, t, w, cyc, mp.T0 + (s0 - 0.5) * mp.PERIOD, mp.T0 + (s0 + 8.5) * mp.PERIOD,
         "power-down at S0 (a write), wake at E0, first read at E3",
         [(s0 + k, n) for k, n in enumerate(["S0", "S1", "S2", "", "E0", "E1", "E2", "E3"]) if n])
    fig.suptitle(f"sevnblram timing, {args.run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
