# ----------------------------------------------------------------------------
# energy_post.py: energy by block from the ammeter waves
# ----------------------------------------------------------------------------
"""Energy by block of a run of benches/energy.py, from the files in its run folder:

- energy_meters.txt (wrdata at the simulator's own points): the clock pin, and for each
  ammeter the rail voltage behind it and its current into the block.
- energy_waves.txt: word lines, SAE, column 0's bit-lines and the Q pins.
- meters.json: the ammeters, the cycle list and the measured cycles.

A block's energy in a cycle is the integral of v x i, summed over its rails, from the
clock pin's rising edge (at half the supply) to the next. `python3 benches/energy_post.py
DIR` prints the table; a missing, short or garbled input is an error, never a zero.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402

# clock edges farther than this from their nominal time are an error
EDGE_SLACK = 1e-9


class EnergyError(Exception):
    pass


# ---- inputs ----

def read_waves(path):
    """Vectors of a wrdata file by lower-case name, time first and increasing."""
    try:
        names, rows = macro_post.read_table(path)
    except macro_post.SampleError as exc:
        raise EnergyError(str(exc)) from None
    if len(rows) < 2:
        raise EnergyError(f"{path}: fewer than two samples")
    if not names or names[0] != "time":
        raise EnergyError(f"{path}: header does not start with time")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EnergyError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise EnergyError(f"{path}: time is not increasing")
    return {n: data[:, i] for i, n in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise EnergyError(f"no vector {name} in the waves")
    return waves[key]


def read_meters(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such file")
    try:
        spec = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise EnergyError(f"{path}: {exc}") from None
    for key in ("meters", "pin", "period", "t0", "vdd", "cycles", "measure", "probes"):
        if key not in spec:
            raise EnergyError(f"{path}: no entry {key}")
    return spec


# ---- windows and integrals ----

def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated between points."""
    below = v < level
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def cycle_edges(t, clk, level, ncyc, t0, period):
    """Rising clock edge of cycles 0 .. ncyc (ncyc + 1 edges), each found within
    EDGE_SLACK of t0 + c x period."""
    edges = rising_edges(t, clk, level)
    out = []
    for c in range(ncyc + 1):
        nominal = t0 + c * period
        near = edges[np.abs(edges - nominal) < EDGE_SLACK]
        if len(near) != 1:
            raise EnergyError(f"cycle {c}: {len(near)} rising clock edges within "
                              f"{EDGE_SLACK * 1e9:g} ns of {nominal * 1e9:.3f} ns")
        out.append(float(near[0]))
    return np.array(out)


def integrate(t, y, a, b):
    """Integral of y over [a, b], trapezoidal on the simulator's points."""
    try:
        return macro_post.average(t, y, a, b) * (b - a)
    except macro_post.SampleError as exc:
        raise EnergyError(str(exc)) from None


def meter_power(waves, meter):
    """Power into a block: v x i summed over its rails."""
    power = 0
    for volt, amp in meter["probes"]:
        power = power + vector(waves, volt) * vector(waves, amp)
    return power


def energies(waves, spec, edges):
    """Energy of every block and of the pin in every cycle, in J."""
    t = vector(waves, "time")
    out = {}
    for meter in spec["meters"] + [spec["pin"]]:
        p = meter_power(waves, meter)
        out[meter["block"]] = [integrate(t, p, edges[c], edges[c + 1]) for c in range(len(edges) - 1)]
    return out


def mean_over(values, cycles):
    if not cycles:
        raise EnergyError("no cycle to average over")
    return float(np.mean([values[c] for c in cycles]))


# ---- read-back and waves ----

def sample(t, y, at):
    if not t[0] <= at <= t[-1]:
        raise EnergyError(f"sample at {at:.4g} s outside the run")
    return float(np.interp(at, t, y))


def q_words(waves, qpins, edges, after, vdd):
    """Q word 'after' seconds past each cycle's rising edge, bit b from qpins[b]."""
    t = vector(waves, "time")
    words = []
    for edge in edges[:-1]:
        word = 0
        for b, name in enumerate(qpins):
            if sample(t, vector(waves, name), edge + after) > vdd / 2:
                word |= 1 << b
        words.append(word)
    return words


def wrong_bits(words, expected, cycles):
    """(cycle, bit) of every Q bit that differs from the expected word."""
    out = []
    for c in cycles:
        diff = words[c] ^ expected[c]
        out += [(c, b) for b in range(diff.bit_length()) if (diff >> b) & 1]
    return out


def wave_summary(waves, probes, edges, cycles):
    """Per cycle: peak of the selected word line, highest other word line, SAE peak,
    and column 0's lowest BL and BLB."""
    t = vector(waves, "time")
    rows = []
    for c, cyc in enumerate(cycles):
        inside = (t >= edges[c]) & (t < edges[c + 1])
        if not inside.any():
            raise EnergyError(f"no time point in cycle {c}")
        sel = cyc["a"] if cyc["rst_n"] and cyc["en"] else None
        peaks = [float(np.max(vector(waves, n)[inside])) for n in probes["wl"]]
        rows.append(dict(
            selected=peaks[sel] if sel is not None else None,
            other=max(p for w, p in enumerate(peaks) if w != sel),
            sae=float(np.max(vector(waves, probes["sae"])[inside])),
            bl=float(np.min(vector(waves, probes["bl"])[inside])),
            blb=float(np.min(vector(waves, probes["blb"])[inside]))))
    return rows


# ---- report ----

def kind(c):
    if not c["rst_n"]:
        return "reset"
    if c["en"]:
        return "write" if c["we"] else "read"
    return "idle" if not c["pd"] else "pd"


def report(folder):
    """The report's lines and the number of wrong bits."""
    folder = Path(folder)
    spec = read_meters(folder / "meters.json")
    meters = read_waves(folder / "energy_meters.txt")
    waves = read_waves(folder / "energy_waves.txt")
    cycles = spec["cycles"]
    vdd = spec["vdd"]
    edges = cycle_edges(vector(meters, "time"), vector(meters, spec["clock"]), vdd / 2,
                        len(cycles), spec["t0"], spec["period"])
    energy = energies(meters, spec, edges)
    measure = spec["measure"]
    for op in ("write", "read", "idle"):
        for c in measure[op]:
            if kind(cycles[c]) != op:
                raise EnergyError(f"cycle {c} is a {kind(cycles[c])}, measured as a {op}")

    lines = [f"{'cycle':>5} {'op':<6} {'addr':>4} {'D/Q want':>8} {'Q got':>6}  "
             f"{'WL sel':>6} {'WL other':>8} {'SAE':>5} {'BL min':>6} {'BLB min':>7}  {'E pin pJ':>8}"]
    words = q_words(waves, spec["probes"]["q"], edges, spec["sample_after"], vdd)
    expected = spec["expected_q"]
    summary = wave_summary(waves, spec["probes"], edges, cycles)
    for c, cyc in enumerate(cycles):
        s = summary[c]
        sel = f"{s['selected']:6.3f}" if s["selected"] is not None else f"{'-':>6}"
        want = f"{cyc['d']:04X}" if kind(cyc) == "write" else f"{expected[c]:04X}"
        lines.append(f"{c:5d} {kind(cyc):<6} {cyc['a']:4d} {want:>8} {words[c]:04X}    {sel} "
                     f"{s['other']:8.3f} {s['sae']:5.2f} {s['bl']:6.3f} {s['blb']:7.3f}  "
                     f"{energy[spec['pin']['block']][c] * 1e12:8.3f}")
    errors = wrong_bits(words, expected, range(len(cycles)))

    lines += ["", f"energy by block, pJ a cycle, mean of cycles {measure['write']} (write), "
              f"{measure['read']} (read), {measure['idle']} (idle)",
              f"{'block':<28} {'rails':<10} {'write':>8} {'read':>8} {'idle':>8}"]
    totals = {op: 0.0 for op in measure}
    for m in spec["meters"]:
        values = {op: mean_over(energy[m["block"]], measure[op]) for op in measure}
        for op in measure:
            totals[op] += values[op]
        label = m["label"] + (f" x{m['count']}" if m["count"] > 1 else "")
        lines.append(f"{label:<28} {','.join(m['rails']):<10} " +
                     " ".join(f"{values[op] * 1e12:8.3f}" for op in ("write", "read", "idle")))
    pin = {op: mean_over(energy[spec["pin"]["block"]], measure[op]) for op in measure}
    lines.append(f"{'sum of blocks':<28} {'':<10} " +
                 " ".join(f"{totals[op] * 1e12:8.3f}" for op in ("write", "read", "idle")))
    lines.append(f"{'total at the pin':<28} {','.join(spec['pin']['rails']):<10} " +
                 " ".join(f"{pin[op] * 1e12:8.3f}" for op in ("write", "read", "idle")))
    for op in ("write", "read", "idle"):
        each = ", ".join(f"{energy[spec['pin']['block']][c] * 1e12:.3f}" for c in measure[op])
        lines.append(f"{op} cycles at the pin: {each} pJ")
    lines.append("")
    lines.append(f"e_write_pj = {pin['write'] * 1e12:.4f}")
    lines.append(f"e_read_pj = {pin['read'] * 1e12:.4f}")
    lines.append(f"e_idle_pj = {pin['idle'] * 1e12:.4f}")
    lines.append(f"active_power_mw = {(pin['write'] + pin['read']) / 2 / spec['period'] * 1e3:.4f}")
    lines.append(f"closure_pct = {closure_pct(totals, pin):.4f}")
    lines.append(f"bit_errors = {len(errors)}")
    for c, b in errors[:20]:
        lines.append(f"energy: cycle {c} ({kind(cycles[c])}): Q{b} wrong")
    return lines, len(errors), pin


def closure_pct(totals, pin):
    """Largest gap between the sum of blocks and the pin, in % of the pin."""
    return max(abs(totals[op] - pin[op]) / abs(pin[op]) * 100 for op in pin)


def main(argv):
    ap = argparse.ArgumentParser(description="Energy by block of a run of benches/energy.py.")
    ap.add_argument("folder")
    args = ap.parse_args(argv[1:])
    try:
        lines, errors, _ = report(args.folder)
    except EnergyError as exc:
        print(f"energy_post: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
