#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  mc_stats.py    Mismatch run statistics: mean minus k sigma
# ----------------------------------------------------------------------
"""Mean minus 3, 4.5 and 6 sample sigma of a bench's mismatch runs."""
import argparse
import math
import pathlib
import re
import sys

FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)\s*$")
DEPTHS = (3.0, 4.5, 6.0)


class StatsError(Exception):
    pass


def figures_of(folder, names):
    """Figures printed by one run, from run.log and post.log."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise StatsError(f"{folder}: no run.log")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if match and match["name"] in names:
                try:
                    value = float(match["value"])
                except ValueError:
                    raise StatsError(f"{log}: {match['name']} is not a number: {match['value']}")
                if not math.isfinite(value):
                    raise StatsError(f"{log}: {match['name']} is {match['value']}")
                found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StatsError(f"{folder}: no {', '.join(missing)} printed")
    return found


def collect(bench_folder, names):
    """Samples by corner: {corner: {figure: [values in sample order]}}."""
    root = pathlib.Path(bench_folder)
    if not root.is_dir():
        raise StatsError(f"{root}: no such folder")
    samples = {}
    for folder in root.iterdir():
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match:
            samples.setdefault(match["corner"], []).append((int(match["sample"]), folder))
    if not samples:
        raise StatsError(f"{root}: no CORNER_sample_N folders")
    table = {}
    for corner, runs in samples.items():
        table[corner] = {name: [] for name in names}
        for _, folder in sorted(runs):
            for name, value in figures_of(folder, names).items():
                table[corner][name].append(value)
    return table


def summary(values):
    count = len(values)
    if count < 2:
        raise StatsError("a sigma needs at least two samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return count, mean, sigma, [mean - k * sigma for k in DEPTHS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of CORNER_sample_N runs that signoff sim leaves (OUT/spec/BENCH)")
    parser.add_argument("figures", nargs="+", help="figure names the bench prints")
    args = parser.parse_args(argv)
    try:
        table = collect(args.folder, args.figures)
        print(f"{'corner':<10} {'figure':<16} {'n':>4} {'mean':>9} {'sigma':>8}"
              + "".join(f" {'-' + format(k, 'g') + 's':>9}" for k in DEPTHS))
        for corner in sorted(table):
            for name in args.figures:
                count, mean, sigma, tails = summary(table[corner][name])
                print(f"{corner:<10} {name:<16} {count:>4} {mean:>9.2f} {sigma:>8.2f}"
                      + "".join(f" {t:>9.2f}" for t in tails))
    except StatsError as error:
        print(f"mc_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
