# ----------------------------------------------------------------------
#  kit_pins.py     Kit standard-cell pin orders from its SPICE
# ----------------------------------------------------------------------
import os
import re
from pathlib import Path

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SUPPLIES = ("VDD", "VSS")

# Port order of the control block's subcircuit, as the macro decks instantiate it
# (buses LSB first).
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


def spice_name(name):
    """A SPICE-safe node or instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
