# ----------------------------------------------------------------------------
# plot_waves.py: datasheet plots and read-path times from a macro run
# ----------------------------------------------------------------------------
"""Plots for the datasheet from a macro bench run folder, and the read path's times.

    python3 doc/plot_waves.py RUN_FOLDER NAME [--no-plots]

RUN_FOLDER is a `signoff sim ... macro --corner C` run folder (it holds macro_waves.txt,
written by benches/macro.sp at the simulator's time points). Prints, for the read of
row 15 after the first writes, the CLKG edge (10-90 %) and the times from the CLK pin's
rising edge to CLKG, precharge off (PCH_N at half VDDP), a 120 mV split on column 0,
SAE and Q0 at half supply, with the split at SAE. Writes doc/read_timing_NAME.png
(CLKG, WLEN, column 0's bit-lines and SAE in that read), doc/NAME_e3.png (E2's forced
precharge and the first read after wake) and doc/NAME_write_end.png (end of the write
of word 0). Needs matplotlib for the plots.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import macro_pattern as mp  # noqa: E402
import macro_post as post  # noqa: E402

SPLIT = 0.120


def load(folder):
    names, rows = post.read_table(Path(folder) / "macro_waves.txt")
    return post.waves(names, rows)


def crossing(t, y, level, t_from, rising=True):
    """First time after t_from at which y crosses level in the given sense."""
    sel = t >= t_from
    tt, yy = t[sel], y[sel]
    above = yy > level if rising else yy < level
    idx = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(idx):
        raise SystemExit(f"plot_waves: no crossing of {level:.3f} V after {t_from * 1e9:.2f} ns")
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def read_times(w, cycle):
    """Times of the read path in one read cycle, in seconds after the CLK pin's edge."""
    t = w["time"]
    vdd = float(w["vsup"][0])
    vddp = float(np.interp(mp.T0 + cycle * mp.PERIOD, t, w["xs.vddp"]))
    te = mp.T0 + cycle * mp.PERIOD - 1e-9
    tclk = crossing(t, w["clk"], vdd / 2, te)
    out = {"clk": tclk}
    out["clkg_10"] = crossing(t, w["xs.clkg"], 0.1 * vdd, te)
    out["clkg_90"] = crossing(t, w["xs.clkg"], 0.9 * vdd, te)
    out["clkg"] = crossing(t, w["xs.clkg"], vdd / 2, te)
    out["pch_off"] = crossing(t, w["xs.pch_n"], vddp / 2, te)
    out["wlen"] = crossing(t, w["xs.wlen"], vddp / 2, te)
    split = np.abs(w["xs.xc0.bl"] - w["xs.xc0.blb"])
    out["split"] = crossing(t, split, SPLIT, tclk)
    out["sae"] = crossing(t, w["xs.sae"], vddp / 2, tclk)
    out["q"] = crossing(t, w["q0"], vdd / 2, tclk, rising=bool(w["q0"][t > tclk][0] < vdd / 2))
    out["split_at_sae"] = float(np.interp(out["sae"], t, split))
    return out


def report(w, cycle, name):
    r = read_times(w, cycle)
    c = r["clk"]
    print(f"{name}: read of row {mp.ci_pattern().cyc[cycle]['a']} in cycle {cycle}, times after the CLK pin's edge")
    print(f"  CLKG edge 10-90 %      {(r['clkg_90'] - r['clkg_10']) * 1e9:6.3f} ns")
    for key, label in (("clkg", "CLKG at half VDD"), ("pch_off", "precharge off"), ("wlen", "WLEN"),
                       ("split", "split 120 mV"), ("sae", "SAE"), ("q", "Q0")):
        print(f"  {label:22s} {(r[key] - c) * 1e9:6.3f} ns")
    print(f"  split at SAE           {r['split_at_sae'] * 1e3:6.1f} mV")
    return r


def window(t, w, t0, t1, names, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for key, label in names:
        ax.plot(t[sel] * 1e9, w[key][sel], label=label, lw=1.2)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="best")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("name")
    ap.add_argument("--no-plots", action="store_true")
    args = ap.parse_args(argv[1:])
    w = load(args.folder)
    p = mp.ci_pattern()
    cyc = p.cyc
    read = [i for i in mp.reads(cyc) if i > p.marks["first_read"]][0]
    report(w, read, args.name)
    if args.no_plots:
        return 0
    t = w["time"]
    te = mp.T0 + read * mp.PERIOD
    window(t, w, te - 0.5e-9, te + 4e-9,
           [("clk", "CLK"), ("xs.clkg", "CLKG"), ("xs.wlen", "WLEN"), ("xs.xc0.bl", "BL col 0"),
            ("xs.xc0.blb", "BLB col 0"), ("xs.sae", "SAE"), ("q0", "Q0")],
           f"{args.name}: read of row {cyc[read]['a']}, column 0", HERE / f"read_timing_{args.name}.png")
    e3 = mp.T0 + p.marks["first_read"] * mp.PERIOD
    window(t, w, e3 - 12e-9, e3 + 4e-9,
           [("clk", "CLK"), ("xs.pch_force", "PCH_FORCE"), ("xs.pch_n", "PCH_N"), ("xs.wl15", "WL15"),
            ("xs.sae", "SAE"), ("q0", "Q0")],
           f"{args.name}: E2 and the first read after wake (E3), column 0", HERE / f"{args.name}_e3.png")
    wr = [i for i in mp.writes(cyc) if cyc[i]["a"] == 0][0]
    te = mp.T0 + wr * mp.PERIOD
    window(t, w, te + 4e-9, te + 7e-9,
           [("clk", "CLK"), ("xs.wl0", "WL0"), ("xs.wloff", "WLOFF"), ("xs.pch_n", "PCH_N"),
            ("xs.xc0.xwd_nbl", "NBL col 0"), ("xs.xc0.bl", "BL col 0"), ("xs.xc0.blb", "BLB col 0")],
           f"{args.name}: end of the write of word 0", HERE / f"{args.name}_write_end.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
