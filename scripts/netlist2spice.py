#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  netlist2spice.py    Yosys JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------
"""Write a Yosys JSON netlist of kit standard cells as one SPICE subcircuit.

    python3 scripts/netlist2spice.py build/ctrl/sevnblram_ctrl.json -o build/ctrl/sevnblram_ctrl.sp

One X line per kit cell, its pins in the order of that cell's .subckt line in the
kit's SPICE file (read from the file, never typed in here), the cell's VDD/VSS on
the subcircuit's VDD/VSS. Bus bits are named NAME<bit> (A0, A_q15). Anything the
netlist cannot say in SPICE stops the run with a message: an unknown cell, a pin
missing on either side, a constant left on a pin (tie cells are mapped by the
synthesis script), two ports on one net, a missing or garbled JSON.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SUPPLIES = ("VDD", "VSS")

# Port order of the control block's subcircuit, as the macro decks instantiate it
# (buses LSB first). Other tops take their order from --ports.
CTRL_PORTS = ["CLK", "RST_N", "PD", "EN", "WE", "A", "D", "A_q", "D_q", "RD", "WR", "ACC",
              "CLKG", "HDR1_N", "HDR2_N", "CLAMP", "PCH_FORCE", "ISO", "READY"]


class NetlistError(Exception):
    """A netlist that cannot be written as SPICE; the message says why."""


def read_kit_pins(path):
    """Map cell name -> (pin list, device count) from the kit's .subckt lines."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read kit SPICE {path}: {err}") from err
    # Join continuation lines before splitting into statements.
    lines = re.sub(r"\n\+", " ", text).splitlines()
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            pins = [w for w in words[2:] if "=" not in w]
            current = words[1]
            cells[current] = [pins, 0]
        elif key == ".ends":
            current = None
        elif current is not None and key[0] in "xm" and (
                "sg13_lv_nmos" in words or "sg13_lv_pmos" in words
                or "sg13_hv_nmos" in words or "sg13_hv_pmos" in words):
            cells[current][1] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return {name: (pins, ndev) for name, (pins, ndev) in cells.items()}


def load_json(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read netlist {path}: {err}") from err
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise NetlistError(f"{path}: not valid JSON ({err})") from err
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"{path}: no 'modules' object; not a Yosys JSON netlist")
    return data


def pick_top(data, top):
    modules = data["modules"]
    if top is not None:
        if top not in modules:
            raise NetlistError(f"top module '{top}' not in the netlist")
        return top
    # Yosys writes the top attribute as a binary string, e.g. "00...01".
    tops = [n for n, m in modules.items()
            if isinstance(m, dict)
            and str(m.get("attributes", {}).get("top", "0")).strip("0 ") != ""]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module (found {tops}); give --top")
    return tops[0]


def spice_name(name):
    """A SPICE-safe node or instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def port_bits(module, port_order):
    """Ordered list of (pin name, bit id) for the subcircuit line."""
    ports = module.get("ports")
    if not isinstance(ports, dict):
        raise NetlistError("top module has no 'ports'")
    order = port_order if port_order is not None else list(ports)
    missing = [p for p in order if p not in ports]
    extra = [p for p in ports if p not in order]
    if missing:
        raise NetlistError(f"port(s) {missing} named in the pin order are not in the netlist")
    if extra:
        raise NetlistError(f"netlist port(s) {extra} are not in the pin order")
    result = []
    for name in order:
        port = ports[name]
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {name} has no bits")
        if len(bits) == 1 and port.get("offset", 0) == 0 and not port.get("upto"):
            result.append((name, bits[0], port.get("direction")))
            continue
        offset = int(port.get("offset", 0))
        # Yosys lists bits LSB first; with upto the first bit is the lowest index too.
        for i, bit in enumerate(bits):
            result.append((f"{name}{offset + i}", bit, port.get("direction")))
    return result


def convert(data, kit, top=None, port_order=None, source=None):
    """Return (SPICE text, number of cells, number of transistors)."""
    top = pick_top(data, top)
    module = data["modules"][top]
    if port_order is None and top == "sevnblram_ctrl":
        port_order = CTRL_PORTS
    pins = port_bits(module, port_order)

    if source is None:
        src = str(module.get("attributes", {}).get("src", ""))
        source = src.split(":")[0] if src else None
    if not source:
        raise NetlistError("no source file in the netlist's attributes; give --source")

    net = {}
    for name, bit, direction in pins:
        if not isinstance(bit, int):
            raise NetlistError(f"port bit {name} is tied to constant '{bit}'")
        if bit in net:
            raise NetlistError(f"ports {net[bit]} and {name} are one net; "
                               "buffer one of them in synthesis (insbuf)")
        if name in SUPPLIES:
            raise NetlistError(f"port {name} clashes with the supply pins")
        net[bit] = name

    # Internal nets: public names where Yosys kept one, else n<bit>. SPICE node
    # names are case-insensitive, so clashes are checked in lower case.
    used = {n.lower() for n in net.values()} | {s.lower() for s in SUPPLIES}
    if len(used) != len(net) + len(SUPPLIES):
        raise NetlistError("two port names differ only in case; SPICE cannot tell them apart")
    netnames = module.get("netnames", {})
    for nname in sorted(netnames, key=lambda n: (netnames[n].get("hide_name", 1), n)):
        entry = netnames[nname]
        if entry.get("hide_name", 1):
            continue
        bits = entry.get("bits", [])
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net:
                continue
            cand = "n_" + spice_name(nname if len(bits) == 1 else f"{nname}_{i}")
            if cand.lower() not in used:
                net[bit] = cand
                used.add(cand.lower())

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant '{bit}'; map tie cells first")
        if bit not in net:
            net[bit] = f"n{bit}"
        return net[bit]

    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise NetlistError("top module has no 'cells'")

    lines, ntran, inst_used, driven = [], 0, set(), set()
    for index, (cname, cell) in enumerate(cells.items()):
        ctype = cell.get("type")
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: type '{ctype}' is not a kit cell in the kit SPICE")
        kit_pins, ndev = kit[ctype]
        conns = cell.get("connections")
        if not isinstance(conns, dict):
            raise NetlistError(f"cell {cname} ({ctype}) has no connections")
        signal_pins = [p for p in kit_pins if p not in SUPPLIES]
        missing = [p for p in signal_pins if p not in conns]
        unknown = [p for p in conns if p not in kit_pins]
        if missing:
            raise NetlistError(f"cell {cname} ({ctype}): pin(s) {missing} not connected")
        if unknown:
            raise NetlistError(f"cell {cname} ({ctype}): pin(s) {unknown} not on the kit cell")
        nodes = []
        for p in kit_pins:
            if p in SUPPLIES:
                nodes.append(p)
                continue
            bits = conns[p]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}) pin {p}: expected one bit, got {bits}")
            nodes.append(node(bits[0], f"cell {cname} ({ctype}) pin {p}"))
            if cell.get("port_directions", {}).get(p) == "output":
                driven.add(bits[0])
        iname = ("X" + spice_name(cname)) if not cell.get("hide_name", 1) else f"Xc{index}"
        while iname in inst_used:
            iname += "_"
        inst_used.add(iname)
        lines.append(f"{iname} {' '.join(nodes)} {ctype}")
        ntran += ndev

    for name, bit, direction in pins:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output port {name} is driven by no cell")

    head = [
        f"* generated by scripts/netlist2spice.py from {source}; do not edit",
        f"* {len(lines)} kit cells, {ntran} transistors; pin orders from the kit's SPICE",
    ]
    sub = [f".subckt {top} {' '.join(n for n, _, _ in pins)} {' '.join(SUPPLIES)}"]
    text = "\n".join(head + sub + lines + [f".ends {top}", ""])
    return text, len(lines), ntran


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", help="Yosys write_json netlist")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--top", help="top module (default: the one marked top)")
    ap.add_argument("--ports", help="space-separated port order (buses by name)")
    ap.add_argument("--source", help="source named in the first line")
    ap.add_argument("--kit-spice", default=KIT_SPICE, help="kit standard-cell SPICE")
    args = ap.parse_args(argv)
    try:
        kit = read_kit_pins(args.kit_spice)
        data = load_json(args.json)
        order = args.ports.split() if args.ports else None
        text, ncell, ntran = convert(data, kit, args.top, order, args.source)
        Path(args.output).write_text(text)
    except NetlistError as err:
        print(f"netlist2spice: error: {err}", file=sys.stderr)
        return 1
    print(f"netlist2spice: {args.output}: {ncell} cells, {ntran} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
