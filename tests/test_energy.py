# ----------------------------------------------------------------------
#  test_energy.py    Energy bench: metered top, split column, integrals
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402
import energy_post as post  # noqa: E402
from energy_post import EnergyError  # noqa: E402

T0 = 2e-9
PERIOD = 10e-9
VDD = 1.2


# ---- waves as ngspice's wrdata writes them ----

def clock(t, t0=T0, period=PERIOD, edge=100e-12, vdd=VDD):
    """Pulse source of the deck: 50 % at t0 + c x period rising, half a period later falling."""
    phase = np.mod(t - (t0 - edge / 2), period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def time_axis(ncyc, step=10e-12):
    return np.arange(0, T0 + ncyc * PERIOD + 1e-9 + step / 2, step)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in data) + "\n"
    path.write_text(text)
    return path


def one_meter(ncyc, current, volt=VDD):
    """Waves of one block on one rail; current(t) in A."""
    t = time_axis(ncyc)
    return {"time": t, "v(clk)": clock(t), "v(xs.vdd_blk)": np.full_like(t, volt),
            "i(v.xs.vm_blk_vdd)": current(t)}


METER = dict(block="blk", label="block", count=1, rails=["VDD"],
             probes=[["v(xs.vdd_blk)", "i(v.xs.vm_blk_vdd)"]])


def energies_of(columns, ncyc, meter=METER):
    waves = {k.lower(): v for k, v in columns.items()}
    edges = post.cycle_edges(waves["time"], waves["v(clk)"], VDD / 2, ncyc, T0, PERIOD)
    spec = dict(meters=[meter], pin=dict(block="pin", probes=meter["probes"]))
    return post.energies(waves, spec, edges)["blk"]


# ---- known answers ----

def test_constant_current_gives_q_times_v():
    e = energies_of(one_meter(4, lambda t: np.full_like(t, 1e-3)), 4)
    assert e == pytest.approx([VDD * 1e-3 * PERIOD] * 4, rel=1e-9)


def test_each_cycle_gets_its_own_charge():
    """Cycle c draws (c + 1) mA from its rising edge to the next; a window shifted by a
    cycle or by half a cycle takes another cycle's charge."""
    def current(t):
        c = np.floor((t - T0) / PERIOD)
        return np.where(c >= 0, (c + 1) * 1e-3, 0.0)
    e = energies_of(one_meter(5, current), 5)
    assert e == pytest.approx([VDD * (c + 1) * 1e-3 * PERIOD for c in range(5)], rel=1e-6)


def test_pulse_in_the_low_phase_stays_in_its_cycle():
    """2 pC at 8 ns into cycle 2 only: windows from the falling edge would split it."""
    def current(t):
        return np.where(np.abs(t - (T0 + 2 * PERIOD + 8e-9)) < 0.5e-9, 2e-3, 0.0)
    e = energies_of(one_meter(4, current), 4)
    assert e[2] == pytest.approx(VDD * 2e-12, rel=1e-6)
    assert e[0] == e[1] == e[3] == 0


def test_energy_follows_the_rail_voltage():
    e = energies_of(one_meter(2, lambda t: np.full_like(t, 1e-3), volt=0.6), 2)
    assert e == pytest.approx([0.6 * 1e-3 * PERIOD] * 2, rel=1e-9)


def test_two_rails_add_and_a_pass_through_leaves_the_loss():
    """A header takes 2 mA at 1.2 V and gives 2 mA out at 1.1 V: 0.2 mW of loss."""
    t = time_axis(2)
    columns = {"time": t, "v(clk)": clock(t), "v(xs.vdd_blk)": np.full_like(t, 1.2),
               "i(v.xs.vm_blk_vdd)": np.full_like(t, 2e-3), "v(xs.vddp_blk)": np.full_like(t, 1.1),
               "i(v.xs.vm_blk_vddp)": np.full_like(t, -2e-3)}
    meter = dict(METER, probes=[["v(xs.vdd_blk)", "i(v.xs.vm_blk_vdd)"],
                                ["v(xs.vddp_blk)", "i(v.xs.vm_blk_vddp)"]])
    e = energies_of(columns, 2, meter)
    assert e == pytest.approx([0.1 * 2e-3 * PERIOD] * 2, rel=1e-9)


def test_inverted_clock_is_refused():
    t = time_axis(3)
    with pytest.raises(EnergyError, match="cycle 0: 0 rising clock edges"):
        post.cycle_edges(t, VDD - clock(t), VDD / 2, 3, T0, PERIOD)


def test_missing_clock_edge_is_refused():
    t = time_axis(3)
    clk = clock(t)
    clk[(t > T0 + PERIOD - 2e-9) & (t < T0 + PERIOD + 2e-9)] = 0
    with pytest.raises(EnergyError, match="cycle 1"):
        post.cycle_edges(t, clk, VDD / 2, 3, T0, PERIOD)


def test_window_outside_the_run_is_refused():
    t = time_axis(2)
    with pytest.raises(EnergyError, match="outside the run"):
        post.integrate(t, np.ones_like(t), t[-1] - 1e-9, t[-1] + 1e-9)


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.4, 1.0, 0.0])
    assert post.rising_edges(t, v, 0.7) == pytest.approx([1.5])


# ---- read-back ----

def q_waves(words, ncyc):
    t = time_axis(ncyc)
    columns = {"time": t}
    for b in range(4):
        level = np.zeros_like(t)
        for c, w in enumerate(words):
            level[t >= T0 + c * PERIOD + 3e-9] = VDD if (w >> b) & 1 else 0.0
        columns[f"v(q{b})"] = level
    return columns


def test_q_words_and_wrong_bits():
    words = [0x0, 0x5, 0xA, 0xF]
    waves = q_waves(words, 4)
    edges = T0 + PERIOD * np.arange(5)
    got = post.q_words(waves, [f"v(q{b})" for b in range(4)], edges, 8e-9, VDD)
    assert got == words
    assert post.wrong_bits(got, [0x0, 0x5, 0xA, 0xF], range(4)) == []
    assert post.wrong_bits(got, [0x0, 0x4, 0xA, 0x7], range(4)) == [(1, 0), (3, 3)]


def test_wave_summary_takes_the_highest_other_word_line_either_way():
    t = time_axis(1)
    edges = np.array([T0, T0 + PERIOD])
    cycles = [dict(rst_n=1, en=1, we=0, a=0)]
    probes = dict(wl=["v(wl0)", "v(wl1)", "v(wl2)"], sae="v(sae)", bl="v(bl)", blb="v(blb)")
    for low, high in ((1, 2), (2, 1)):
        waves = {"time": t, "v(wl0)": np.full_like(t, 1.2), f"v(wl{low})": np.full_like(t, 0.05),
                 f"v(wl{high})": np.full_like(t, 0.08), "v(sae)": np.zeros_like(t),
                 "v(bl)": np.full_like(t, 0.9), "v(blb)": np.full_like(t, 1.2)}
        row = post.wave_summary(waves, probes, edges, cycles)[0]
        assert row["selected"] == pytest.approx(1.2)
        assert row["other"] == pytest.approx(0.08)
        assert row["bl"] == pytest.approx(0.9)


# ---- whole report on a small run ----

def small_run(folder, q_of=lambda c, w: w):
    """Two writes, two reads and two idles, one block at 1 mA and the pin at 1 mA."""
    cycles = [dict(rst_n=1, pd=0, en=1, we=1, a=1, d=0x5),
              dict(rst_n=1, pd=0, en=1, we=0, a=1, d=0x5),
              dict(rst_n=1, pd=0, en=1, we=1, a=2, d=0xA),
              dict(rst_n=1, pd=0, en=1, we=0, a=2, d=0xA),
              dict(rst_n=1, pd=0, en=0, we=0, a=2, d=0xA),
              dict(rst_n=1, pd=0, en=0, we=0, a=2, d=0xA)]
    expected = [0x0, 0x5, 0x5, 0xA, 0xA, 0xA]
    ncyc = len(cycles)
    columns = one_meter(ncyc, lambda t: np.full_like(t, 1e-3))
    columns["i(vm_pin_vdd)"] = np.full_like(columns["time"], 1e-3)
    columns["v(vddm)"] = np.full_like(columns["time"], VDD)
    write_waves(folder / "energy_meters.txt", columns)
    waves = q_waves([q_of(c, w) for c, w in enumerate(expected)], ncyc)
    t = waves["time"]
    for w in range(3):
        waves[f"v(xs.wl{w})"] = np.zeros_like(t)
    for n in ("v(xs.sae)", "v(xs.xc0.bl)", "v(xs.xc0.blb)"):
        waves[n] = np.zeros_like(t)
    write_waves(folder / "energy_waves.txt", waves)
    spec = dict(meters=[METER], pin=dict(block="pin", label="pin", count=1, rails=["VDD"],
                                         probes=[["v(vddm)", "i(vm_pin_vdd)"]]),
                period=PERIOD, t0=T0, vdd=VDD, cycles=cycles, clock="v(clk)",
                measure=dict(write=[0, 2], read=[1, 3], idle=[4, 5]), sample_after=8e-9,
                expected_q=expected,
                probes=dict(wl=[f"v(xs.wl{w})" for w in range(3)], sae="v(xs.sae)",
                            bl="v(xs.xc0.bl)", blb="v(xs.xc0.blb)", q=[f"v(q{b})" for b in range(4)]))
    (folder / "meters.json").write_text(json.dumps(spec))
    return folder


def figures(lines):
    out = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def test_report_of_a_small_run(tmp_path):
    lines, errors, _ = post.report(small_run(tmp_path))
    f = figures(lines)
    assert errors == 0 and f["bit_errors"] == 0
    assert f["e_write_pj"] == pytest.approx(12.0, rel=1e-6)
    assert f["e_read_pj"] == pytest.approx(12.0, rel=1e-6)
    assert f["e_idle_pj"] == pytest.approx(12.0, rel=1e-6)
    assert f["active_power_mw"] == pytest.approx(1.2, rel=1e-6)
    assert f["closure_pct"] == pytest.approx(0, abs=1e-6)


def test_report_counts_a_wrong_read(tmp_path):
    lines, errors, _ = post.report(small_run(tmp_path, lambda c, w: w ^ 0x2 if c == 3 else w))
    assert errors == 1
    assert "energy: cycle 3 (read): Q1 wrong" in lines


def test_report_refuses_a_mislabelled_cycle(tmp_path):
    small_run(tmp_path)
    spec = json.loads((tmp_path / "meters.json").read_text())
    spec["measure"]["read"] = [1, 2]
    (tmp_path / "meters.json").write_text(json.dumps(spec))
    with pytest.raises(EnergyError, match="cycle 2 is a write, measured as a read"):
        post.report(tmp_path)


# ---- bad inputs ----

def test_missing_file(tmp_path):
    with pytest.raises(EnergyError, match="no such file"):
        post.read_waves(tmp_path / "energy_meters.txt")
    with pytest.raises(EnergyError, match="no such file"):
        post.report(tmp_path)


def test_truncated_row():
    with pytest.raises(EnergyError, match=r"energy_meters_truncated.txt:4: 3 fields, header has 4"):
        post.read_waves(CASES / "energy_meters_truncated.txt")


def test_garbled_number():
    with pytest.raises(EnergyError, match=r"energy_meters_garbled.txt:4: could not convert"):
        post.read_waves(CASES / "energy_meters_garbled.txt")


def test_missing_vector(tmp_path):
    small_run(tmp_path)
    spec = json.loads((tmp_path / "meters.json").read_text())
    spec["meters"][0]["probes"][0][1] = "i(v.xs.vm_gone_vdd)"
    (tmp_path / "meters.json").write_text(json.dumps(spec))
    with pytest.raises(EnergyError, match=r"no vector i\(v.xs.vm_gone_vdd\)"):
        post.report(tmp_path)


def test_time_going_back(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(clk)\n0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(EnergyError, match="time is not increasing"):
        post.read_waves(path)


# ---- metered top and split column ----

def netlist(name):
    return energy.subckts((CASES / name).read_text(), name)


def split_column():
    cells = netlist("energy_column.sp")
    column = cells.pop("column")
    return energy.SplitColumn(column, cells, netlist("energy_extracted.sp")["column"])


def test_every_instance_on_a_rail_gets_its_own_ammeter():
    top = energy.MeteredTop(netlist("energy_top.sp")["tiny"])
    assert top.rails == [("ctrl", "VDD"), ("hdr", "VDD"), ("hdr", "VDDP"), ("cap_cmim", "VDDP"),
                         ("gadget", "VDDP"), ("column", "VDDP"), ("column", "VDD"), ("qlatch", "VDD")]
    assert top.counts["column"] == 2
    for line in top.lines:
        el = energy.element(line)
        assert not any(energy.is_rail(n) for n in el.nodes), line
    text = top.text("test")
    assert "VM_gadget_VDDP VDDP VDDP_gadget 0" in text
    assert "XNEW DQ WLX VDDP_gadget VSS gadget" in text


def test_schematic_leaves_flatten_with_magic_names():
    col = split_column()
    assert col.extra == [("VDD", "cell"), ("VDDP", "pre"), ("VDDP", "drv"), ("VDDP", "sa")]
    assert col.counts == {"cell": 2, "pre": 1, "drv": 1, "sa": 1}
    assert col.prefixes == {"xb0": "cell", "xb1": "cell", "xpc": "pre", "xwd": "drv", "xsa": "sa"}
    keys = set(col.blocks)
    assert ("sg13_lv_pmos", "din", frozenset(("xwd_dinb", "vddp")), "vddp") in keys
    assert ("sg13_lv_nmos", "din", frozenset(("xwd_dinb", "xwd_xi_net1")), "vss") in keys
    assert ("sg13_lv_pmos", "0", frozenset(("bl", "vddp")), "vddp") in keys
    assert ("r", frozenset(("xsa_xo_net1", "vss"))) in keys


def test_extracted_devices_move_to_their_leaf_rails():
    col = split_column()
    lines = {line.split()[0]: line for line in col.lines}
    assert lines["X0"].split()[1:5] == ["VDD_cell", "xb0_qb", "xb0_q", "VDD_cell"]
    assert lines["X1"].split()[1:5] == ["xb1_q", "xb1_qb", "VDD_cell", "VDD_cell"]
    assert lines["X7"].split()[1:5] == ["xwd_dinb", "DIN", "VDDP_drv", "VDDP_drv"]
    assert lines["X10"].split()[1:5] == ["SO", "bl", "VDDP_sa", "VDDP_sa"]
    assert lines["X12"].split()[1:5] == ["xsa_s", "xsa_s", "xsa_s", "VDDP_sa"]
    assert lines["X6"].split()[1:5] == ["VDDP", "VSS", "bl", "VDDP"]
    assert lines["X13"].split()[1:5] == ["VDDP"] * 4
    assert lines["Cw2"] == "Cw2 xb1_q VDD 0.25e-15"
    assert lines["Rfloat0"] == "Rfloat0 net_1_2_3 0 1e15"
    assert "ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.18u" in lines["X0"]
    assert col.matched == {"nets": 4, "names": 1, "unmatched": 2}


def test_a_device_on_nets_of_two_leaves_is_not_guessed():
    text = (CASES / "energy_extracted.sp").read_text().replace(
        "X12 xsa_s xsa_s xsa_s VDDP", "X12 xsa_s xwd_dinb xsa_s VDDP")
    cells = netlist("energy_column.sp")
    col = energy.SplitColumn(cells.pop("column"), cells, energy.subckts(text)["column"])
    assert col.matched["unmatched"] == 3
    assert [ln for ln in col.lines if ln.startswith("X12")][0].split()[4] == "VDDP"


def test_split_column_in_the_top():
    col = split_column()
    top = energy.MeteredTop(netlist("energy_top.sp")["tiny"], col)
    line = next(line for line in top.lines if line.startswith("XC1"))
    assert line == ("XC1 WLX DQ SO1 VDDP_column VDD_column VSS VDD_cell VDDP_pre VDDP_drv VDDP_sa "
                    "column_energy")
    assert top.counts["cell"] == 4 and top.counts["sa"] == 2
    assert ("cell", "VDD") in top.rails and ("sa", "VDDP") in top.rails
    ports = col.text("test").splitlines()[1].split()
    assert ports[-4:] == ["VDD_cell", "VDDP_pre", "VDDP_drv", "VDDP_sa"]


def test_extracted_ports_must_match_the_schematic():
    text = (CASES / "energy_extracted.sp").read_text().replace("WL DIN SO", "WL SO DIN")
    cells = netlist("energy_column.sp")
    with pytest.raises(energy.NetlistError, match="ports differ"):
        energy.SplitColumn(cells.pop("column"), cells, energy.subckts(text)["column"])


def test_net_that_clashes_with_an_ammeter_net_is_refused():
    text = (CASES / "energy_top.sp").read_text().replace("XQ0 SO0 Q", "XQ0 VDD_ctrl Q")
    with pytest.raises(energy.NetlistError, match="VDD_ctrl already exists"):
        energy.MeteredTop(energy.subckts(text)["tiny"])


def test_unreadable_lines_are_refused():
    with pytest.raises(energy.NetlistError, match="can't read element line"):
        energy.element("K1 L1 L2 0.9")
    with pytest.raises(energy.NetlistError, match="has no .ends"):
        energy.subckts(".subckt a x\nR1 x 0 1\n")


def test_the_real_top_is_metered_everywhere():
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.sp")):
        cells.update(energy.subckts(path.read_text(), path.name))
    top = energy.MeteredTop(cells["sevnblram"])
    for line in top.lines:
        el = energy.element(line)
        assert not any(energy.is_rail(n) for n in el.nodes), line
    assert {"sevnblram_ctrl", "header", "rowdec", "column", "qlatch"} <= {b for b, _ in top.rails}


# ---- deck from the macro bench ----

def test_deck_body_from_the_macro_bench():
    top = energy.subckts((ROOT / "cells" / "sevnblram.sp").read_text())["sevnblram"]
    body, pins, nodes, tran = energy.deck_body((ROOT / "benches" / "macro.sp").read_text(),
                                               "sevnblram_energy", top.ports)
    assert [port for port, _ in pins] == ["VDD"]
    node = pins[0][1]
    xs = [line for line in body if line.split() and line.split()[-1] == "sevnblram_energy"]
    assert len(xs) == 1 and f" {node}_pin " in xs[0]
    assert f"VM_pin_VDD {node} {node}_pin 0" in body
    assert nodes["clk"] and len([p for p in nodes if p.startswith("q")]) == 16
    assert tran.startswith("tran") and "$&tstop" in tran
    text = "\n".join(body).lower()
    for gone in (".control", ".save", "macro_stim.inc", "macro_cycles.inc", "cells/sevnblram.sp"):
        assert gone not in text


def test_deck_without_the_macro_is_refused():
    deck = "title\n.include cells/sevnblram.sp\nV1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(energy.NetlistError, match="no instance of sevnblram"):
        energy.deck_body(deck, "sevnblram_energy", ["A", "VDD", "VSS"])


def test_pattern_measures_the_steady_cycles():
    mp = energy.load_pattern(ROOT)
    p, measure = energy.pattern(mp)
    kinds = [post.kind(c) for c in p.cyc]
    assert [kinds[c] for c in measure["write"]] == ["write"] * (len(energy.WRITES) - 1)
    assert [kinds[c] for c in measure["read"]] == ["read"] * (len(energy.WRITES) - 1)
    assert [kinds[c] for c in measure["idle"]] == ["idle"] * (energy.IDLES - 1)
    q = [q for _, q in mp.expected(p.cyc)]
    reads = [c for c, k in enumerate(kinds) if k == "read"]
    for (w, data), c in zip(energy.WRITES, reads):
        assert p.cyc[c]["a"] == w and q[c] == data

    # every read changes Q, so a dead read can't pass
    assert all(q[c] != q[c - 1] for c in reads)
