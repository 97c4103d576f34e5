# ----------------------------------------------------------------------------
# macro_pattern.py: access patterns of the whole-macro bench
# ----------------------------------------------------------------------------
"""Access patterns of benches/macro.sp and the contents they expect.

`python3 benches/macro_pattern.py` types out the CI pattern's includes,
benches/macro_stim.inc and benches/macro_cycles.inc; `--march DIR` types the full
march's includes, a copy of the deck that reads them and a configuration that runs it
into DIR (under build/); `--duty D DIR` does the same for the CI pattern with the
clock high for D x PERIOD. benches/macro_post.py compares the sampled storage nodes and
Q pins with `expected()`.

Clock: 100 MHz, rising edge of cycle c at T0 + c * PERIOD, inputs change half a period
before it (at the falling edge when the duty is 50 %). Sample k is taken at k * PERIOD,
8 ns after the rising edge of cycle k - 1, when that cycle's access is complete.

The cells start as a checkerboard (word w, bit b holds (w + b) mod 2), so even words
hold X = checkerboard(0) and odd words Y = inverse(X); the Q latches start at X and
VDDP at 0 V. Every read changes every Q bit, so a dead read cannot pass.

The CI pattern ends in a power-down entered right after a read: S0, S1, S2, then the
clock stopped at the pin for PD_HOLD_CYCLES periods, with VDDP starting from VDD.
"""
import argparse
import sys
from pathlib import Path

PERIOD = 10e-9
T0 = 2e-9
EDGE = 100e-12
WORDS = 16
BITS = 16

# PD falls this long after the rising edge before E0 in the wake marked pd_high
PD_HIGH_DELAY = 2.5e-9

# power-down entered from an access: clock cycles after S2 with the clock stopped at the
# pin (5 us), and the start of the window over which macro_post takes the highest 1 us
# mean of the VDD current, after S2's rising edge
PD_HOLD_CYCLES = 500
PD_WINDOW_FROM = 0.5e-6
PD_MEAN_SPAN = 1e-6

# the deck's step pacing (Bpace in benches/macro.sp) ends this long after the last clock
# pulse, once the power-down's S2 edges have settled
PACE_AFTER_CLOCK = 50e-9

# clock duty of the --duty runs: PD_HIGH_DELAY must stay inside the high phase, and
# macro_post's standby split needs 2 ns of settling in each phase
DUTY_RANGE = (0.3, 0.7)


def cell_node(b, w, side="q"):
    """Storage node of bit b in word w, named as in the extracted column.

    The column comes flat from its layout (x1/n becomes x1_n), and signoff renames probes
    only on instances in the deck itself, not inside the top that the deck includes."""
    return f"xs.xc{b}.xb{w}_{side}"


def checkerboard(w):
    return sum(((w + b) % 2) << b for b in range(BITS))


def inverse(x):
    return x ^ ((1 << BITS) - 1)


class Pattern:
    """Cycle list and the windows that the deck's measurements use."""

    def __init__(self):
        self.cyc = []
        self.marks = {}

    def add(self, mark=None, **kw):
        c = dict(rst_n=1, pd=0, en=0, we=0, a=0, d=0, pd_high=0, idle=0, clk=1)
        c.update(kw)
        if mark:
            self.marks[mark] = len(self.cyc)
        self.cyc.append(c)

    def write(self, w, data, **kw):
        self.add(en=1, we=1, a=w, d=data, **kw)

    def read(self, w, **kw):
        self.add(en=1, a=w, **kw)

    def idle(self, **kw):
        """EN=0 with WE, A and D held from the cycle before, so only the clock toggles."""
        last = self.cyc[-1]
        held = dict(we=last["we"], a=last["a"], d=last["d"])
        held.update(kw)
        self.add(en=0, idle=1, **held)


def start(p):
    """Reset with PD=1, standby with the clock stopped at the pin, first wake."""
    p.add(rst_n=0, pd=1)                 # 0: reset asserted, clock passes the pin gate
    p.add(pd=1)                          # 1: release synchronised at 1 and 2
    p.add(pd=1)                          # 2: pin gate stops the clock at its falling edge
    p.add(pd=1, mark="standby")          # 3: standby window, cycles 3 and 4
    p.add(pd=1)                          # 4
    p.add(pd=1, mark="standby_end")      # 5: PD falls at its falling edge
    p.add(mark="e0")                     # 6: E0
    p.add()                              # 7: E1
    p.add()                              # 8: E2


def idle_pair(p):
    """Two idle cycles after an access. The next access's inputs change half a period
    into the second, so e_idle is taken over the first alone."""
    p.idle(mark="idle")
    p.idle()


def sleep_and_wake(p, s0_write, last_read):
    """S0 with a write, S1, S2, one cycle asleep with PD falling in its high phase,
    E0..E2 and a read at E3."""
    p.write(*s0_write, pd=1, mark="s0")  # S0: the access sampled here is performed
    p.add(pd=1)                          # S1
    p.add(pd=1)                          # S2: header off, the pin gate stops the clock
    p.add(pd=1, pd_high=1)               # asleep; PD falls while CLK is high
    p.add()                              # E0
    p.add()                              # E1
    p.add()                              # E2
    p.read(last_read)                    # E3


def power_down_held(p):
    """S0, S1 and S2 right after an access, then the clock stopped at the pin after S2
    for PD_HOLD_CYCLES periods with PD high: the periphery rail starts from VDD and
    decays on its own leakage. A and D keep the access's values."""
    last = p.cyc[-1]
    held = dict(a=last["a"], d=last["d"], we=last["we"])
    p.add(pd=1, mark="pd_s0", **held)    # S0, no access
    p.add(pd=1, **held)                  # S1
    p.add(pd=1, mark="pd_s2", **held)    # S2: header off; the pin's clock stops after it
    for _ in range(PD_HOLD_CYCLES):
        p.add(pd=1, clk=0, **held)


def ci_pattern():
    """Every word written once, four reads: rows 0 and 15 (every address line at both
    values), each right after a write of the opposite data, so both data values are
    read in every column against the write's residue."""
    p = Pattern()
    start(p)
    x, y = checkerboard(0), checkerboard(1)
    p.read(15, mark="first_read")        # 9: E3, word 15 holds Y
    p.write(15, x)                       # 10
    p.write(0, y, mark="active")         # 11: Y written, then X read
    p.read(15)                           # 12
    p.write(1, x)                        # 13: X written, then Y read
    p.read(0)                            # 14
    for w in range(2, 14):
        p.write(w, inverse(checkerboard(w)))
    p.marks["active_end"] = p.marks["active"] + 4
    idle_pair(p)
    sleep_and_wake(p, (14, inverse(checkerboard(14))), 15)
    power_down_held(p)
    return p


def march_pattern():
    """Full march outside CI: the inverse, then the checkerboard, written to every word.
    Each write is followed by a read of a word that holds the opposite data (the word
    before it, or word 2 after word 0 and word 15 after a second write of word 0); then
    the same sleep and wake as the CI pattern."""
    p = Pattern()
    start(p)
    p.read(15, mark="first_read")
    for phase, data in enumerate((lambda w: inverse(checkerboard(w)), checkerboard)):
        p.write(0, data(0), mark=None if phase else "active")
        p.read(2)
        for w in range(1, WORDS):
            p.write(w, data(w))
            p.read(w - 1)
        p.write(0, data(0))
        p.read(15)
    p.marks["active_end"] = p.marks["active"] + 4
    idle_pair(p)
    sleep_and_wake(p, (1, checkerboard(0)), 1)
    return p


def initial_q():
    return checkerboard(0)


def expected(cyc):
    """Expected (memory words, Q) at samples 1..len(cyc), one tuple a sample."""
    mem = [checkerboard(w) for w in range(WORDS)]
    q = initial_q()
    out = []
    for c in cyc:
        if c["rst_n"] and c["en"]:
            if c["we"]:
                mem[c["a"]] = c["d"]
            else:
                q = mem[c["a"]]
        out.append((list(mem), q))
    return out


def reads(cyc):
    return [i for i, c in enumerate(cyc) if c["rst_n"] and c["en"] and not c["we"]]


def writes(cyc):
    return [i for i, c in enumerate(cyc) if c["rst_n"] and c["en"] and c["we"]]


def accesses(cyc):
    return [i for i, c in enumerate(cyc) if c["rst_n"] and c["en"]]


def idles(cyc):
    return [i for i, c in enumerate(cyc) if c["idle"]]


def quiet_idles(cyc):
    """Idle cycles whose window holds no input edge (the inputs of the next cycle equal
    their own)."""
    keys = ("rst_n", "pd", "en", "we", "a", "d", "pd_high")
    return [i for i in idles(cyc) if i + 1 < len(cyc) and all(cyc[i + 1][k] == cyc[i][k] for k in keys)]


def kind(c):
    """Name of a cycle for messages."""
    if not c["rst_n"]:
        return "reset"
    if c["en"]:
        return "write" if c["we"] else "read"
    if c["idle"]:
        return "idle"
    return "no access, PD=1" if c["pd"] else "no access, PD=0"


def selected(cyc):
    """Word line raised in each cycle (None in a cycle without an access)."""
    return [c["a"] if c["rst_n"] and c["en"] else None for c in cyc]


def change_time(cyc, i, key):
    """Time at which an input takes cycle i's value."""
    t = T0 + i * PERIOD - PERIOD / 2
    if key == "pd" and cyc[i]["pd_high"] == 0 and i > 0 and cyc[i - 1]["pd_high"]:
        t = T0 + (i - 1) * PERIOD + PD_HIGH_DELAY
    return t


def pwl(cyc, key, name, bit=None):
    """PWL text for one input; it changes at the falling edge before each cycle.

    Each edge spans exactly the clock's falling edge, so the simulator meets one pair of
    breakpoints there instead of two interleaved pairs."""
    values = [c[key] if bit is None else (c[key] >> bit) & 1 for c in cyc]
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = change_time(cyc, i, key)
            pts.append((t - EDGE / 2, values[i - 1]))
            pts.append((t + EDGE / 2, values[i]))
    body = " ".join(f"{t * 1e9:.3f}n {{{v}*vdd}}" for t, v in pts)
    return f"V{name} {name}_src 0 pwl({body})"


def clock_pulses(cyc):
    """Number of clock pulses at the pin: the cycles from the first up to the first with
    clk=0; every later cycle must have the clock stopped too."""
    n = next((i for i, c in enumerate(cyc) if not c["clk"]), len(cyc))
    if any(c["clk"] for c in cyc[n:]):
        raise SystemExit("macro_pattern: the clock can stop only once, for the rest of the pattern")
    return n


def stim_text(p, source, duty=0.5):
    cyc = p.cyc
    pulses = clock_pulses(cyc)
    lines = [f"* generated by {source}; do not edit",
             f"* {len(cyc)} cycles of {PERIOD * 1e9:.0f} ns, first rising edge at {T0 * 1e9:.0f} ns"]
    if duty != 0.5:
        lines.append(f"* clock high for {duty * 100:g} % of the period; inputs change as at 50 %")
    if pulses < len(cyc):
        lines.append(f"* the clock stops at the pin after {pulses} pulses (cycles {pulses} to {len(cyc) - 1})")
    # the deck's step pacing runs until this long after the last clock pulse
    lines.append(f".param t_pace_end = {(T0 + pulses * PERIOD + PACE_AFTER_CLOCK) * 1e9:.3f}n")
    lines.append(f"Vclk clk_src 0 pulse(0 {{vdd}} {(T0 - EDGE / 2) * 1e9:.3f}n {EDGE * 1e9:.3f}n "
                 f"{EDGE * 1e9:.3f}n {(duty * PERIOD - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.0f}n {pulses})")
    for key in ("rst_n", "pd", "en", "we"):
        lines.append(pwl(cyc, key, key))
    for b in range(4):
        lines.append(pwl(cyc, "a", f"a{b}", b))
    for b in range(BITS):
        lines.append(pwl(cyc, "d", f"d{b}", b))

    # initial state: checkerboard in the cells, X in the Q latches, VDDP down
    ics = []
    for w in range(WORDS):
        for b in range(BITS):
            bit = (checkerboard(w) >> b) & 1
            ics.append(f"v({cell_node(b, w)})={{{bit}*vdd}} v({cell_node(b, w, 'qb')})={{{1 - bit}*vdd}}")
    q0 = initial_q()
    for b in range(BITS):
        bit = (q0 >> b) & 1
        ics.append(f"v(xs.xq{b}.qi)={{{bit}*vdd}} v(xs.xq{b}.qib)={{{1 - bit}*vdd}}")
    ics.append("v(xs.vddp)=0")
    lines += [".ic " + s for s in ics]

    saves = [f"v({cell_node(b, w)})" for w in range(WORDS) for b in range(BITS)]
    saves += [f"v(xs.xc{b}.{n})" for b in range(BITS) for n in ("bl", "blb")]
    saves += [f"v(xs.wl{w})" for w in range(WORDS)]
    for i in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[i:i + 8]))
    return "\n".join(lines) + "\n"


def cycles_text(p, source):
    """A .control block that hands the cycle lists to the deck's measurements."""
    cyc = p.cyc
    m = p.marks
    rd, wr = reads(cyc), writes(cyc)
    quiet = quiet_idles(cyc)
    if not quiet:
        raise SystemExit("macro_pattern: the pattern has no idle cycle without input edges for e_idle")
    act_rd = [i for i in rd if m["active"] <= i < m["active_end"]]
    act_wr = [i for i in wr if m["active"] <= i < m["active_end"]]
    return "\n".join([
        f"* generated by {source}; do not edit",
        ".control",
        f"let t0 = {T0:g}",
        f"let per = {PERIOD:g}",
        f"let ncyc = {len(cyc)}",
        f"let tstop = {T0 + len(cyc) * PERIOD:g}",
        f"compose rdc values {' '.join(map(str, rd))}",
        f"compose wrc values {' '.join(map(str, wr))}",
        f"compose ardc values {' '.join(map(str, act_rd))}",
        f"compose awrc values {' '.join(map(str, act_wr))}",
        f"let first_read = {m['first_read']}",
        f"let pd_fall_cycle = {m['e0']}",
        f"let stb_from = {m['standby']}",
        f"let stb_to = {m['standby_end']}",
        f"let act_from = {m['active']}",
        f"let act_to = {m['active_end']}",
        f"let droop_from = {m['first_read'] + 1}",
        f"let droop_to = {m['s0'] + 1}",
        f"let idle_cycle = {quiet[0]}",
        ".endc",
    ]) + "\n"


def check_duty(duty):
    low, high = DUTY_RANGE
    if not low <= duty <= high:
        raise SystemExit(f"macro_pattern: --duty {duty:g} is outside {low:g} .. {high:g}")
    return duty


def deck_copy(deck_text, folder):
    """The deck with its two includes taken from folder."""
    out = deck_text.replace("benches/macro_stim.inc", f"{folder}/macro_stim.inc")
    out = out.replace("benches/macro_cycles.inc", f"{folder}/macro_cycles.inc")
    if out.count(f"{folder}/macro_") != 2:
        raise SystemExit("macro_pattern: the deck does not include macro_stim.inc and macro_cycles.inc once each")
    return out


def write_copy(folder, p, deck, duty, source, bench, post, config_name):
    """Includes, a copy of the deck that reads them and a configuration that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "macro_stim.inc").write_text(stim_text(p, source, duty))
    (folder / "macro_cycles.inc").write_text(cycles_text(p, source))
    (folder / f"{bench}.sp").write_text(deck_copy(deck.read_text(), folder.as_posix()))
    config = folder / config_name
    config.write_text("\n".join([
        f"# written by {source}",
        'include = "signoff/sevnblram.toml"',
        "",
        "[[bench]]",
        f'name = "{bench}"',
        f'deck = "{folder.as_posix()}/{bench}.sp"',
        f'post = "{post}"',
        "minutes = 120",
        'may_fail = ["tq", "tclk"]',
        ""]))
    return config


def main(argv):
    ap = argparse.ArgumentParser(description="Types out the whole-macro bench's includes.")
    ap.add_argument("--march", metavar="DIR", help="write the full march's deck, includes and configuration here")
    ap.add_argument("--duty", nargs=2, metavar=("D", "DIR"),
                    help="write the CI pattern's deck, includes and configuration here, clock high for D x period")
    args = ap.parse_args(argv[1:])
    here = Path(__file__).parent
    deck = here / "macro.sp"
    source = "benches/macro_pattern.py"
    if args.march is not None and args.duty is not None:
        ap.error("--march and --duty are separate runs")
    if args.march is not None:
        config = write_copy(args.march, march_pattern(), deck, 0.5, source + " --march",
                            "macro_march", "python3 benches/macro_post.py --march", "march.toml")
        print(f"wrote the full march into {args.march} ({config})")
        return 0
    if args.duty is not None:
        try:
            duty = check_duty(float(args.duty[0]))
        except ValueError:
            ap.error(f"--duty takes a number, not {args.duty[0]!r}")
        config = write_copy(args.duty[1], ci_pattern(), deck, duty, f"{source} --duty {duty:g}",
                            "macro_duty", f"python3 benches/macro_post.py --duty {duty:g}", "duty.toml")
        print(f"wrote the CI pattern at {duty * 100:g} % duty into {args.duty[1]} ({config})")
        return 0
    p = ci_pattern()
    (here / "macro_stim.inc").write_text(stim_text(p, source))
    (here / "macro_cycles.inc").write_text(cycles_text(p, source))
    print(f"wrote {here / 'macro_stim.inc'} and {here / 'macro_cycles.inc'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
