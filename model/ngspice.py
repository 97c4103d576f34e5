# ----------------------------------------------------------------------
#  ngspice.py     Batch ngspice runs and their written tables
# ----------------------------------------------------------------------
import os
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def _spiceinit(folder):
    """The kit's compiled device models, which a bare ngspice run does not load."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    osdi = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for name in OSDI:
            handle.write(f"osdi '{os.path.join(osdi, name)}'\n")


def kit_library():
    """Path of the kit's standard-cell SPICE."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    path = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.exists(path):
        raise SimulationError(f"{path} missing")
    return path


def kit_cell(name, folder):
    """Copy one standard cell's subcircuit from the kit into the run folder, for a load
    that none of the listed blocks brings into the netlist; returns the copy's path."""
    lines, inside = [], False
    with open(kit_library()) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", name]:
                inside = True
            if inside:
                lines.append(line)
                if fields and fields[0].lower() == ".ends":
                    break
    if not lines:
        raise SimulationError(f"{name} not found in the kit's standard cells")
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def run(deck_text, name, folder):
    _spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = open(log).read() if os.path.exists(log) else ""

    # ngspice 45 can exit 0 after a failed analysis, so its log is read as well
    for marker in ("Error:", "error:", "Timestep too small", "timestep too small",
                   "simulation(s) aborted", "doAnalyses:"):
        if marker in text:
            raise SimulationError(f"{name}: ngspice reported '{marker.strip()}' (see {log})")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return text


def read_table(path, columns, start=None, stop=None):
    """Columns of a wrdata file written with wr_singlescale, scale first.

    A missing file, a row of the wrong width, a non-number, or a scale that stops
    short of the expected range raises ValueError."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    # scale coverage: a run that stopped early leaves a short sweep
    scale = table[:, 0]
    tolerance = 1e-6 * max(1.0, abs(scale[-1] - scale[0]))
    if start is not None and abs(scale[0] - start) > max(tolerance, 1e-3 * abs(start - stop)):
        raise ValueError(f"{path}: sweep starts at {scale[0]:g}, expected {start:g}")
    if stop is not None and abs(scale[-1] - stop) > max(tolerance, 1e-3 * abs(start - stop)):
        raise ValueError(f"{path}: sweep ends at {scale[-1]:g}, expected {stop:g}")
    return table
