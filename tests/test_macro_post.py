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


@pytest.mark.parametrize("p", [CI, MARCH], ids=["ci", "march"])
def test_idle_cycles_follow_an_access_with_inputs_held(p):
    cyc = p.cyc
    idle = mp.idles(cyc)
    assert len(idle) == 2 and idle[1] == idle[0] + 1 and idle[0] == p.marks["idle"]
    assert idle[0] - 1 in mp.accesses(cyc) and idle[1] + 1 in mp.accesses(cyc)
    for i in idle:
        c, before = cyc[i], cyc[i - 1]
        assert (c["en"], c["pd"], c["rst_n"]) == (0, 0, 1)
        assert (c["we"], c["a"], c["d"]) == (before["we"], before["a"], before["d"])
        assert mp.kind(c) == "idle"


def test_idle_cycles_come_after_the_active_window_and_before_s0():
    """The wake cycles E0..E2 have EN=0 too, but are not idle cycles."""
    m = CI.marks
    assert m["active_end"] <= m["idle"] and m["idle"] + 2 == m["s0"]
    assert mp.kind(CI.cyc[m["e0"]]) == "no access, PD=0"


@pytest.mark.parametrize("p", [CI, MARCH], ids=["ci", "march"])
def test_idle_energy_leaves_out_the_idle_cycle_before_an_access(p):
    """The next access's inputs change half a period into the second idle cycle."""
    m = p.marks["idle"]
    assert mp.quiet_idles(p.cyc) == [m]
    text = mp.cycles_text(p, "x")
    assert [ln for ln in text.splitlines() if "idle" in ln] == [f"let idle_cycle = {m}"]


def test_idle_with_an_input_edge_is_not_quiet():
    p = mp.Pattern()
    p.write(3, 5)
    p.idle()
    p.idle()
    p.idle(d=6)
    p.idle()
    assert mp.idles(p.cyc) == [1, 2, 3, 4] and mp.quiet_idles(p.cyc) == [1, 3]


def test_pattern_without_idle_cycles_is_refused():
    p = mp.Pattern()
    mp.start(p)
    p.read(15, mark="first_read")
    p.write(0, 0, mark="active")
    p.marks["active_end"] = p.marks["active"] + 1
    mp.sleep_and_wake(p, (1, 0), 1)
    with pytest.raises(SystemExit):
        mp.cycles_text(p, "x")


def test_ci_pattern_ends_in_a_power_down_after_a_read_with_the_clock_stopped():
    cyc, m = CI.cyc, CI.marks
    s0, s2 = m["pd_s0"], m["pd_s2"]
    assert s2 == s0 + 2 and s0 - 1 == mp.reads(cyc)[-1]
    assert all(c["pd"] == 1 and not c["en"] for c in cyc[s0:])
    assert mp.clock_pulses(cyc) == s2 + 1
    assert (len(cyc) - s2 - 1) * mp.PERIOD >= 5e-6
    assert all((c["a"], c["d"], c["we"]) == (cyc[s0 - 1]["a"], cyc[s0 - 1]["d"], cyc[s0 - 1]["we"])
               for c in cyc[s0:])
    assert f"{mp.PERIOD * 1e9:.0f}n {s2 + 1})" in clock_line(mp.stim_text(CI, "x"))
    assert "pd_s2" not in MARCH.marks and mp.clock_pulses(MARCH.cyc) == len(MARCH.cyc)


def test_clock_that_starts_again_is_refused():
    p = mp.Pattern()
    p.add()
    p.add(clk=0)
    p.add()
    with pytest.raises(SystemExit):
        mp.clock_pulses(p.cyc)


def test_generated_includes_are_current():
    src = "benches/macro_pattern.py"
    assert (ROOT / "benches" / "macro_stim.inc").read_text() == mp.stim_text(CI, src)
    assert (ROOT / "benches" / "macro_cycles.inc").read_text() == mp.cycles_text(CI, src)


def test_march_deck_reads_its_own_includes(tmp_path):
    text = mp.deck_copy((ROOT / "benches" / "macro.sp").read_text(), "build/march")
    assert "build/march/macro_stim.inc" in text and "benches/macro_stim.inc" not in text


def clock_line(text):
    return [ln for ln in text.splitlines() if ln.startswith("Vclk")][0]


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_moves_only_the_falling_clock_edge(duty):
    base, other = mp.stim_text(CI, "x"), mp.stim_text(CI, "x", duty)
    # pulse(v1 v2 delay rise fall width period)
    b, o = (clock_line(t).split("(")[1].rstrip(")").split() for t in (base, other))
    assert o[:5] == b[:5] and o[6:] == b[6:]
    width = float(o[5].rstrip("n")) * 1e-9 + mp.EDGE
    assert width == pytest.approx(duty * mp.PERIOD)
    keep = [ln for ln in base.splitlines() if not ln.startswith(("Vclk", "*"))]
    assert keep == [ln for ln in other.splitlines() if not ln.startswith(("Vclk", "*"))]


def test_duty_run_is_written_with_its_configuration(tmp_path):
    folder = tmp_path / "duty"
    assert mp.main(["macro_pattern", "--duty", "0.4", str(folder)]) == 0
    config = (folder / "duty.toml").read_text()
    assert 'name = "macro_duty"' in config
    assert 'post = "python3 benches/macro_post.py --duty 0.4"' in config
    assert f'deck = "{folder.as_posix()}/macro_duty.sp"' in config
    deck = (folder / "macro_duty.sp").read_text()
    assert f"{folder.as_posix()}/macro_stim.inc" in deck and "benches/macro_cycles.inc" not in deck
    assert clock_line((folder / "macro_stim.inc").read_text()) == clock_line(mp.stim_text(CI, "x", 0.4))
    assert (folder / "macro_cycles.inc").read_text().splitlines()[1:] == mp.cycles_text(CI, "x").splitlines()[1:]


@pytest.mark.parametrize("duty", ["0.2", "0.8", "half"])
def test_duty_outside_its_range_is_refused(tmp_path, duty):
    with pytest.raises(SystemExit):
        mp.main(["macro_pattern", "--duty", duty, str(tmp_path / "d")])
    assert not (tmp_path / "d" / "duty.toml").exists()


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


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_standby_split_at_other_duty(duty):
    """Edges at the rising edge and duty x period after it; split with the other duty,
    the charge after the falling edge lands in a quiet stretch."""
    t_from, t_to = mp.T0 + 3 * mp.PERIOD, mp.T0 + 5 * mp.PERIOD
    t = np.arange(t_from - 1e-9, t_to + 1e-9, 5e-12)
    draw = np.full_like(t, 1.5e-6)
    spike = 0.3e-9
    for k in range(-1, 8):
        for edge in (t_from + k * mp.PERIOD, t_from + (k + duty) * mp.PERIOD):
            x = t - edge
            draw += np.clip(1 - np.abs(x - spike / 2) / (spike / 2), 0, None) * 2 * 2e-15 / spike
    total, clock, leak = post.standby_split(t, -draw, t_from, t_to, duty=duty)
    assert leak == pytest.approx(1.5e-6, rel=1e-3)
    assert clock == pytest.approx(0.4e-6, rel=1e-2)
    _, _, leak_swapped = post.standby_split(t, -draw, t_from, t_to, duty=1 - duty)
    assert leak_swapped > 1.6e-6


def test_standby_split_refuses_a_phase_too_short():
    t_from = mp.T0 + 3 * mp.PERIOD
    t, i = clocked_current(1e-6, 1e-15, t_from, t_from + mp.PERIOD)
    with pytest.raises(post.SampleError):
        post.standby_split(t, i, t_from, t_from + mp.PERIOD, duty=0.15)


def test_standby_window_outside_the_run_fails():
    t_from = mp.T0 + 3 * mp.PERIOD
    t, i = clocked_current(1e-6, 1e-15, t_from, t_from + mp.PERIOD)
    with pytest.raises(post.SampleError):
        post.standby_split(t, i, t_from, t_from + 3 * mp.PERIOD)


# ---- power-down after an access ----

def held_current(bumps, t_s2=1e-6, t_end=6.01e-6, base=2e-6, step=2e-9):
    """VDD current (negative: drawn): a base leakage and rectangular bumps (from, to,
    amps), times after t_s2."""
    t = np.arange(0, t_end + step / 2, step)
    draw = np.full_like(t, base)
    for a, b, amps in bumps:
        draw[(t >= t_s2 + a) & (t < t_s2 + b)] += amps
    return t, -draw


def test_pd_held_peak_known_answer():
    t, i = held_current([(1.2e-6, 2.2e-6, 100e-6)])
    peak, at = post.pd_held_peak(t, i, 1e-6, 6.01e-6)
    assert peak == pytest.approx(102e-6, rel=5e-3)
    assert at == pytest.approx(1.2e-6, abs=5e-9)


def test_pd_held_peak_sign_follows_the_draw():
    t, i = held_current([])
    peak, _ = post.pd_held_peak(t, -i, 1e-6, 6.01e-6)
    assert peak == pytest.approx(-2e-6, rel=1e-6)


@pytest.mark.parametrize("order", [((1.0e-6, 50e-6), (3.0e-6, 80e-6)), ((1.0e-6, 80e-6), (3.0e-6, 50e-6))],
                         ids=["larger_last", "larger_first"])
def test_pd_held_peak_takes_the_larger_bump_in_both_orders(order):
    t, i = held_current([(a, a + 1e-6, amps) for a, amps in order])
    peak, at = post.pd_held_peak(t, i, 1e-6, 6.01e-6)
    a, amps = max(order, key=lambda x: x[1])
    assert peak == pytest.approx(2e-6 + amps, rel=5e-3)
    assert at == pytest.approx(a, abs=5e-9)


def test_pd_held_peak_leaves_out_the_first_half_microsecond():
    t, i = held_current([(0.0, 0.4e-6, 500e-6)])
    peak, _ = post.pd_held_peak(t, i, 1e-6, 6.01e-6)
    assert peak == pytest.approx(2e-6, rel=1e-6)


def test_pd_held_peak_short_power_down_fails():
    t, i = held_current([], t_end=2.4e-6)
    with pytest.raises(post.SampleError, match="holds no"):
        post.pd_held_peak(t, i, 1e-6, 2.4e-6)


def test_pd_held_peak_waves_short_of_the_power_down_fail():
    t, i = held_current([], t_end=4e-6)
    with pytest.raises(post.SampleError, match="outside the run"):
        post.pd_held_peak(t, i, 1e-6, 6.01e-6)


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


def test_line_high_across_a_cycle_that_one_step_spans_counts_in_it():
    """Cycles 0 and 2 read word 3; cycle 1 has no time point inside it, and WL3 stays
    high from 11 ns to 25 ns, across the whole of cycle 1 (12 to 22 ns)."""
    p = mp.Pattern()
    p.read(3)
    p.add()
    p.read(3)
    t = np.array([0, 2, 11, 25, 32]) * 1e-9
    wl = {w: np.zeros_like(t) for w in range(mp.WORDS)}
    wl[3] = np.array([0, 0, 1.0, 1.0, 0])
    assert post.wl_glitch(t, wl, p.cyc) == (1.0, 3, 1)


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


# ---- WLEN pulses ----

def wlen_wave(cyc, pulses=None, vddp=1.2, vdd=1.2, step=20e-12, ring=0.0):
    """WLEN as (start, end) pulses after each cycle's rising edge, in seconds: by default
    0.5 to 4.5 ns in every access cycle. ring adds a 2 GHz ringing of that amplitude
    after each rise."""
    if pulses is None:
        pulses = {c: [(0.5e-9, 4.5e-9)] for c in mp.accesses(cyc)}
    t = np.arange(0, mp.T0 + len(cyc) * mp.PERIOD + step / 2, step)
    w = np.zeros_like(t)
    for c, spans in pulses.items():
        for a, b in spans:
            x = t - (mp.T0 + c * mp.PERIOD)
            up = np.clip((x - a) / 100e-12, 0, 1) * np.clip((b - x) / 100e-12, 0, 1)
            w = np.maximum(w, up * vddp)
    if ring:
        for c, spans in pulses.items():
            for a, b in spans:
                x = t - (mp.T0 + c * mp.PERIOD) - a
                near = (x > 0) & (x < 1e-9)
                w[near] = vddp / 2 + ring * np.sin(2 * np.pi * 2e9 * x[near])
    return t, w, np.full_like(t, vddp), np.full_like(t, vdd)


def pulse_errors(cyc, **kw):
    t, w, vddp, vdd = wlen_wave(cyc, **kw)
    return post.wlen_errors(post.wlen_pulses(t, w, vddp, vdd, cyc), cyc)


def one_each(cyc):
    return {c: [(0.5e-9, 4.5e-9)] for c in mp.accesses(cyc)}


def test_one_pulse_an_access_has_no_error():
    t, w, vddp, vdd = wlen_wave(CI.cyc)
    count = post.wlen_pulses(t, w, vddp, vdd, CI.cyc)
    assert count == [1 if c in mp.accesses(CI.cyc) else 0 for c in range(len(CI.cyc))]
    assert sum(count) == len(mp.accesses(CI.cyc)) == 20
    assert post.wlen_errors(count, CI.cyc) == []


# (cycle, its pulses, kind, count): a double pulse in a read, a pulse in an idle cycle,
# and a dip through the band in a write, which counts twice
WRONG_PULSES = [
    (lambda cyc: mp.reads(cyc)[1], [(0.5e-9, 2.3e-9), (3.7e-9, 4.5e-9)], "read", 2, 1),
    (lambda cyc: mp.idles(cyc)[1], [(0.5e-9, 4.5e-9)], "idle", 1, 0),
    (lambda cyc: mp.writes(cyc)[0], [(0.5e-9, 2e-9), (2.05e-9, 4.5e-9)], "write", 2, 1),
]


@pytest.mark.parametrize("pick, wrong, kind, count, expected", WRONG_PULSES)
def test_wrong_pulse_count_is_named(pick, wrong, kind, count, expected):
    cyc = CI.cyc
    c = pick(cyc)
    pulses = one_each(cyc)
    pulses[c] = wrong
    assert pulse_errors(cyc, pulses=pulses) == [(c, kind, count, expected)]


def test_missing_pulse_in_a_write_is_named():
    cyc = CI.cyc
    c = mp.writes(cyc)[4]
    pulses = one_each(cyc)
    del pulses[c]
    assert pulse_errors(cyc, pulses=pulses) == [(c, "write", 0, 1)]


def test_pulse_in_a_sleep_cycle_and_a_wake_cycle_are_both_named():
    cyc = CI.cyc
    sleep, wake = CI.marks["s0"] + 1, CI.marks["e0"]
    pulses = one_each(cyc)
    pulses[sleep] = [(6e-9, 7e-9)]
    pulses[wake] = [(0.5e-9, 1e-9)]
    assert pulse_errors(cyc, pulses=pulses) == [(wake, "no access, PD=0", 1, 0),
                                                (sleep, "no access, PD=1", 1, 0)]


def test_ringing_near_the_threshold_counts_once():
    # 100 mV of ringing about half VDDP crosses it eight times, inside the 120 mV band
    assert pulse_errors(CI.cyc, ring=0.100) == []


def test_bump_on_the_ramping_rail_at_wake_is_not_a_pulse():
    """As at E0 in the typ run: VDDP ramps from 0 and WLEN follows it 50 mV above
    half of it before falling back."""
    cyc = CI.cyc
    e0 = CI.marks["e0"]
    t, w, vddp, vdd = wlen_wave(cyc)
    x = t - (mp.T0 + e0 * mp.PERIOD)
    vddp = np.where(x < 0, 0.0, 1.2 * np.clip((x - 0.7e-9) / 9e-9, 0, 1))
    bump = (x > 0.7e-9) & (x < 2.7e-9)
    w[bump] = vddp[bump] / 2 + 0.05 * np.clip((x[bump] - 0.7e-9) / 1e-9, 0, 1)
    assert post.wlen_errors(post.wlen_pulses(t, w, vddp, vdd, cyc), cyc) == []
    w[bump] = vddp[bump] / 2 + 0.15 * np.clip((x[bump] - 0.7e-9) / 1e-9, 0, 1)
    assert post.wlen_errors(post.wlen_pulses(t, w, vddp, vdd, cyc), cyc) == [(e0, "no access, PD=0", 1, 0)]


def test_pulse_over_the_next_edge_counts_in_its_own_cycle():
    """A pulse is counted where it rises: one still high at the next edge is a word-line
    glitch of that cycle, not a second pulse."""
    cyc = CI.cyc
    c = mp.idles(cyc)[0] - 1
    pulses = one_each(cyc)
    pulses[c] = [(0.5e-9, 10.4e-9)]
    assert pulse_errors(cyc, pulses=pulses) == []
    pulses[c] = [(0.5e-9, 4.5e-9), (9.7e-9, 10.4e-9)]
    assert pulse_errors(cyc, pulses=pulses) == [(c, "write", 2, 1)]


def test_threshold_is_half_vddp():
    cyc = CI.cyc
    # a 0.65 V pulse passes half of a 1.0 V VDDP with its band, not half of 1.2 V
    t, w, vddp, vdd = wlen_wave(cyc, vddp=1.0)
    assert post.wlen_errors(post.wlen_pulses(t, w * 0.65, vddp, vdd, cyc), cyc) == []
    vddp = np.full_like(t, 1.2)
    errs = post.wlen_errors(post.wlen_pulses(t, w * 0.65, vddp, vdd, cyc), cyc)
    assert len(errs) == len(mp.accesses(cyc))


def test_short_wave_fails():
    t, w, vddp, vdd = wlen_wave(CI.cyc)
    keep = t < t[-1] - 3e-9
    with pytest.raises(post.SampleError, match="before the last cycle"):
        post.wlen_pulses(t[keep], w[keep], vddp[keep], vdd[keep], CI.cyc)


# ---- the post-processor on a run folder ----

def waves_file(path, cyc=CI.cyc, pulses=None):
    t, w, vddp, vdd = wlen_wave(cyc, pulses=pulses, step=50e-12)
    names = ["time", "v(vsup)", "i(vsup)", "v(xs.wlen)", "v(xs.vddp)"] + [f"v(xs.wl{r})" for r in range(mp.WORDS)]
    cols = [t, vdd, np.full_like(t, -1e-6), w, vddp] + [np.zeros_like(t)] * mp.WORDS
    rows = np.column_stack(cols)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows) + "\n")
    return path


def test_run_folder_prints_the_count_and_names_the_cycle(tmp_path, capsys):
    cyc = CI.cyc
    sample_file(tmp_path / "macro_samples.txt")
    pulses = one_each(cyc)
    c = mp.idles(cyc)[0]
    pulses[c] = [(1e-9, 2e-9)]
    waves_file(tmp_path / "macro_waves.txt", pulses=pulses)
    assert post.main(["macro_post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wlen_pulse_errors = 1\n" in out
    assert f"macro_post: cycle {c} (idle): 1 WLEN pulses, 0 expected" in out
    assert "bit_errors = 0\n" in out
    assert "i_pd_held_ua = 1.0000\n" in out


def test_run_folder_without_waves_fails(tmp_path, capsys):
    sample_file(tmp_path / "macro_samples.txt")
    assert post.main(["macro_post", str(tmp_path)]) == 1
    err = capsys.readouterr()
    assert "macro_waves.txt: no such file" in err.err and "wlen_pulse_errors" not in err.out


def test_run_folder_with_garbled_waves_fails(tmp_path, capsys):
    sample_file(tmp_path / "macro_samples.txt")
    (tmp_path / "macro_waves.txt").write_text((ROOT / "tests" / "cases" / "macro_waves_garbled.txt").read_text())
    assert post.main(["macro_post", str(tmp_path)]) == 1
    err = capsys.readouterr()
    assert "macro_waves.txt:3" in err.err and "wlen_pulse_errors" not in err.out


def test_run_folder_without_wlen_fails(tmp_path, capsys):
    sample_file(tmp_path / "macro_samples.txt")
    p = waves_file(tmp_path / "macro_waves.txt")
    lines = p.read_text().splitlines()
    drop = lines[0].split().index("v(xs.wlen)")
    p.write_text("\n".join(" ".join(f for i, f in enumerate(ln.split()) if i != drop) for ln in lines) + "\n")
    assert post.main(["macro_post", str(tmp_path)]) == 1
    assert "no column xs.wlen" in capsys.readouterr().err
