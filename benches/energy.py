# ----------------------------------------------------------------------------
# energy.py: energy by block, one ammeter a block supply
# ----------------------------------------------------------------------------
"""Energy of a write, a read and an idle cycle by block, at typ, outside CI.

The top (cells/sevnblram.sp) is copied with a 0 V ammeter between each rail (a net
named VDD, VDDP, ...) and the instances on it, one ammeter for each rail of each
subcircuit name. Its columns are the extracted column (signoff extract) with the rail
pins of each device moved to the ammeter of its leaf (bitcell, precharge, wdrv,
senseamp): the circuit is the one that CI simulates, and only the rails are split. The
device's leaf comes from the schematic column flattened with Magic's net names. The
column's own rails keep the wire's capacitance to them and any device left unmatched.
The rest of the deck is benches/macro.sp (supplies, input buffers, loads, step
control) with a short stimulus of its own.

    python3 benches/energy.py --extracted build/energy/extracted/column.spice [--check]

writes and runs build/energy/split and prints the table; --check also runs the same
deck with the column whole, on its two rails (build/energy/whole), and compares the
totals at the pin. benches/energy_post.py reads one run folder again.
"""
import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))
import energy_post as post  # noqa: E402
from model import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RAIL = re.compile(r"^vdd[a-z0-9]*$", re.I)
SPLIT = "column"
TOP = "sevnblram"

# nodes of each element letter; X lines end at their subcircuit name
NODES = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "B": 2, "F": 2, "H": 2,
         "E": 4, "G": 4, "M": 4, "Q": 3, "J": 3}

LABELS = {"sevnblram_ctrl": "control logic", "header": "header (loss)", "cap_cmim": "VDDP decap",
          "rowdec": "row decoder", "qlatch": "output latches", "wdrv": "write drivers",
          "precharge": "precharge", "senseamp": "sense amplifiers", "bitcell": "bitcells",
          "top": "top-level elements"}
WIRE_LABEL = {"split": "column wire, unmatched", "whole": "column (whole)"}

# the same circuit with and without the column's ammeters: only the solver's steps differ
MATCH_PCT = 1.0

# ---- stimulus ----
# each write is read back at once with D held; the first write, read and idle after
# the wake are left out of the means
WRITES = [(3, 0xA5A5), (12, 0x5A5A), (5, 0xA5A5), (10, 0x5A5A)]
IDLES = 4
SAMPLE_AFTER = 8e-9

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERRORS = ("Error:", "error:", "Timestep too small", "timestep too small",
          "simulation(s) aborted", "doAnalyses:")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


class Subckt:
    def __init__(self, name, ports, body):
        self.name, self.ports, self.body = name, ports, body


def subckts(text, source="netlist"):
    """Subcircuits of a netlist by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise NetlistError(f"{source}: .subckt {line.split()[1]} inside {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t and t != "params:"], [])
        elif word == ".ends":
            if not current:
                raise NetlistError(f"{source}: .ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.body.append(line)
    if current:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return found


class Element:
    def __init__(self, name, nodes, model, rest):
        self.name, self.nodes, self.model, self.rest = name, nodes, model, rest

    @property
    def kind(self):
        return self.name[0].upper()

    def text(self):
        return " ".join([self.name] + self.nodes + ([self.model] if self.model else []) + self.rest)


def element(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    kind = tokens[0][0].upper()
    if kind == "X":
        k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        if k < 3:
            raise NetlistError(f"can't read instance line '{line}'")
        return Element(tokens[0], tokens[1:k - 1], tokens[k - 1], tokens[k:])
    if kind not in NODES or len(tokens) < NODES[kind] + 1:
        raise NetlistError(f"can't read element line '{line}'")
    n = NODES[kind]
    return Element(tokens[0], tokens[1:1 + n], None, tokens[1 + n:])


def is_rail(net):
    return bool(RAIL.match(net))


def private(rail, block):
    return f"{rail}_{block}"


# ----------------------------------------------------------------------------
# The column: each extracted device on its leaf's rails
# ----------------------------------------------------------------------------

class SplitColumn:
    """The extracted column with the rail pins of each device moved to RAIL_LEAF, brought
    out as extra ports. A device's leaf is that of the schematic device on the same nets
    (cells/column.sp flattened, inner nets named as Magic names them), else that of the
    leaf instance whose prefix all its other nets carry. The wire and any device left
    unmatched stay on the column's own rails."""

    def __init__(self, column, library, extracted):
        self.library = library
        self.name = column.name + "_energy"
        self.counts = Counter()
        self.extra = []
        self.prefixes = {}
        schematic = []
        for line in column.body:
            if line.startswith("."):
                raise NetlistError(f"{column.name}: can't copy '{line}'")
            el = element(line)
            if el.kind == "X" and el.model.lower() in library:
                self.prefixes[el.name.lower()] = library[el.model.lower()].name
                schematic += self.flatten(el, library[el.model.lower()])
        if [p.lower() for p in extracted.ports] != [p.lower() for p in column.ports]:
            raise NetlistError(f"the extracted {column.name}'s ports differ from the schematic's")
        self.ports = list(extracted.ports)
        self.blocks = {}
        for el in schematic:
            self.blocks.setdefault(self.key(el), set()).add(self.owner(el))
        self.matched = Counter()
        self.lines = [self.move(line) for line in extracted.body]

    def flatten(self, inst, leaf, prefix=None, ports=None):
        """Devices of the leaf with inner nets named PREFIX_NET (lower case), rails
        renamed to the leaf's own, and kit cells and own blocks inside flattened too."""
        if len(inst.nodes) != len(leaf.ports):
            raise NetlistError(f"{inst.name}: {len(inst.nodes)} nodes, "
                               f"{leaf.name} has {len(leaf.ports)} ports")
        if prefix is None:
            self.counts[leaf.name] += 1
            prefix = inst.name.lower()
            inst.nodes = [self.rail(n, leaf.name) for n in inst.nodes]
        ports = {p.lower(): n for p, n in zip(leaf.ports, inst.nodes)}
        out = []
        for line in leaf.body:
            if line.startswith("."):
                raise NetlistError(f"{leaf.name}: can't flatten '{line}'")
            el = element(line)
            el.nodes = [n if n == "0" else ports.get(n.lower(), f"{prefix}_{n}".lower()) for n in el.nodes]
            if el.kind == "X" and el.model.lower() in self.library:
                out += self.flatten(el, self.library[el.model.lower()], f"{prefix}_{el.name}".lower())
            else:
                out.append(el)
        return out

    def rail(self, net, block):
        if not is_rail(net):
            return net
        for rail, known in self.extra:
            if rail.lower() == net.lower() and known == block:
                return private(rail, block)
        self.extra.append((net, block))
        return private(net, block)

    def plain(self, net):
        """A net with a leaf's rail taken back to the column's."""
        for rail, block in self.extra:
            if net.lower() == private(rail, block).lower():
                return rail.lower()
        return net.lower()

    def owner(self, el):
        for n in el.nodes:
            for rail, block in self.extra:
                if n.lower() == private(rail, block).lower():
                    return block
        return None

    def key(self, el):
        """Model and nets of a device, drain and source in either order."""
        nodes = [self.plain(n) for n in el.nodes]
        model = (el.model or el.kind).lower()
        if el.kind == "X" and model.startswith("sg13_") and len(nodes) == 4:
            return (model, nodes[1], frozenset((nodes[0], nodes[2])), nodes[3])
        if len(nodes) == 2:
            return (model, frozenset(nodes))
        return (model, tuple(nodes))

    def move(self, line):
        if line.startswith("."):
            raise NetlistError(f"extracted column: can't copy '{line}'")
        el = element(line)
        if el.kind == "C" or not any(is_rail(n) for n in el.nodes):
            return line
        blocks = self.blocks.get(self.key(el), set()) - {None}
        how = "nets"
        if len(blocks) != 1:
            inner = {n.lower().split("_")[0] for n in el.nodes if not is_rail(n) and n != "0"}
            blocks = {self.prefixes[p] for p in inner if p in self.prefixes}
            how = "names" if len(inner) == 1 and len(blocks) == 1 else None
        if how is None:
            self.matched["unmatched"] += 1
            return line
        self.matched[how] += 1
        block = blocks.pop()
        el.nodes = [self.rail(n, block) for n in el.nodes]
        return el.text()

    def text(self, source):
        ports = self.ports + [private(r, b) for r, b in self.extra]
        out = [f"* generated by {source} from the extracted {SPLIT}; do not edit",
               f".subckt {self.name} {' '.join(ports)}"]
        out += self.lines
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# The top: one ammeter for each rail of each block
# ----------------------------------------------------------------------------

class MeteredTop:
    def __init__(self, top, column=None):
        """column: a SplitColumn to put in place of each column instance, or None to
        meter the column as one block."""
        self.name = top.name + "_energy"
        self.ports = list(top.ports)
        self.rails = []          # (block, rail) in order of first use
        self.counts = Counter()
        nets = set(p.lower() for p in top.ports)
        for line in top.body:
            if line.startswith("."):
                raise NetlistError(f"{top.name}: can't copy '{line}'")
        elements = [element(line) for line in top.body]
        for el in elements:
            nets.update(n.lower() for n in el.nodes)
        self.nets = nets
        lines = []
        for el in elements:
            block = el.model if el.kind == "X" else "top"
            self.counts[block] += 1
            if column is not None and el.kind == "X" and el.model.lower() == SPLIT:
                el.nodes = [self.meter(n, SPLIT) for n in el.nodes]
                el.nodes += [self.meter(r, leaf) for r, leaf in column.extra]
                el.model = column.name
                for leaf, n in column.counts.items():
                    self.counts[leaf] += n
            else:
                el.nodes = [self.meter(n, block) for n in el.nodes]
            lines.append(el.text())
        self.lines = lines

    def meter(self, net, block):
        if not is_rail(net):
            return net
        if private(net, block).lower() in self.nets:
            raise NetlistError(f"net {private(net, block)} already exists in the top")
        for known, rail in self.rails:
            if known == block and rail.lower() == net.lower():
                return private(rail, block)
        self.rails.append((block, net))
        return private(net, block)

    def blocks(self):
        """Blocks in order of first use, each with its rails."""
        out = {}
        for block, rail in self.rails:
            out.setdefault(block, []).append(rail)
        return out

    @staticmethod
    def ammeter(block, rail):
        return f"VM_{block}_{rail}"

    def text(self, source):
        out = [f"* generated by {source} from cells/{TOP}.sp; do not edit",
               f".subckt {self.name} {' '.join(self.ports)}"]
        out += [f"{self.ammeter(b, r)} {r} {private(r, b)} 0" for b, r in self.rails]
        out += self.lines
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def load_pattern(source):
    spec = importlib.util.spec_from_file_location("macro_pattern", source / "benches" / "macro_pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pattern(mp):
    """Reset, wake, the writes and reads, then idle cycles with EN low and A, D and WE
    held; returns the pattern and the cycles measured."""
    p = mp.Pattern()
    mp.start(p)
    measure = {"write": [], "read": [], "idle": []}
    for w, data in WRITES:
        measure["write"].append(len(p.cyc))
        p.write(w, data)
        measure["read"].append(len(p.cyc))
        p.read(w, d=data)
    for _ in range(IDLES):
        last = p.cyc[-1]
        measure["idle"].append(len(p.cyc))
        p.add(en=0, we=last["we"], a=last["a"], d=last["d"])
    return p, {op: cycles[1:] for op, cycles in measure.items()}


def typ_corner(root):
    limits = tomllib.loads((root / "signoff" / "sevnblram.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == "typ":
            return corner
    raise NetlistError("signoff/sevnblram.limits.toml has no corner typ")


def kit_library():
    try:
        return ngspice.kit_library()
    except ngspice.SimulationError as exc:
        raise NetlistError(str(exc)) from None


def kit_header(corner):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise NetlistError("PDK_ROOT is not set")
    models = f"{kit}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    return [f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
            f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
            f".lib {models}/cornerDIO.lib dio_tt",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".include {kit_library()}"]


def cell_files(source, models, skip):
    """cells/*.sp files that define the own subcircuits used, and those they use."""
    defined = {}
    for path in sorted((source / "cells").glob("*.sp")):
        if path.name in skip:
            continue
        try:
            for name, sub in subckts(path.read_text(), path.name).items():
                defined[name] = (path, sub)
        except NetlistError as exc:
            raise NetlistError(f"cells: {exc}") from None
    files, todo, seen = [], [m.lower() for m in models], set()
    while todo:
        name = todo.pop()
        if name in seen or name not in defined:
            continue
        seen.add(name)
        path, sub = defined[name]
        if path not in files:
            files.append(path)
        todo += [element(line).model.lower() for line in sub.body
                 if line[0].upper() == "X" and not line.startswith(".")]
    return files, {n: s for n, (p, s) in defined.items()}


def deck_body(macro_text, top_name, top_ports):
    """benches/macro.sp without its includes of the top, the stimulus and the cycles,
    its saves and its .control blocks; the macro instance takes the metered top, with an
    ammeter on each rail pin. Returns the lines, the pin ammeters (port, node), the deck
    node of each port and the bench's tran line."""
    out, pins, nodes = [], [], None
    inside = False
    joined = []
    for raw in macro_text.splitlines()[1:]:
        if raw.strip().startswith("+") and joined:
            joined[-1] += " " + raw.strip()[1:]
        else:
            joined.append(raw)
    tran = None
    for line in joined:
        s = line.strip()
        word = s.split()[0].lower() if s else ""
        if word == ".control":
            inside = True
            continue
        if word == ".endc":
            inside = False
            continue
        if inside:
            if word == "tran":
                tran = s
            continue
        if word in (".save", ".end"):
            continue
        if word == ".include":
            path = s.split()[1]
            if path.endswith(f"cells/{TOP}.sp") or "macro_stim" in path or "macro_cycles" in path:
                continue
        if word.startswith("x") and not s.startswith("*"):
            el = element(s)
            if el.model.lower() == TOP:
                if len(el.nodes) != len(top_ports):
                    raise NetlistError(f"macro.sp: {el.name} has {len(el.nodes)} nodes, "
                                       f"{TOP} has {len(top_ports)} ports")
                nodes = dict(zip((p.lower() for p in top_ports), el.nodes))
                for i, port in enumerate(top_ports):
                    if is_rail(port):
                        pins.append((port, el.nodes[i]))
                        el.nodes[i] = f"{el.nodes[i]}_pin"
                el.model = top_name
                out += [f"VM_pin_{port} {node} {node}_pin 0" for port, node in pins]
                out.append(el.text())
                continue
        out.append(line)
    if nodes is None:
        raise NetlistError(f"macro.sp: no instance of {TOP}")
    if tran is None:
        raise NetlistError("macro.sp: no tran line")
    return out, pins, nodes, tran


def absolute_includes(lines, source, root):
    out = []
    for line in lines:
        s = line.strip()
        if s.lower().startswith(".include"):
            path = s.split()[1].strip("'\"")
            if not os.path.isabs(path):
                first = source / path
                path = str(first if first.exists() else root / path)
            line = f".include {path}"
        out.append(line)
    return out


def build(source, root, out, mode, extracted_path, cmd):
    """Write one run folder: .spiceinit, the metered top, the deck and meters.json."""
    out.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise NetlistError("PDK_ROOT is not set")
    osdi = f"{kit}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (out / ".spiceinit").write_text("".join(f"osdi '{osdi}/{n}'\n" for n in OSDI))

    top = subckts((source / "cells" / f"{TOP}.sp").read_text(), f"cells/{TOP}.sp").get(TOP)
    if top is None:
        raise NetlistError(f"cells/{TOP}.sp has no subcircuit {TOP}")
    extracted = subckts(Path(extracted_path).read_text(), str(extracted_path)).get(SPLIT)
    if extracted is None:
        raise NetlistError(f"{extracted_path} has no subcircuit {SPLIT}")
    column = None
    skip = {f"{TOP}.sp"}
    if mode == "split":
        _, library = cell_files(source, [], skip | {f"{SPLIT}.sp"})
        library.update(subckts(Path(kit_library()).read_text(), "the kit's standard cells"))
        col = subckts((source / "cells" / f"{SPLIT}.sp").read_text(), f"cells/{SPLIT}.sp").get(SPLIT)
        if col is None:
            raise NetlistError(f"cells/{SPLIT}.sp has no subcircuit {SPLIT}")
        column = SplitColumn(col, library, extracted)
    metered = MeteredTop(top, column)
    skip.add(f"{SPLIT}.sp")
    models = [element(line).model for line in metered.lines if line[0].upper() == "X"]
    if column:
        models += [element(line).model for line in column.lines if line[0].upper() == "X"]
    files, _ = cell_files(source, models, skip)

    netlist = metered.text(cmd) + (column.text(cmd) if column else "")
    (out / "sevnblram_energy.sp").write_text(netlist)

    mp = load_pattern(source)
    p, measure = pattern(mp)
    corner = typ_corner(root)
    vdd = float(corner["vdd"])
    body, pins, nodes, tran = deck_body((source / "benches" / "macro.sp").read_text(),
                                        metered.name, top.ports)
    tstop = mp.T0 + len(p.cyc) * mp.PERIOD + 1e-9
    tran = tran.replace("$&tstop", f"{tstop:.6g}")
    stim = [ln for ln in mp.stim_text(p, "benches/energy.py").splitlines()
            if not ln.lower().startswith(".save")]

    meters = []
    for block, rails in metered.blocks().items():
        label = LABELS.get(block.lower(), block)
        if block.lower() == SPLIT:
            label = WIRE_LABEL[mode]
        probes = [[f"v(xs.{private(r, block)})".lower(),
                   f"i(v.xs.{MeteredTop.ammeter(block, r)})".lower()] for r in rails]
        meters.append(dict(block=block, label=label, count=metered.counts[block], rails=rails, probes=probes))
    pin = dict(block="pin", label="total at the pin", count=1, rails=[p for p, _ in pins],
               probes=[[f"v({n})".lower(), f"i(vm_pin_{p})".lower()] for p, n in pins])
    meter_vectors = [v for m in meters + [pin] for pair in m["probes"] for v in pair]

    wl = sorted((n for n in metered.nets if re.fullmatch(r"wl\d+", n)), key=lambda n: int(n[2:]))
    qpins = sorted((p for p in top.ports if re.fullmatch(r"q\d+", p.lower())), key=lambda p: int(p[1:]))
    first_column = next((el.name for el in map(element, metered.lines)
                         if el.kind == "X" and el.model.lower() in (SPLIT, f"{SPLIT}_energy")), None)
    missing = [n for n in ("sae",) if n not in metered.nets]
    if len(wl) != mp.WORDS or len(qpins) != mp.BITS or first_column is None or missing or "clk" not in nodes:
        raise NetlistError(f"the top lacks probes: {len(wl)} word lines, {len(qpins)} Q pins, "
                           f"column {first_column}, missing {missing}")
    probes = dict(wl=[f"v(xs.{n})" for n in wl], sae="v(xs.sae)",
                  bl=f"v(xs.{first_column}.bl)".lower(), blb=f"v(xs.{first_column}.blb)".lower(),
                  q=[f"v({nodes[q.lower()]})" for q in qpins])
    clock = f"v({nodes['clk']})"
    wave_vectors = [clock] + probes["wl"] + [probes["sae"], probes["bl"], probes["blb"]] + probes["q"]

    deck = [f"sevnblram energy by block ({mode} column), generated by {cmd}"]
    deck += kit_header(corner)
    deck += [f".include {f}" for f in files]
    if mode == "whole":
        deck.append(f".include {Path(extracted_path).resolve()}")
    deck.append(f".include {(out / 'sevnblram_energy.sp').resolve()}")
    deck += absolute_includes(body, source, root)
    deck += stim
    saves = sorted(set(meter_vectors + [clock] + wave_vectors))
    deck += [".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    deck += [".control", "set num_threads=1", tran, "rusage all",
             "set wr_vecnames", "set wr_singlescale",
             "wrdata energy_meters.txt " + " ".join([clock] + meter_vectors),
             "wrdata energy_waves.txt " + " ".join(wave_vectors),
             ".endc", ".end"]
    (out / "energy.sp").write_text("\n".join(deck) + "\n")

    expected = [q for _, q in mp.expected(p.cyc)]
    spec = dict(mode=mode, meters=meters, pin=pin, period=mp.PERIOD, t0=mp.T0, vdd=vdd,
                cycles=p.cyc, measure=measure, probes=probes, clock=clock,
                sample_after=SAMPLE_AFTER, expected_q=expected)
    (out / "meters.json").write_text(json.dumps(spec, indent=1))
    notes = []
    if column:
        moved = column.matched["nets"] + column.matched["names"]
        total = moved + column.matched["unmatched"]
        notes.append(f"column split: {moved} of {total} extracted devices on a rail moved to their "
                     f"leaf's ammeter, {column.matched['nets']} matched to the schematic by their nets "
                     f"and {column.matched['names']} by their net names; the rest stay with the wire")
    return notes


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folders):
    """ngspice in each folder at once, one thread each; returns the exit codes."""
    logs = [open(folder / "energy.log", "w") for folder in folders]
    procs = [subprocess.Popen(["ngspice", "-b", "energy.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT) for folder, log in zip(folders, logs)]
    codes = [proc.wait() for proc in procs]
    for log in logs:
        log.close()
    return codes


def check(folder, code):
    text = (folder / "energy.log").read_text()
    for marker in ERRORS:
        if marker in text:
            raise NetlistError(f"{folder}: ngspice reported '{marker}' (see {folder / 'energy.log'})")
    if code != 0:
        raise NetlistError(f"{folder}: ngspice exited with {code} (see {folder / 'energy.log'})")
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    return (f"{folder.name}: {found.group(1) if found else '?'} s of analysis, "
            f"{points.group(1) if points else '?'} time points")


def main(argv):
    ap = argparse.ArgumentParser(description="Energy by block at typ, outside CI.")
    ap.add_argument("--extracted", required=True, help="the extracted column (signoff extract)")
    ap.add_argument("--out", default="build/energy")
    ap.add_argument("--source", default=str(ROOT), help="tree to take cells/ and benches/ from")
    ap.add_argument("--check", action="store_true",
                    help="also run the column whole, on two rails, and compare the totals")
    args = ap.parse_args(argv[1:])
    source, out = Path(args.source).resolve(), Path(args.out)
    cmd = "benches/energy.py"
    modes = ["split", "whole"] if args.check else ["split"]
    try:
        notes = []
        for mode in modes:
            notes += build(source, ROOT, out / mode, mode, args.extracted, cmd)
        began = time.time()
        codes = run([out / mode for mode in modes])
        runs = [check(out / mode, code) for mode, code in zip(modes, codes)]
        reports = {mode: post.report(out / mode) for mode in modes}
    except (NetlistError, post.EnergyError, OSError) as exc:
        print(f"energy: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    print(f"{'; '.join(runs)}; {time.time() - began:.0f} s wall")
    failed = 0
    for mode in modes:
        lines, errors, _ = reports[mode]
        print(f"\n==== {mode} column ({out / mode})")
        print("\n".join(lines))
        failed += errors
    if "whole" in reports:
        split, whole = reports["split"][2], reports["whole"][2]
        print("\n==== split column against the whole column, total at the pin")
        worst = 0.0
        for op in ("write", "read", "idle"):
            diff = (split[op] - whole[op]) / whole[op] * 100
            if op != "idle":
                worst = max(worst, abs(diff))
            print(f"{op:<6} split {split[op] * 1e12:8.3f} pJ, "
                  f"whole {whole[op] * 1e12:8.3f} pJ, {diff:+.2f} %")
        print(f"split_vs_whole_pct = {worst:.3f}")
        if worst > MATCH_PCT:
            print(f"energy: the split column's total is {worst:.1f} % off the whole column's "
                  f"(at most {MATCH_PCT:g} %)", file=sys.stderr)
            return 1
    if failed:
        print(f"energy: {failed} wrong Q bits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
