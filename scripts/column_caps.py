#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  column_caps.py    Effective net capacitance of the extracted column
# ----------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
#  Bias: precharged, word lines low, precharge and sense amplifier off
# ----------------------------------------------------------------------
VDD = 1.2
HIGH = {"PCH_N", "WLOFF", "VDDP", "VDD", "bl", "blb"}
INTERNAL = ["bl", "blb"]
OUTPUTS = {"SO", "SO_N"}
DEFAULT_NETS = ["bl", "blb", "WL0", "WL15", "SAE", "PCH_N", "WLEN", "WLOFF", "KICK"]


def read_subckt(path, name):
    """The netlist's text and the port list of subcircuit name."""
    text = pathlib.Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"column_caps.py: no subcircuit '{name}' in {path}")
    ports = match.group(1).replace("\n+", " ").split()
    return text, match, ports


def deck(text, match, ports, name, net, levels, kit, inner):
    """One AC deck: net carries the 1 V AC source, every other port and the
    bit-lines and inner nets (brought out as extra ports) sit at their DC level."""
    body = text[:match.end()] + " " + " ".join(inner) + text[match.end():]
    pins = ports + inner
    lines = [f"* effective capacitance of {net}", ".control", "set num_threads=1"]
    if kit:
        lines.append(f"pre_osdi {kit}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")
    lines.append(".endc")
    if kit:
        models = f"{kit}/ihp-sg13g2/libs.tech/ngspice/models"
        lines += [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ"]
    lines += [body.strip(), "X1 " + " ".join("0" if p == "VSS" else f"n_{p}" for p in pins) + f" {name}"]
    for p in pins:
        if p == "VSS" or p in OUTPUTS:
            continue
        ac = " ac 1" if p == net else ""
        lines.append(f"V_{p} n_{p} 0 dc {levels.get(p, 0.0)}{ac}")
    lines += [".control", "ac lin 1 1meg 1meg",
              f"let c_ff = -imag(i(V_{net})) / (2 * pi * 1e6) * 1e15", "print c_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, nets, levels, name="column", out=ROOT / "build" / "caps", inner=()):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("column_caps.py: PDK_ROOT is not set")
    text, match, ports = read_subckt(netlist, name)
    body = text[match.end():text.lower().find(".ends", match.end())]
    for net in inner:
        if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", body):
            raise SystemExit(f"column_caps.py: no net {net} inside {name}")
    inner = INTERNAL + [net for net in inner if net not in INTERNAL]
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for net in nets:
        if net not in ports + inner or net == "VSS":
            raise SystemExit(f"column_caps.py: {net} is not a port, bit-line or inner net of {name}")
        path = out / f"{net}.sp"
        path.write_text(deck(text, match, ports, name, net, levels, kit, inner))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             timeout=600)
        found = re.search(r"^c_ff\s*=\s*(\S+)", run.stdout, re.M)
        # ngspice skips a line it can't read with only a warning; the kit's RF models
        # give warnings of their own, so only these two kinds count
        dropped = [line for line in run.stderr.splitlines()
                   if "instance line" in line or line.lower().startswith("error")]
        if run.returncode != 0 or not found or dropped:
            raise SystemExit(f"column_caps.py: ngspice failed on {path}:\n{run.stdout[-800:]}{run.stderr[-800:]}")
        results[net] = float(found.group(1))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "column.spice"))
    parser.add_argument("nets", nargs="*", default=DEFAULT_NETS)
    parser.add_argument("--low", nargs="*", default=[],
                        help="nets held at 0 V instead of their precharged level")
    parser.add_argument("--high", nargs="*", default=[],
                        help="more nets held at VDD (SAE, or sense nodes such as xsa_s)")
    parser.add_argument("--inner", nargs="*", default=[],
                        help="inner nets of the extracted column to bring out (xsa_s xsa_sb)")
    arguments = parser.parse_args(argv)
    levels = {net: VDD for net in HIGH | set(arguments.high) if net not in arguments.low}
    results = measure(arguments.netlist, arguments.nets, levels, inner=arguments.inner)
    print(f"{'net':<8} {'C_eff_fF':>9}   (typ, 1 MHz)")
    for net, value in results.items():
        print(f"{net:<8} {value:9.2f}")


if __name__ == "__main__":
    sys.exit(main())
