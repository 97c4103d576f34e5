#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  net_caps.py    Wire capacitance of nets in an extracted netlist
# ----------------------------------------------------------------------
import argparse
import sys

DEFAULT_NETS = ["bl", "blb", "WL0", "WL15", "SAE", "PCH_N", "WLEN", "WLOFF", "KICK"]


def read_caps(path):
    """Capacitors of the netlist as (node, node, farads); a line that
    starts with C and can't be read stops the script."""
    caps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith(("C", "c")):
                continue
            fields = line.split()
            try:
                if len(fields) != 4:
                    raise ValueError
                caps.append((fields[1], fields[2], float(fields[3])))
            except ValueError:
                raise SystemExit(f"net_caps.py: {path}:{number}: can't read '{line.strip()}'")
    if not caps:
        raise SystemExit(f"net_caps.py: {path}: no capacitors")
    return caps


def net_totals(caps, net, ground="VSS"):
    """Total wire capacitance on net and its part to ground, in fF."""
    total = to_ground = 0.0
    found = False
    for a, b, value in caps:
        if net in (a, b) and a != b:
            found = True
            total += value
            if ground in (a, b):
                to_ground += value
    if not found:
        raise SystemExit(f"net_caps.py: no capacitor on net {net}")
    return total * 1e15, to_ground * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/column.spice")
    parser.add_argument("nets", nargs="*", default=DEFAULT_NETS)
    arguments = parser.parse_args(argv)
    caps = read_caps(arguments.netlist)
    print(f"{'net':<8} {'total_fF':>9} {'to_VSS_fF':>10}")
    for net in arguments.nets:
        total, to_ground = net_totals(caps, net)
        print(f"{net:<8} {total:9.2f} {to_ground:10.2f}")


if __name__ == "__main__":
    sys.exit(main())
