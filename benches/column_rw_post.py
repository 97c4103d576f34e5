#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  column_rw_post.py    Figures of the column_rw bench from its waves
# ----------------------------------------------------------------------
"""A read counts as wrong when SO and SO_N do not resolve to the expected data, when SAE
does not rise, or when Q is not at the expected level at the end of the cycle.
"""
import os
import sys
from pathlib import Path

import numpy as np

FILE_NAME = "column_rw_waves.txt"

# ----------------------------------------------------------------------
#  Pattern of benches/column_rw.sp
# ----------------------------------------------------------------------
FIRST_EDGE = 2e-9
PERIOD     = 10e-9
WRITES     = [(1, 0, 0), (2, 15, 1), (5, 0, 1), (6, 15, 0)]    # cycle, row, data
READS      = [(3, 0, 0), (4, 15, 1), (7, 0, 1), (8, 15, 0)]
END        = FIRST_EDGE + 9 * PERIOD

REQUIRED = ["vio", "clkg", "sae", "so", "so_n", "q", "xcol.bl", "xcol.blb", "kick"]


class WaveError(Exception):
    pass


def bare(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no wave file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: no samples")

    names = [bare(n) for n in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    waves = {name: data[:, i] for i, name in enumerate(names)}
    if "time" not in waves:
        raise WaveError(f"{path}: no time column")
    missing = [n for n in REQUIRED if n not in waves]
    if missing:
        raise WaveError(f"{path}: missing {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    if waves["time"][-1] < END - 1e-12:
        raise WaveError(f"{path}: ends at {waves['time'][-1] * 1e9:.2f} ns, before {END * 1e9:.0f} ns")
    return waves


# ----------------------------------------------------------------------
#  Wave helpers
# ----------------------------------------------------------------------
def crossing(time, value, level, rising, start, stop):
    """First time in [start, stop] where value crosses level in the given direction."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    t = time[inside]
    v = value[inside] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def at(time, value, moment):
    return float(np.interp(moment, time, value))


def minimum(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(value[inside].min())


# ----------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------
def figures(waves):
    time = waves["time"]
    supply = float(np.median(waves["vio"]))
    half = supply / 2

    depths = []
    for cycle, _, _ in WRITES:
        start = FIRST_EDGE + cycle * PERIOD
        stop = start + PERIOD
        depths.append(min(minimum(time, waves["xcol.bl"], start, stop),
                          minimum(time, waves["xcol.blb"], start, stop)))

    errors = 0
    read_times = []
    splits = []
    reads = []
    for cycle, row, expected in READS:
        edge = FIRST_EDGE + cycle * PERIOD
        stop = edge + PERIOD - 0.2e-9
        t_clkg = crossing(time, waves["clkg"], half, True, edge - 1e-9, edge + 5e-9)
        t_sae = crossing(time, waves["sae"], half, True, edge - 1e-9, edge + 5e-9)
        t_zero = crossing(time, waves["so"], half, False, edge - 1e-9, stop)
        t_one = crossing(time, waves["so_n"], half, False, edge - 1e-9, stop)

        data, t_out = None, None
        if t_one is not None and t_zero is None:
            data, t_out = 1, t_one
        elif t_zero is not None and t_one is None:
            data, t_out = 0, t_zero

        q_end = at(time, waves["q"], stop)
        q_data = 1 if q_end > 0.8 * supply else 0 if q_end < 0.2 * supply else None

        split = None
        if t_sae is not None:
            split = abs(at(time, waves["xcol.bl"], t_sae) - at(time, waves["xcol.blb"], t_sae))
            splits.append(split)

        good = (t_clkg is not None and t_sae is not None and data == expected
                and q_data == expected)
        if good:
            read_times.append(t_out - t_clkg)
        else:
            errors += 1
        reads.append((cycle, row, expected, data, q_data, t_clkg, t_sae, t_out, split))

    result = {"bit_errors": errors, "nbl_mv": [1e3 * min(depths), 1e3 * max(depths)], "reads": reads}
    kicks = kick_levels(waves, half)
    result["kicks"] = kicks
    if None not in kicks:
        result["kick_bl_mv"] = 1e3 * max(kicks)
    if errors == 0:
        result["t_read_ns"] = 1e9 * max(read_times)
        result["sae_split_mv"] = 1e3 * min(splits)
    return result


def kick_levels(waves, half):
    """Highest 0-side bit-line voltage while KICK is high, in each write's high phase."""
    time = waves["time"]
    levels = []
    for cycle, _, data in WRITES:
        edge = FIRST_EDGE + cycle * PERIOD
        line = waves["xcol.bl"] if data == 0 else waves["xcol.blb"]
        kicked = (time >= edge) & (time <= edge + PERIOD / 2) & (waves["kick"] >= half)
        levels.append(float(line[kicked].max()) if kicked.any() else None)
    return levels


def report(result):
    lines = []
    for cycle, row, expected, data, q_data, t_clkg, t_sae, t_out, split in result["reads"]:
        def ns(t):
            return "none" if t is None or t_clkg is None else f"{(t - t_clkg) * 1e9:.3f} ns"
        split_text = "none" if split is None else f"{split * 1e3:.0f} mV"
        lines.append(f"column_rw: read of row {row} in cycle {cycle}: expected {expected}, "
                     f"SO gave {data}, Q gave {q_data}, SAE at {ns(t_sae)}, output at {ns(t_out)}, "
                     f"split at SAE {split_text}")
    lines.append(f"bit_errors = {result['bit_errors']}")
    if "t_read_ns" in result:
        lines.append(f"t_read_ns = {result['t_read_ns']:.4f}")
        lines.append(f"sae_split_mv = {result['sae_split_mv']:.1f}")
    else:
        lines.append("column_rw: a read failed, so no t_read_ns")
    for value in result["nbl_mv"]:
        lines.append(f"nbl_mv = {value:.2f}")
    for (cycle, _, _), level in zip(WRITES, result["kicks"]):
        if level is None:
            lines.append(f"column_rw: KICK never rose in the write of cycle {cycle}")
    if "kick_bl_mv" in result:
        lines.append(f"kick_bl_mv = {result['kick_bl_mv']:.1f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
    else:
        print("column_rw_post: give the wave file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(read_waves(path))
    except WaveError as error:
        print(f"column_rw_post: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
