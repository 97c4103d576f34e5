#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  column_rw_plot.py    Write and read waves of the column_rw bench
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column_rw_post as post  # noqa: E402

NS = 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a column_rw run")
    parser.add_argument("waves", help="column_rw_waves.txt of one run")
    parser.add_argument("-o", "--output", default="doc/column_rw.png")
    parser.add_argument("--title", default="column_rw")
    arguments = parser.parse_args(argv)

    try:
        waves = post.read_waves(arguments.waves)
    except post.WaveError as error:
        print(f"column_rw_plot: {error}", file=sys.stderr)
        return 1
    time = waves["time"] / NS
    nbl = next((n for n in ("xcol.xwd.nbl", "xcol.xwd_nbl") if n in waves), None)

    # first write (row 0, data 0) and first read (row 0)
    write_edge = (post.FIRST_EDGE + post.WRITES[0][0] * post.PERIOD) / NS
    read_edge = (post.FIRST_EDGE + post.READS[0][0] * post.PERIOD) / NS
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col",
                                gridspec_kw={"height_ratios": [1, 1.3]})

    for column, (edge, label, span) in enumerate(((write_edge, "write 0, row 0", 3.5),
                                                  (read_edge, "read, row 0", 3.0))):
        window = (time > edge - 0.2) & (time < edge + span)
        top, bottom = axes[0, column], axes[1, column]
        names = ["clkg", "wl0", "kick"] if column == 0 else ["clkg", "wl0", "sae"]
        for name in names:
            top.plot(time[window] - edge, waves[name][window], label=name.upper())
        top.set_title(label)
        top.legend(loc="right", fontsize=8)
        top.set_ylabel("V")

        for name, text in (("xcol.bl", "BL"), ("xcol.blb", "BLB")):
            bottom.plot(time[window] - edge, waves[name][window], label=text)
        if column == 0 and nbl:
            bottom.plot(time[window] - edge, waves[nbl][window], label="NBL", linestyle="--")
        if column == 1:
            for name in ("so", "so_n"):
                bottom.plot(time[window] - edge, waves[name][window], label=name.upper(), linewidth=0.8)
        bottom.legend(loc="right", fontsize=8)
        bottom.set_xlabel("time after the clock edge (ns)")
        bottom.set_ylabel("V")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)

    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
