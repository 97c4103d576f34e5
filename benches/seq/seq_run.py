#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq_run.py: builds and runs the sequencer bench and reset test
# ----------------------------------------------------------------------------
"""Command benches of the sequencer, run from the project root:

    python3 benches/seq/seq_run.py tb [--netlist FILE] [--out DIR]
    python3 benches/seq/seq_run.py reset [--netlist FILE] [--out DIR]

Work goes into --out, else $SIGNOFF_DIR, else build/seq/NAME. A build or run that
fails, or a log without its closing line, exits non-zero and prints no figure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL = Path("rtl/sevnblram_ctrl.sv")
DEFAULT_NETLIST = Path("build/ctrl/sevnblram_ctrl.v")
MIN_TB_CHECKS = 10000
MIN_RESET_CHECKS = 100
VIEWS = ("rtl", "gate")
TB_RUNS = ("rtl_verilator", "gate_icarus")
RESET_CASES = {
    "low_pd0":  [],
    "low_pd1":  ["+pd_high"],
    "high_pd0": ["+phase_high"],
    "high_pd1": ["+phase_high", "+pd_high"],
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Log parsing
# ----------------------------------------------------------------------------
def _figures(text, bench, names):
    """The named 'name = N' figures of a log that reached its closing line."""
    if not re.search(rf"^{bench}: done$", text, re.M):
        raise BenchError(f"{bench} log has no closing line: the run did not finish")
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match:
            values[match.group(1)] = int(match.group(2))
    for name in names:
        if name not in values:
            raise BenchError(f"{bench} log has no '{name} = N' line")
    return values


def parse_tb_log(text):
    """Return (failures, checks) of a complete seq_tb log."""
    values = _figures(text, "seq_tb", ("failures", "checks"))
    if values["failures"] < 0 or values["checks"] < MIN_TB_CHECKS:
        raise BenchError(f"seq_tb log is implausible: {values['failures']} failures "
                         f"in {values['checks']} checks (at least {MIN_TB_CHECKS} expected)")
    return values["failures"], values["checks"]


def parse_reset_log(text):
    """Return (unknown_outputs, checks) of a complete seq_reset_tb log."""
    values = _figures(text, "seq_reset", ("unknown_outputs", "checks"))
    match = re.search(r"^power-up: (\d+) of (\d+) ports unknown before reset$", text, re.M)
    if not match:
        raise BenchError("seq_reset log has no power-up line")
    if int(match.group(1)) == 0:
        raise BenchError("no output was unknown at power-up: the flops did not start unknown")
    if values["unknown_outputs"] < 0 or values["checks"] < MIN_RESET_CHECKS:
        raise BenchError(f"seq_reset log is implausible: {values['unknown_outputs']} unknown "
                         f"outputs in {values['checks']} checks")
    return values["unknown_outputs"], values["checks"]


def sum_runs(results, expected):
    """Sum (count, checks) over the runs named in expected, each of which must be there."""
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError("runs missing: " + ", ".join(missing))
    count = sum(results[name][0] for name in expected)
    checks = sum(results[name][1] for name in expected)
    return count, checks


# ----------------------------------------------------------------------------
#  Tools
# ----------------------------------------------------------------------------
def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: the kit's Verilog cell models come from it")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model missing: {model}")
    return [str(m) for m in models]


def run(command, log, timeout):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} failed: {error}") from error
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n"
                         + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def out_folder(option, name):
    folder = Path(option or os.environ.get("SIGNOFF_DIR") or f"build/seq/{name}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------
def bench_tb(out, netlist):
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} missing: run `make ctrl` first")
    sources = [str(HERE / "seq_model.sv"), str(HERE / "seq_tb.sv")]
    logs = {}

    # RTL in Verilator. The kit models carry specify blocks, which Verilator
    # skips (zero delay). The C++ is built at -O0, which saves a third of the
    # build, and the run itself takes about a second.
    objects = out / "seq_tb_obj"
    run(["verilator", "--binary", "--timing", "-j", "1",
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-SPECIFYIGN", "-Wno-ZERODLY",
         "--top-module", "seq_tb", "--Mdir", str(objects), "-o", "seq_tb",
         *kit_models(), str(RTL), *sources],
        out / "seq_tb_build.log", timeout=600)
    logs["rtl_verilator"] = run([str(objects / "seq_tb")], out / "seq_tb.log", timeout=120)

    # Gate-level netlist in Icarus, whose kit flop models need the specify
    # blocks' delayed nets that Verilator leaves undriven
    image = out / "seq_tb_gate.vvp"
    run(["iverilog", "-g2012", "-s", "seq_tb", "-o", str(image), *sources, str(netlist),
         *kit_models()], out / "seq_tb_gate_build.log", timeout=300)
    logs["gate_icarus"] = run(["vvp", "-n", str(image)], out / "seq_tb_gate.log", timeout=120)

    results = {}
    for name, text in logs.items():
        results[name] = parse_tb_log(text)
        print(f"{name}: {results[name][0]} failures in {results[name][1]} checks")
        for line in text.splitlines():
            if line.startswith("FAIL") or line.startswith("cases"):
                print("  " + line.replace(" = ", ": "))
    failures, checks = sum_runs(results, TB_RUNS)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


def bench_reset(out, netlist):
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} missing: run `make ctrl` first")
    results = {}
    for view, source in zip(VIEWS, (RTL, netlist)):
        image = out / f"seq_reset_{view}.vvp"
        run(["iverilog", "-g2012", "-s", "seq_reset_tb", "-o", str(image),
             str(HERE / "seq_reset_tb.sv"), str(source), *kit_models()],
            out / f"seq_reset_{view}_build.log", timeout=300)
        for case, plusargs in RESET_CASES.items():
            text = run(["vvp", "-n", str(image), *plusargs],
                       out / f"seq_reset_{view}_{case}.log", timeout=120)
            unknown, checks = parse_reset_log(text)
            results[f"{view}_{case}"] = (unknown, checks)
            print(f"{view} {case}: {unknown} unknown outputs in {checks} checks")
            for line in text.splitlines():
                if line.startswith("UNKNOWN"):
                    print("  " + line)
    expected = [f"{view}_{case}" for view in VIEWS for case in RESET_CASES]
    unknown, checks = sum_runs(results, expected)
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["tb", "reset"])
    parser.add_argument("--out", help="work folder")
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST),
                        help="gate-level netlist of the control logic")
    args = parser.parse_args(argv)
    try:
        if args.bench == "tb":
            bench_tb(out_folder(args.out, "tb"), Path(args.netlist))
        else:
            bench_reset(out_folder(args.out, "reset"), Path(args.netlist))
    except BenchError as error:
        print(f"seq_run {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
