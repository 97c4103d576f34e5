# ----------------------------------------------------------------------
#  netlist.py     Wire capacitance of the extracted column's nets
# ----------------------------------------------------------------------
import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_caps(path, name="column"):
    """Capacitors inside subcircuit `name` as (node, node, farads)."""
    caps = []
    inside = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1] == name
                continue
            if keyword == ".ends":
                inside = False
                continue
            if inside and keyword.startswith("c"):
                if len(fields) != 4:
                    raise ValueError(f"{path}:{number}: can't read '{line.strip()}'")
                caps.append((fields[1], fields[2], spice_number(fields[3])))
    if not caps:
        raise ValueError(f"{path}: no capacitors in subcircuit {name}")
    return caps


def wire_cap(caps, net):
    """Total wire capacitance on `net`, couplings counted to their other net."""
    values = [value for a, b, value in caps if net in (a, b) and a != b]
    if not values:
        raise ValueError(f"no capacitor on net {net}")
    return sum(values)


def is_extracted(path, name="column"):
    """True when the column comes from Magic (flat, cell nodes as xb15_q)."""
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == name
            elif inside and "xb15_q" in fields:
                return True
    return False
