"""Plots for the datasheet and the review table from a macro bench run folder.

    python3 doc/plot_waves.py RUN_FOLDER NAME

RUN_FOLDER is a `signoff sim ... macro --corner C` run folder (it holds macro_waves.txt,
written by benches/macro.sp at full resolution). Writes doc/NAME_e3.png (precharge
release against the word line at the first access after wake, design review R8) and
doc/NAME_write_end.png (word line, WLOFF, precharge and the negative bit-line at the
end of a write, design review R9). Needs matplotlib.
"""
import sys
from pathlib import Path

import numpy as np

# the vectors benches/macro.sp writes, in its order (wrdata: time and value pairs)
VECTORS = ["clk", "clkg", "wl0", "wl15", "wlen", "wloff", "pch_n", "pch_force", "sae",
           "kick", "nbl", "bl", "blb", "vddp", "q0"]
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro_pattern as mp  # noqa: E402


def load(folder):
    path = Path(folder) / "macro_waves.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(VECTORS):
        raise SystemExit(f"{path}: expected {2 * len(VECTORS)} columns, found {data.shape}")
    t = data[:, 0]
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(VECTORS)}


def window(t, w, t0, t1, names, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    for name, label in names:
        ax.plot(t[sel] * 1e9, w[name][sel], label=label, lw=1.2)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3, loc="best")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, name = argv[1], argv[2]
    t, w = load(folder)
    cyc = mp.cycles()
    e3 = mp.T0 + mp.FIRST_READ_CYCLE * mp.PERIOD
    window(t, w, e3 - 12e-9, e3 + 4e-9,
           [("clk", "CLK"), ("pch_force", "PCH_FORCE"), ("pch_n", "PCH_N"), ("wl15", "WL15"),
            ("sae", "SAE"), ("q0", "Q0")],
           f"{name}: E2 and the first read after wake (E3), column 0", f"doc/{name}_e3.png")
    wr = [i for i in mp.writes(cyc) if cyc[i]["a"] == 0][0]
    te = mp.T0 + wr * mp.PERIOD
    window(t, w, te + 4e-9, te + 7e-9,
           [("clk", "CLK"), ("wl0", "WL0"), ("wloff", "WLOFF"), ("pch_n", "PCH_N"),
            ("nbl", "NBL col 0"), ("bl", "BL col 0"), ("blb", "BLB col 0")],
           f"{name}: end of the write of word 0", f"doc/{name}_write_end.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
