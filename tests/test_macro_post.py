# ----------------------------------------------------------------------------
# test_macro_post.py: macro bench pattern and post-processing
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import macro_pattern as mp  # noqa: E402
import macro_post as post  # noqa: E402

CI = mp.ci_pattern()
MARCH = mp.march_pattern()


# ---- sample files as the deck writes them ----

def sample_file(path, cyc=CI.cyc, vdd=1.2, mem_of=None, q_of=None, high=None, low=0.02):
    """Samples at every cycle end from expected (or altered) contents."""
    exp = mp.expected(cyc)
    high = vdd - 0.01 if high is None else high
    names = ["time", "vsup"] + [f"q{b}" for b in range(mp.BITS)] + \
        [mp.cell_node(b, w) for w in range(mp.WORDS) for b in range(mp.BITS)]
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


def errors(path, cyc=CI.cyc):
    names, rows = post.read_samples(path)
    return post.count_errors(names, rows, cyc)


def test_clean_run_has_no_errors(tmp_path):
    assert errors(sample_file(tmp_path / "s.txt")) == []
    assert errors(sample_file(tmp_path / "m.txt", MARCH.cyc), MARCH.cyc) == []


def test_one_wrong_node_at_one_sample_counts_once(tmp_path):
    def flip(k, mem):
        if k == 30:
            mem[7] ^= 1 << 3
        return mem
    assert errors(sample_file(tmp_path / "s.txt", mem_of=flip)) == [(30, "word 7 bit 3")]


def test_wrong_q_bit_counts(tmp_path):
    e = errors(sample_file(tmp_path / "s.txt", q_of=lambda k, q: q ^ 1 if k == 12 else q))
    assert e == [(12, "Q0")]


def test_threshold_is_half_the_sampled_supply(tmp_path):
    # nodes at 0.58 V read as 1 on a 1.08 V supply and as 0 on a 1.2 V supply
    assert errors(sample_file(tmp_path / "a.txt", vdd=1.08, high=0.58)) == []
    assert len(errors(sample_file(tmp_path / "b.txt", vdd=1.2, high=0.58))) > 0


def test_second_row_selected_by_one_address_is_caught(tmp_path):
    """Second review case 1: line lo0 ignoring A1 makes addresses 0 and 2 each raise
    WL[0] and WL[2]; the write of word 0 also writes row 2, and the very next sample
    must show it."""
    cyc = CI.cyc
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
    lines = [" ".join(ln.split()[:-1]) for ln in p.read_text().splitlines()]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.SampleError):
        errors(p)


# ---- properties of the patterns ----

@pytest.mark.parametrize("p", [CI, MARCH], ids=["ci", "march"])
def test_every_read_changes_every_q_bit(p):
    """Design review R6: a dead read cannot pass."""
    exp = mp.expected(p.cyc)
    q_before = mp.initial_q()
    for i in mp.reads(p.cyc):
        assert exp[i][1] == mp.inverse(q_before), f"read in cycle {i} leaves a Q bit unchanged"
        q_before = exp[i][1]


@pytest.mark.parametrize("p", [CI, MARCH], ids=["ci", "march"])
def test_every_word_written_and_sleep_entry_write(p):
    cyc = p.cyc
    assert {cyc[i]["a"] for i in mp.writes(cyc)} == set(range(mp.WORDS))
    s0 = [i for i in mp.writes(cyc) if cyc[i]["pd"] == 1]
    assert len(s0) == 1 and cyc[s0[0] - 1]["pd"] == 0


def test_ci_reads_cover_rows_lines_and_data_after_opposite_writes():
    """Rows 0 and 15, every address line at both values, and both data values in every
    column, each read right after a write of the opposite data."""
    cyc = CI.cyc
    exp = mp.expected(cyc)
    after_write = [i for i in mp.reads(cyc) if i - 1 in mp.writes(cyc)
                   and exp[i][1] == mp.inverse(cyc[i - 1]["d"])]
    rows = {cyc[i]["a"] for i in after_write}
    assert {0, 15} <= rows
    for bit in range(4):
        assert {(a >> bit) & 1 for a in rows} == {0, 1}
    for b in range(mp.BITS):
        assert {(exp[i][1] >> b) & 1 for i in after_write} == {0, 1}


def test_march_reads_every_word_after_each_phase_write():
    cyc = MARCH.cyc
    exp = mp.expected(cyc)
    for data in (lambda w: mp.inverse(mp.checkerboard(w)), mp.checkerboard):
        read_back = {cyc[i]["a"] for i in mp.reads(cyc) if exp[i][1] == data(cyc[i]["a"])}
        assert read_back == set(range(mp.WORDS))


def test_two_sleeps_and_one_wake_with_pd_falling_while_clk_high():
    cyc = CI.cyc
    pd = [c["pd"] for c in cyc]
    falls = [i for i in range(1, len(pd)) if pd[i - 1] and not pd[i]]
    assert len(falls) == 2
    high = [mp.change_time(cyc, i, "pd") for i in falls]
    edges = [mp.T0 + (i - 1) * mp.PERIOD for i in falls]
    phases = [(t - e) % mp.PERIOD for t, e in zip(high, edges)]
    assert phases[0] == pytest.approx(mp.PERIOD / 2)
    assert 0 < phases[1] < mp.PERIOD / 2


def test_standby_window_ends_before_pd_falls():
    m = CI.marks
    t_end = mp.T0 + m["standby_end"] * mp.PERIOD
    assert t_end < mp.change_time(CI.cyc, m["e0"], "pd")
    assert all(c["pd"] == 1 for c in CI.cyc[m["standby"]:m["standby_end"]])


def test_generated_includes_are_current():
    src = "benches/macro_pattern.py"
    assert (ROOT / "benches" / "macro_stim.inc").read_text() == mp.stim_text(CI, src)
    assert (ROOT / "benches" / "macro_cycles.inc").read_text() == mp.cycles_text(CI, src)


def test_march_deck_reads_its_own_includes(tmp_path):
    text = mp.deck_copy((ROOT / "benches" / "macro.sp").read_text(), "build/march")
    assert "build/march/macro_stim.inc" in text and "benches/macro_stim.inc" not in text


# ---- standby split ----

def clocked_current(leak, charge, t_from, t_to, spike=0.3e-9, step=5e-12):
    """VDD current (negative: drawn) with a constant leakage and a triangle of the given
    charge after every CLK edge."""
    t = np.arange(t_from - 1e-9, t_to + 1e-9, step)
    draw = np.full_like(t, leak)
    edge = mp.T0
    while edge < t_to + 1e-9:
        x = t - edge
        tri = np.clip(1 - np.abs(x - spike / 2) / (spike / 2), 0, None)
        draw += tri * 2 * charge / spike
        edge += mp.PERIOD / 2
    return t, -draw


def test_standby_split_known_answer():
    t_from, t_to = mp.T0 + 3 * mp.PERIOD, mp.T0 + 5 * mp.PERIOD
    t, i = clocked_current(1.5e-6, 2e-15, t_from, t_to)
    total, clock, leak = post.standby_split(t, i, t_from, t_to)
    # two edges a period: 2 * 2 fC / 10 ns = 0.4 uA
    assert leak == pytest.approx(1.5e-6, rel=1e-3)
    assert clock == pytest.approx(0.4e-6, rel=1e-2)
    assert total == pytest.approx(1.9e-6, rel=1e-2)


def test_standby_split_sign_follows_the_draw():
    t_from, t_to = mp.T0 + 3 * mp.PERIOD, mp.T0 + 4 * mp.PERIOD
    t, i = clocked_current(1e-6, 0.0, t_from, t_to)
    total, clock, leak = post.standby_split(t, i, t_from, t_to)
    assert total > 0 and leak == pytest.approx(1e-6, rel=1e-6) and abs(clock) < 1e-12


def test_standby_window_not_whole_periods_fails():
    t_from = mp.T0 + 3 * mp.PERIOD
    t, i = clocked_current(1e-6, 1e-15, t_from, t_from + 2 * mp.PERIOD)
    with pytest.raises(post.SampleError):
        post.standby_split(t, i, t_from, t_from + 1.5 * mp.PERIOD)
    with pytest.raises(post.SampleError):
        post.standby_split(t, i, t_from + 1e-9, t_from + 1e-9 + mp.PERIOD)


def test_standby_window_outside_the_run_fails():
    t_from = mp.T0 + 3 * mp.PERIOD
    t, i = clocked_current(1e-6, 1e-15, t_from, t_from + mp.PERIOD)
    with pytest.raises(post.SampleError):
        post.standby_split(t, i, t_from, t_from + 3 * mp.PERIOD)


# ---- word-line glitch ----

def word_lines(cyc, glitches=(), high=1.1, step=50e-12):
    """Every cycle's selected line high over 1..5 ns after its edge, and each glitch
    (line, cycle, volts) as a 0.2 ns pulse at 1 ns."""
    t = np.arange(0, mp.T0 + len(cyc) * mp.PERIOD, step)
    wl = {w: np.zeros_like(t) for w in range(mp.WORDS)}
    for c, a in enumerate(mp.selected(cyc)):
        x = t - (mp.T0 + c * mp.PERIOD)
        if a is not None:
            wl[a][(x > 1e-9) & (x < 5e-9)] = high
    for line, c, v in glitches:
        x = t - (mp.T0 + c * mp.PERIOD)
        wl[line][(x > 1e-9) & (x < 1.2e-9)] = v
    return t, wl


def test_selected_lines_are_not_glitches():
    t, wl = word_lines(CI.cyc)
    v, line, c = post.wl_glitch(t, wl, CI.cyc)
    assert v == 0.0


def test_glitch_known_answer_and_place():
    cyc = CI.cyc
    read0 = [i for i in mp.reads(cyc) if cyc[i]["a"] == 0][0]
    t, wl = word_lines(cyc, [(2, read0, 0.070)])
    assert post.wl_glitch(t, wl, cyc) == (pytest.approx(0.070), 2, read0)


def test_glitch_worst_of_two_in_both_orders():
    cyc = CI.cyc
    a, b = mp.writes(cyc)[3], mp.writes(cyc)[7]
    for (la, va), (lb, vb) in (((3, 0.040), (5, 0.070)), ((3, 0.070), (5, 0.040))):
        t, wl = word_lines(cyc, [(la, a, va), (lb, b, vb)])
        v, line, c = post.wl_glitch(t, wl, cyc)
        assert v == pytest.approx(max(va, vb))
        assert (line, c) == ((la, a) if va > vb else (lb, b))


def test_the_previous_cycles_line_counts_in_the_next_cycle():
    """A selected line still up after the next rising edge is a glitch of that cycle."""
    cyc = CI.cyc
    c = mp.reads(cyc)[1]
    a = cyc[c]["a"]
    t, wl = word_lines(cyc)
    x = t - (mp.T0 + (c + 1) * mp.PERIOD)
    wl[a][(x >= 0) & (x < 0.3e-9)] = 0.5
    assert mp.selected(cyc)[c + 1] != a
    assert post.wl_glitch(t, wl, cyc) == (0.5, a, c + 1)


def test_missing_word_line_fails():
    t, wl = word_lines(CI.cyc)
    del wl[9]
    with pytest.raises(post.SampleError):
        post.wl_glitch(t, wl, CI.cyc)


def test_waves_file_garbled_fails(tmp_path):
    p = tmp_path / "macro_waves.txt"
    p.write_text("time v(vsup) i(vsup)\n0 1.2 -1e-6\n1e-9 1.2 x\n")
    with pytest.raises(post.SampleError):
        post.read_table(p)
    p.write_text("time v(vsup) i(vsup)\n2e-9 1.2 -1e-6\n1e-9 1.2 -1e-6\n")
    names, rows = post.read_table(p)
    with pytest.raises(post.SampleError):
        post.waves(names, rows)
