#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  plot_butterfly.py    Generates doc/butterfly_fast.png from an snm run
# ----------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def curve(folder, name):
    path = folder / f"snm_{name}.dat"
    if not path.is_file():
        sys.exit(f"plot_butterfly: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10:
        sys.exit(f"plot_butterfly: {path} does not hold two columns of a sweep")
    return data[:, 0], data[:, 1]


def figure(folder, name):
    log = folder / "post.log"
    text = log.read_text() if log.is_file() else ""
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        sys.exit(f"plot_butterfly: {log} has no {name}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="butterfly curves of one snm run")
    parser.add_argument("run", help="run folder of benches/snm.sp (signoff sim --out DIR)")
    parser.add_argument("-o", "--output", default="doc/butterfly_fast.png")
    parser.add_argument("--title", default="Bitcell butterfly, fast (ff, 1.32 V, 85 C), no mismatch")
    args = parser.parse_args()
    folder = pathlib.Path(args.run)

    fig, ax = plt.subplots(figsize=(4.6, 4.4), dpi=110)
    for kind, style in (("read", "-"), ("hold", ":")):
        qb, q = curve(folder, f"{kind}_left")
        q2, qb2 = curve(folder, f"{kind}_right")
        snm = figure(folder, f"{kind}_snm_mv")
        ax.plot(qb, q, "C0" + style, lw=1.4, label=f"{kind}, SNM {snm:.1f} mV")
        ax.plot(qb2, q2, "C3" + style, lw=1.4)
    ax.set_xlabel("V(QB) [V]")
    ax.set_ylabel("V(Q) [V]")
    ax.set_title(args.title, fontsize=9)
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(args.output)


if __name__ == "__main__":
    main()
