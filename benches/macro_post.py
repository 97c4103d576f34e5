"""bit_errors of the whole-macro bench, from the samples that benches/macro.sp writes.

The deck writes macro_samples.txt into its run folder ($SIGNOFF_DIR): one row a sample
at every cycle end (ngspice `linearize` onto the 10 ns grid), one column a vector, with
a header of vector names. Every storage node (xs.xcB.xbW.q: bit B of word W) and
every Q pin is compared with benches/macro_pattern.py's expected contents at every
sample, against half the supply read at the same sample. bit_errors counts each wrong
node or pin at each sample; a missing, short or garbled file is an error, never a zero.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import macro_pattern as mp  # noqa: E402

NODE = re.compile(r"^(?:v\()?xs\.xc(\d+)\.xb(\d+)\.q\)?$")
QPIN = re.compile(r"^(?:v\()?q(\d+)\)?$")


class SampleError(Exception):
    pass


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no sample file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SampleError(f"{path}: no samples")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise SampleError(f"{path}:{n}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise SampleError(f"{path}:{n}: {exc}") from None
    return names, rows


def columns(names):
    """Map (bit, word) -> column of the storage nodes, bit -> column of the Q pins."""
    low = [n.lower() for n in names]
    nodes, qpins = {}, {}
    for i, n in enumerate(low):
        m = NODE.match(n)
        if m:
            nodes[(int(m.group(1)), int(m.group(2)))] = i
            continue
        m = QPIN.match(n)
        if m:
            qpins[int(m.group(1))] = i
    want = {(b, w) for b in range(mp.BITS) for w in range(mp.WORDS)}
    if set(nodes) != want:
        raise SampleError(f"storage nodes: {len(want - set(nodes))} missing")
    if set(qpins) != set(range(mp.BITS)):
        raise SampleError(f"Q pins: {sorted(set(range(mp.BITS)) - set(qpins))} missing")
    if "time" not in low:
        raise SampleError("no column time")
    sup = [i for i, n in enumerate(low) if n in ("vsup", "v(vsup)")]
    if not sup:
        raise SampleError("no column vsup")
    return nodes, qpins, low.index("time"), sup[0]


def count_errors(names, rows, cyc=None, period=mp.PERIOD):
    """Wrong storage nodes and Q bits summed over every sample (k = 1 .. number of cycles)."""
    cyc = mp.cycles() if cyc is None else cyc
    exp = mp.expected(cyc)
    nodes, qpins, tcol, vcol = columns(names)
    by_k = {}
    for r in rows:
        k = round(r[tcol] / period)
        if abs(r[tcol] - k * period) < period * 1e-3:
            by_k[k] = r
    missing = [k for k in range(1, len(cyc) + 1) if k not in by_k]
    if missing:
        raise SampleError(f"samples missing at cycle ends {missing[:5]}")
    errors = []
    for k in range(1, len(cyc) + 1):
        r = by_k[k]
        half = r[vcol] / 2
        if not half > 0.2:
            raise SampleError(f"sample {k}: supply {r[vcol]} V")
        mem, q = exp[k - 1]
        for (b, w), col in nodes.items():
            if (r[col] > half) != bool((mem[w] >> b) & 1):
                errors.append((k, f"word {w} bit {b}"))
        for b, col in qpins.items():
            if (r[col] > half) != bool((q >> b) & 1):
                errors.append((k, f"Q{b}"))
    return errors


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, rows = read_samples(folder / "macro_samples.txt")
        errors = count_errors(names, rows)
    except SampleError as exc:
        print(f"macro_post: {exc}", file=sys.stderr)
        return 1
    for k, what in errors[:20]:
        print(f"macro_post: sample {k} (cycle {k - 1}): {what} wrong")
    print(f"bit_errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
