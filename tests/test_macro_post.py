"""Tests of the whole-macro bench's pattern (benches/macro_pattern.py) and of its
bit-error count (benches/macro_post.py), on sample files with known answers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import macro_pattern as mp  # noqa: E402
import macro_post as post  # noqa: E402


def sample_file(path, vdd=1.2, mem_of=None, q_of=None, high=None, low=0.02):
    """Write a sample file as the deck would, from expected (or altered) contents."""
    cyc = mp.cycles()
    exp = mp.expected(cyc)
    high = vdd - 0.01 if high is None else high
    names = ["time", "vsup"] + [f"q{b}" for b in range(mp.BITS)] + \
        [f"xs.xc{b}.xb{w}.q" for w in range(mp.WORDS) for b in range(mp.BITS)]
    rows = []
    for k in range(0, len(cyc) + 1):
        mem, q = exp[k - 1] if k else ([mp.checkerboard(w) for w in range(mp.WORDS)], mp.initial_q())
        if mem_of:
            mem = mem_of(k, list(mem))
        if q_of:
            q = q_of(k, q)
        row = [k * mp.PERIOD, vdd]
        row += [high if (q >> b) & 1 else low for b in range(mp.BITS)]
        row += [high if (mem[w] >> b) & 1 else low for w in range(mp.WORDS) for b in range(mp.BITS)]
        rows.append(row)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows) + "\n"
    path.write_text(text)
    return path


def errors(path):
    names, rows = post.read_samples(path)
    return post.count_errors(names, rows)


def test_clean_run_has_no_errors(tmp_path):
    assert errors(sample_file(tmp_path / "s.txt")) == []


def test_one_wrong_node_at_one_sample_counts_once(tmp_path):
    def flip(k, mem):
        if k == 30:
            mem[7] ^= 1 << 3
        return mem
    e = errors(sample_file(tmp_path / "s.txt", mem_of=flip))
    assert e == [(30, "word 7 bit 3")]


def test_wrong_q_bit_counts(tmp_path):
    e = errors(sample_file(tmp_path / "s.txt", q_of=lambda k, q: q ^ 1 if k == 12 else q))
    assert e == [(12, "Q0")]


def test_threshold_is_half_the_sampled_supply(tmp_path):
    # nodes at 0.58 V read as 1 on a 1.08 V supply and as 0 on a 1.2 V supply
    assert errors(sample_file(tmp_path / "a.txt", vdd=1.08, high=0.58)) == []
    assert len(errors(sample_file(tmp_path / "b.txt", vdd=1.2, high=0.58))) > 0


def test_second_row_selected_by_one_address_is_caught(tmp_path):
    """Second review case 1: a predecode slip makes line lo0 ignore A1, so addresses 0
    and 2 each raise WL[0] and WL[2]. The first write of the pair (word 0) also writes
    row 2, which still holds the checkerboard: the very next sample must show it."""
    cyc = mp.cycles()
    partner = {0: 2, 2: 0}
    faulty = [mp.checkerboard(w) for w in range(mp.WORDS)]
    per_sample = {}
    for k, c in enumerate(cyc, start=1):
        if c["en"] and c["we"]:
            faulty[c["a"]] = c["d"]
            if c["a"] in partner:
                faulty[partner[c["a"]]] = c["d"]
        per_sample[k] = list(faulty)
    e = errors(sample_file(tmp_path / "s.txt", mem_of=lambda k, mem: per_sample.get(k, mem)))
    w0 = [i for i, c in enumerate(cyc) if c["en"] and c["we"] and c["a"] == 0][0]
    assert e and e[0][0] == w0 + 1 and "word 2" in e[0][1]


def test_every_read_changes_q_and_opposes_the_last_write():
    """Design review R6 and second review case 4, as properties of the pattern."""
    cyc = mp.cycles()
    exp = mp.expected(cyc)
    q_before = mp.initial_q()
    for i in mp.reads(cyc):
        q = exp[i][1]
        assert q != q_before, f"read in cycle {i} leaves Q unchanged"
        assert q == mp.inverse(q_before), f"read in cycle {i} does not change every bit"
        if i - 1 in mp.writes(cyc):
            assert q == mp.inverse(cyc[i - 1]["d"]), f"read in cycle {i} holds the data just written"
        q_before = q


def test_pattern_writes_every_word_and_reads_it_back():
    cyc = mp.cycles()
    written = {cyc[i]["a"] for i in mp.writes(cyc)}
    assert written == set(range(mp.WORDS))
    last_write = {cyc[i]["a"]: i for i in mp.writes(cyc)}
    read_after = {cyc[i]["a"] for i in mp.reads(cyc) if i > last_write[cyc[i]["a"]]}
    assert read_after == set(range(mp.WORDS))


def test_write_at_sleep_entry_is_in_the_pattern():
    """Design review R1: the last write is sampled at the same edge as PD = 1."""
    cyc = mp.cycles()
    s0 = [i for i in mp.writes(cyc) if cyc[i]["pd"] == 1]
    assert len(s0) == 1 and cyc[s0[0] - 1]["pd"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.SampleError):
        post.read_samples(tmp_path / "none.txt")
    assert post.main(["macro_post", str(tmp_path)]) == 1


def test_garbled_file_fails():
    with pytest.raises(post.SampleError):
        post.read_samples(ROOT / "tests" / "cases" / "macro_samples_garbled.txt")


def test_short_run_fails(tmp_path):
    p = sample_file(tmp_path / "s.txt")
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(post.SampleError):
        errors(p)


def test_missing_storage_node_fails(tmp_path):
    p = sample_file(tmp_path / "s.txt")
    lines = p.read_text().splitlines()
    lines = [" ".join(ln.split()[:-1]) for ln in lines]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.SampleError):
        errors(p)


def test_generated_includes_are_current():
    assert (ROOT / "benches" / "macro_stim.inc").read_text() == mp.stim_text()
    assert (ROOT / "benches" / "macro_cycles.inc").read_text() == mp.cycles_text()
