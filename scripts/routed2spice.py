#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  routed2spice.py Routed netlist and wire loads to SPICE
# ----------------------------------------------------------------------
"""Write the routed control netlist with its wire loads as one SPICE subcircuit.

    python3 scripts/routed2spice.py routed.v routed.spef -o build/ctrl/sevnblram_ctrl.sp \
        [--verilog build/ctrl/sevnblram_ctrl.v]

Reads the structural Verilog that OpenROAD writes (kit cells only, fillers already
left out) and the SPEF of the same design. Each kit cell becomes one X line with its
pins in the kit's order (scripts/kit_pins.py reads them), and each net gets one
capacitor to VSS of its SPEF total. With --verilog, a copy of the netlist is written
in which escaped bit nets (\\state[0]) are declared as vectors again, so that
testbenches can name them (dut.state).
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_pins import (CTRL_PORTS, KIT_SPICE, SUPPLIES, NetlistError,  # noqa: E402
                      read_kit_pins, spice_name)

# Kit cell outputs: they may be left open (the tree builder's dummy loads),
# and no two may drive one net
OPEN_OUTPUTS = ("X", "Y", "Q", "Q_N")
OUTPUTS = OPEN_OUTPUTS + ("GCLK", "L_HI", "L_LO")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(" + IDENT + r")?\s*\)")
INSTANCE = re.compile(r"^(\w+)\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r")$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)$", re.S)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read {what} {path}: {err}") from err


def net_name(token):
    """Verilog net token to a plain name: '\\state[0] ' and 'state[0]' alike."""
    return token.strip().lstrip("\\")


def read_verilog(path):
    """Return (module name, ports {name: (direction, width or None)}, cells, aliases).

    aliases maps a net to the port that an 'assign PORT = NET' ties it to.
    """
    text = read_text(path, "routed netlist")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    head = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if head is None:
        raise NetlistError(f"{path}: no complete module; not a routed netlist")
    top, body = head.group(1), head.group(3)

    ports, cells, aliases = {}, [], {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        assign = ASSIGN.match(statement)
        if assign:
            aliases[net_name(assign.group(2))] = net_name(assign.group(1))
            continue
        decl = DECLARATION.match(statement)
        if decl:
            direction, msb, lsb, names = decl.groups()
            if direction == "wire":
                continue
            width = None if msb is None else (int(msb), int(lsb))
            for name in names.split(","):
                ports[net_name(name)] = (direction, width)
            continue
        inst = INSTANCE.match(statement)
        if inst is None:
            raise NetlistError(f"{path}: cannot read statement '{statement[:60]}'")
        cell, name, conns = inst.groups()
        pins = {}
        for part in filter(None, (p.strip() for p in conns.split(","))):
            match = CONNECTION.fullmatch(part)
            if match is None:
                raise NetlistError(f"{path}: cell {net_name(name)}: cannot read '{part}'")
            if match.group(2) is not None:
                pins[match.group(1)] = net_name(match.group(2))
        cells.append((cell, net_name(name), pins))
    if not cells:
        raise NetlistError(f"{path}: no cells in module {top}")
    for net, port in aliases.items():
        if port not in ports and not re.sub(r"\[\d+\]$", "", port) in ports:
            raise NetlistError(f"{path}: 'assign {port} = {net}' ties no port")
    return top, ports, cells, aliases


def read_spef(path):
    """Map net name -> total capacitance in farads."""
    text = read_text(path, "SPEF")
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF|NF|F)\s*$", text, re.M)
    if unit is None:
        raise NetlistError(f"{path}: no *C_UNIT line; not a SPEF file")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$",
                            text.split("*NAME_MAP", 1)[1].split("*D_NET", 1)[0], re.M)) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for ref, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(ref, ref).replace("\\", "")
        try:
            cap = float(value) * scale
        except ValueError as err:
            raise NetlistError(f"{path}: net {name} has capacitance '{value}'") from err
        if not 0 <= cap < 1e-11:
            raise NetlistError(f"{path}: net {name} has capacitance {cap:.3g} F")
        caps[name] = cap
    if not caps:
        raise NetlistError(f"{path}: no *D_NET entries")
    if text.count("*D_NET") != text.count("*END"):
        raise NetlistError(f"{path}: {text.count('*D_NET')} *D_NET entries "
                           f"but {text.count('*END')} *END lines; file cut off")
    return caps


def port_nodes(ports, order):
    """Ordered (SPICE pin, net name) list for the subcircuit line."""
    missing = [p for p in order if p not in ports]
    extra = [p for p in ports if p not in order]
    if missing:
        raise NetlistError(f"port(s) {missing} named in the pin order are not in the netlist")
    if extra:
        raise NetlistError(f"netlist port(s) {extra} are not in the pin order")
    result = []
    for name in order:
        width = ports[name][1]
        if width is None:
            result.append((name, name))
            continue
        low, high = min(width), max(width)
        result.extend((f"{name}{bit}", f"{name}[{bit}]") for bit in range(low, high + 1))
    return result


def convert(top, ports, cells, caps, kit, aliases=None, order=None, source="routed netlist"):
    """Return (SPICE text, number of cells, number of transistors, capacitance total)."""
    aliases = aliases or {}
    if order is None:
        order = CTRL_PORTS if top == "sevnblram_ctrl" else list(ports)
    pins = port_nodes(ports, order)
    node = {net: pin for pin, net in pins}
    used = {pin.lower() for pin in node.values()} | {s.lower() for s in SUPPLIES}

    def spice_node(net):
        net = aliases.get(net, net)
        if net not in node:
            candidate = "n_" + spice_name(net)
            while candidate.lower() in used:
                candidate += "_"
            used.add(candidate.lower())
            node[net] = candidate
        return node[net]

    lines, ntran, names, driver = [], 0, set(), {}
    for cell, name, conns in cells:
        if cell not in kit:
            raise NetlistError(f"cell {name}: type '{cell}' is not a kit cell in the kit SPICE")
        kit_pins, ndev = kit[cell]
        signal = [p for p in kit_pins if p not in SUPPLIES]
        missing = [p for p in signal if p not in conns and p not in OPEN_OUTPUTS]
        unknown = [p for p in conns if p not in kit_pins]
        if missing:
            raise NetlistError(f"cell {name} ({cell}): pin(s) {missing} not connected")
        if unknown:
            raise NetlistError(f"cell {name} ({cell}): pin(s) {unknown} not on the kit cell")
        nodes = [p if p in SUPPLIES else spice_node(conns.get(p, f"{name}_{p}_open"))
                 for p in kit_pins]
        for pin, spice in zip(kit_pins, nodes):
            if pin in OUTPUTS:
                if spice in driver:
                    raise NetlistError(f"node {spice} is driven by both {driver[spice]} "
                                       f"and {name}/{pin}")
                driver[spice] = f"{name}/{pin}"
        instance = "X" + spice_name(name)
        while instance.lower() in names:
            instance += "_"
        names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        ntran += ndev

    # Wire loads: one capacitor a node, from the SPEF totals of its nets
    unknown = sorted(n for n in caps if aliases.get(n, n) not in node)
    if unknown:
        raise NetlistError(f"SPEF net(s) {unknown[:5]} are not in the netlist; "
                           "the SPEF is from another design")
    load = {}
    for net, cap in caps.items():
        key = node[aliases.get(net, net)]
        load[key] = load.get(key, 0.0) + cap
    unloaded = sorted(pin for pin, _ in pins if pin not in load)
    if unloaded:
        raise NetlistError(f"port(s) {unloaded} have no SPEF entry")
    loads, total = [], 0.0
    for key in sorted(load, key=str.lower):
        if load[key] > 0:
            loads.append(f"Cw_{key} {key} VSS {load[key]:.4g}")
            total += load[key]

    head = [
        f"* generated by scripts/routed2spice.py from {source}; do not edit",
        f"* {len(lines)} kit cells, {ntran} transistors, {len(loads)} wire loads "
        f"({total * 1e15:.1f} fF); pin orders from the kit's SPICE",
    ]
    sub = [f".subckt {top} {' '.join(pin for pin, _ in pins)} {' '.join(SUPPLIES)}"]
    text = "\n".join(head + sub + lines + ["* wire loads"] + loads + [f".ends {top}", ""])
    return text, len(lines), ntran, total


def vector_verilog(path):
    """The netlist with escaped bit wires (\\state[0]) declared as vectors."""
    text = read_text(path, "routed netlist")
    bits = {}
    for name, bit in re.findall(r"^\s*wire\s+\\(\w+)\[(\d+)\]\s*;", text, re.M):
        bits.setdefault(name, []).append(int(bit))
    for name, indices in bits.items():
        if re.search(r"\b(wire|input|output)\s+(\[\d+:\d+\]\s+)?" + name + r"\s*;", text):
            continue
        decl = f" wire [{max(indices)}:{min(indices)}] {name};"
        text = re.sub(r"^\s*wire\s+\\" + name + r"\[(\d+)\]\s*;\n", "", text, flags=re.M)
        text = re.sub(r"(\bmodule\b.*?\);\n)", lambda m: m.group(1) + decl + "\n", text,
                      count=1, flags=re.S)
        text = re.sub(r"\\" + name + r"\[(\d+)\] ", lambda m: f"{name}[{m.group(1)}]", text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog", help="routed structural Verilog")
    ap.add_argument("spef", help="SPEF of the same design")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--verilog", dest="verilog_out", help="Verilog copy with vector nets")
    ap.add_argument("--source", default="flow/ (routed)", help="source named in the first line")
    ap.add_argument("--kit-spice", default=KIT_SPICE, help="kit standard-cell SPICE")
    args = ap.parse_args(argv)
    try:
        kit = read_kit_pins(args.kit_spice)
        top, ports, cells, aliases = read_verilog(args.verilog)
        caps = read_spef(args.spef)
        text, ncell, ntran, total = convert(top, ports, cells, caps, kit, aliases,
                                            source=args.source)
        copy = vector_verilog(args.verilog) if args.verilog_out else None
    except NetlistError as err:
        print(f"routed2spice: error: {err}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    if copy is not None:
        Path(args.verilog_out).write_text(copy)
    print(f"routed2spice: {args.output}: {ncell} cells, {ntran} transistors, "
          f"{total * 1e15:.1f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
