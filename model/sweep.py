# ----------------------------------------------------------------------
#  sweep.py       Access time and failure against supply
# ----------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

import numpy as np

FIGURES = ("access_ns", "p_fail_bit", "p_fail_macro", "p_fail_macro_unassisted",
           "wtp_mv", "depth_mv", "read_snm_mv")
TARGET = 1e-6


def corner_name(vdd):
    return f"v{round(vdd * 1000):04d}"


def configuration(folder, process, temp, supplies):
    """A configuration that adds one corner a supply to the macro's, and the model's
    bench without its extracted comparison."""
    lines = ["# written by model/sweep.py for make model", 'include = "signoff/sevnblram.toml"', ""]
    for vdd in supplies:
        lines += ["[[corner]]", f'name = "{corner_name(vdd)}"', f'process = "{process}"',
                  f"vdd = {vdd:.3f}", f"temp = {temp:g}", ""]
    lines += ["[[bench]]", 'name = "model_sweep"', 'command = "python3 -m model.bench --sweep"',
              'cell = ["bitcell", "precharge", "wdrv", "nbl_timer", "sae_timer", "wctl", "senseamp", "rowdec",',
              '        "header", "qlatch", "column"]', ""]
    path = os.path.join(folder, "model_sweep.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def read_figures(path):
    """name = number lines of one run's log; a missing figure raises ValueError."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*([a-z_]+) = ([-+0-9.eE]+)\s*", line)
            if match and match.group(1) in FIGURES:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def run_supply(config, folder, vdd, jobs):
    out = os.path.join(folder, corner_name(vdd))
    subprocess.run(["signoff", "sim", config, "model_sweep", "--corner", corner_name(vdd),
                    "--samples", "2", "-j", str(jobs), "--out", out],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    runs = os.path.join(out, "spec", "model_sweep")
    samples = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if len(samples) != 2:
        raise ValueError(f"{vdd:.2f} V: {len(samples)} runs in {runs}, expected 2")
    figures = [read_figures(os.path.join(runs, name, "command.log")) for name in samples]

    # two mismatch samples of 64 cells each: probabilities averaged, the rest as means
    return {name: float(np.mean([f[name] for f in figures])) for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Access time and bit failure against supply.")
    parser.add_argument("--vdd", type=float, default=1.08, help="supply marked in the table")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--highest", type=float, default=1.32)
    parser.add_argument("--step", type=float, default=0.06)
    parser.add_argument("--lowest", type=float, default=0.48)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model")
    arguments = parser.parse_args(argv)

    os.makedirs(arguments.out, exist_ok=True)
    supplies = list(np.round(np.arange(arguments.highest, arguments.lowest - 1e-9, -arguments.step), 3))
    if arguments.lowest <= arguments.vdd <= arguments.highest and round(arguments.vdd, 3) not in supplies:
        supplies = sorted(supplies + [round(arguments.vdd, 3)], reverse=True)
    config = configuration(arguments.out, arguments.process, arguments.temp, supplies)

    print(f"model: {arguments.process}, {arguments.temp:g} C, two mismatch samples of 64 cells a supply")
    print(f"{'VDD (V)':>8} {'access (ns)':>12} {'WTP (mV)':>9} {'depth (mV)':>11} {'SNM (mV)':>9}"
          f" {'P bit':>10} {'P macro':>10} {'P macro, no assist':>19}")
    reached = {"assist": None, "none": None}
    for vdd in supplies:
        try:
            row = run_supply(config, arguments.out, vdd, arguments.jobs)
        except ValueError as error:
            print(f"model: {error}", file=sys.stderr)
            print(f"{vdd:8.2f}  simulation failed (see {arguments.out}/{corner_name(vdd)})")
            return 1
        mark = " <" if abs(vdd - arguments.vdd) < 1e-6 else ""
        print(f"{vdd:8.2f} {row['access_ns']:12.3f} {row['wtp_mv']:9.1f} {row['depth_mv']:11.1f}"
              f" {row['read_snm_mv']:9.1f} {row['p_fail_bit']:10.2e} {row['p_fail_macro']:10.2e}"
              f" {row['p_fail_macro_unassisted']:19.2e}{mark}", flush=True)
        if reached["assist"] is None and row["p_fail_macro"] >= TARGET:
            reached["assist"] = vdd
        if reached["none"] is None and row["p_fail_macro_unassisted"] >= TARGET:
            reached["none"] = vdd
        if reached["assist"] is not None and vdd < arguments.vdd:
            break
    for case, label in (("assist", "with assist"), ("none", "without assist")):
        where = f"{reached[case]:.2f} V" if reached[case] is not None else f"not reached above {vdd:.2f} V"
        print(f"macro failure reaches {TARGET:g} {label}: {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
