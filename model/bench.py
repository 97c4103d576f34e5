# ----------------------------------------------------------------------
#  bench.py       Model against the extracted column, one corner
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from model import decks, failure, margins, netlist, readtail, timing
from model.ngspice import SimulationError, kit_cell, kit_library, read_table, run
from model.waves import crossing

CONTROL = "build/ctrl/sevnblram_ctrl.sp"
SLICE_NETS = {"wl15": "WL15", "pch_n": "PCH_N", "wlen": "WLEN", "wloff": "WLOFF", "sae": "SAE"}


def slowdown(vdd):
    """Stretch of every transient: 1 down to 1.0 V, (1 V / VDD)^4 below, where every
    edge slows."""
    return max(1.0, (1.0 / vdd) ** 4)


def stop_time(vdd):
    return 4e-9 * slowdown(vdd)


def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model: signoff environment incomplete ({error})")


# ----------------------------------------------------------------------
#  Block runs
# ----------------------------------------------------------------------
def bitline_cap(env):
    run(decks.bitline_cap_deck(env["header"], env["netlist"], env["extracted"]),
        "bitline_cap", env["folder"])
    table = read_table(os.path.join(env["folder"], "bitline_cap.txt"), 2, 0.0, 1.5e-9)
    time, line = table[:, 0], table[:, 1]
    start = crossing(time, line, env["vdd"] - 0.02, "fall", after=0.2e-9)
    end = crossing(time, line, env["vdd"] - 0.22, "fall", after=start)
    return 20e-6 * (end - start) / 0.2


def read_currents(env):
    vdd = env["vdd"]
    high, step = round(vdd + 0.25, 3), 0.005
    low = high - step * round((high - 0.45 * vdd) / step)
    run(decks.read_current_deck(env["header"], env["netlist"], vdd, low, high, step),
        "read_current", env["folder"])
    table = read_table(os.path.join(env["folder"], "read_current.txt"),
                       decks.CELLS + 1, high, low)
    gate, currents = table[:, 0], table[:, 1:].T
    if np.any(np.diff(currents, axis=1) >= 0):
        raise ValueError("a cell's read current does not fall with its gate voltage (flipped?)")
    cells = np.array([np.interp(vdd, gate[::-1], row[::-1]) for row in currents])
    return gate, currents, cells


def sense_timing(env, caps, cbl, wires):
    vdd = env["vdd"]
    stop = stop_time(vdd)
    run(decks.timing_deck(env["header"], env["netlist"], env["flop"], caps, cbl, vdd, stop, wires),
        "timing", env["folder"])
    count = len(decks.SPLITS)
    table = read_table(os.path.join(env["folder"], "timing.txt"), 6 + 2 * count, 0.0, stop)
    time, wlen, wl, sae, vddp = (table[:, i] for i in range(5))
    half = vddp[0] / 2
    t_clkg = crossing(time, table[:, -1], vdd / 2, "rise")
    t_wlen = crossing(time, wlen, half, "rise")
    t_wl = crossing(time, wl, half, "rise", after=t_wlen)
    t_sae = crossing(time, sae, half, "rise", after=t_wlen)
    outputs = table[:, 5:5 + count].T
    used, sense, against = sense_delays(time, outputs, t_sae, half, decks.SPLITS)
    out = []
    for k in decks.LOADED:
        t_so = crossing(time, outputs[k], half, "fall", after=t_sae)
        t_q = crossing(time, table[:, 5 + count + k], vdd / 2, "fall", after=t_so)
        out.append(t_q - t_so)
    return {"t_dec": t_wlen - t_clkg, "t_wl": t_wl - t_wlen, "t_sae": t_sae - t_wl,
            "time": time, "word_line": wl, "sae_at": t_sae,
            "t_sa": timing.fit_sense_time(used, sense), "t_out": float(np.mean(out)),
            "sense": np.array(sense), "against": against}


def sense_delays(time, outputs, t_sae, half, splits, spare=3):
    """SAE to SO falling for each amplifier of the timing deck. Under mismatch an
    amplifier given one of the `spare` smallest splits can resolve against it (its SO
    never falls); it is left out of the fit and counted. Any other one stops the run."""
    used, sense, against = [], [], 0
    smallest = set(np.argsort(splits)[:spare])
    for k, wave in enumerate(outputs):
        try:
            t_so = crossing(time, wave, half, "fall", after=t_sae)
        except ValueError:
            if k not in smallest:
                raise ValueError(f"amplifier {k} (split {1e3 * splits[k]:.0f} mV) never "
                                 "resolved its split") from None
            against += 1
            continue
        used.append(splits[k])
        sense.append(t_so - t_sae)
    return np.array(used), np.array(sense), against


def column_read(env, caps):
    vdd = env["vdd"]
    stop = stop_time(vdd)
    run(decks.column_read_deck(env["header"], env["netlist"], env["flop"], caps, stop, env["extracted"]),
        "column_read", env["folder"])
    table = read_table(os.path.join(env["folder"], "column_read.txt"), 10, 0.0, stop)
    time, wlen, wl, sae, bl, blb, so, so_n, q, vddp = (table[:, i] for i in range(10))
    half = vddp[0] / 2
    t_wlen = crossing(time, wlen, half, "rise")
    t_sae = crossing(time, sae, half, "rise", after=t_wlen)
    t_q = crossing(time, q, vdd / 2, "fall", after=t_sae)
    split = float(np.interp(t_sae, time, blb - bl))
    return {"t_column": t_q - t_wlen, "split": split,
            "t_wl": crossing(time, wl, half, "rise", after=t_wlen) - t_wlen,
            "t_sae": t_sae - t_wlen}


def clock_delay(env):
    """CLK at the macro pin to CLKG at the first access edge after a wake."""
    control = os.path.abspath(CONTROL)
    if not os.path.exists(control):
        raise ValueError(f"{CONTROL} missing: run make ctrl first")
    period = 10e-9 * slowdown(env["vdd"])
    run(decks.clock_deck(env["header"], kit_library(), control, period), "clock", env["folder"])
    table = read_table(os.path.join(env["folder"], "clock.txt"), 3, 0.0, 6.0 * period)
    time, clk, clkg = table[:, 0], table[:, 1], table[:, 2]
    half = env["vdd"] / 2
    t_clkg = crossing(time, clkg, half, "rise")
    edges = [t for t in (period / 2 + n * period for n in range(6)) if t < t_clkg]
    if len(edges) != 6:
        raise ValueError(f"CLKG first rose at {t_clkg:.4g} s, not after the sixth CLK edge")
    return t_clkg - crossing(time, clk, half, "rise", after=edges[-1] - period / 4)


def read_snm(env):
    vdd, points = env["vdd"], 240
    run(decks.butterfly_deck(env["header"], env["netlist"], vdd, points), "butterfly", env["folder"])
    left = read_table(os.path.join(env["folder"], "butterfly_left.txt"), decks.CELLS + 1, 0.0, vdd)
    right = read_table(os.path.join(env["folder"], "butterfly_right.txt"), decks.CELLS + 1, 0.0, vdd)
    if not np.allclose(left[:, 0], right[:, 0]):
        raise ValueError("butterfly halves on different sweeps")
    return np.array([margins.butterfly_snm(left[:, 0], left[:, 1 + i], right[:, 1 + i])
                     for i in range(decks.CELLS)])


def write_trip(env):
    ramp = 40e-9
    run(decks.trip_deck(env["header"], env["netlist"], env["vdd"], ramp), "trip", env["folder"])
    table = read_table(os.path.join(env["folder"], "trip.txt"), 3 * decks.CELLS + 1, 0.0, ramp + 1e-9)
    time = table[:, 0]
    return np.array([margins.write_trip(time, table[:, 1 + 3 * i], table[:, 2 + 3 * i], table[:, 3 + 3 * i])
                     for i in range(decks.CELLS)])


def standby(env):
    log = run(decks.standby_deck(env["header"], env["netlist"]), "standby", env["folder"])
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].startswith("-i(v"):
            values[fields[0][4:-1]] = float(fields[1])
    missing = {"cell", "bit", "lat", "hdr"} - set(values)
    if missing:
        raise ValueError(f"standby currents not printed: {sorted(missing)}")
    cell = (values["cell"] + values["bit"]) / decks.CELLS
    return cell, values["lat"], values["hdr"]


def sense_offset(env, cbl, wires, steps=7, span=0.1):
    """Bisection on every amplifier at once, a run a step. Each run reads the same
    header and deck order, so each amplifier keeps its draw; the first step is run
    again at the end and must decide the same way."""
    count = len(decks.SPLITS)
    low, high = np.full(count, -span), np.full(count, span)
    stop, settle = 1.2e-9 * slowdown(env["vdd"]), 0.7e-9 * slowdown(env["vdd"])

    def decide(inputs, name):
        run(decks.offset_deck(env["header"], env["netlist"], cbl, env["vdd"], inputs, wires, stop),
            name, env["folder"])
        table = read_table(os.path.join(env["folder"], "offset.txt"), count + 2, 0.0, stop)
        time, sae = table[:, 0], table[:, 1]
        t_sae = crossing(time, sae, env["vdd"] / 2, "rise")
        return np.array([np.interp(t_sae + settle, time, table[:, 2 + k]) for k in range(count)])

    first = None
    for step in range(steps):
        inputs = (low + high) / 2
        latch = decide(inputs, f"offset_{step}")
        if first is None:
            first = latch
        data_zero = latch > 0
        high = np.where(data_zero, inputs, high)
        low = np.where(data_zero, low, inputs)
    again = decide(np.zeros(count), "offset_check")
    if np.any(np.abs(again - first) > 1e-3):
        raise ValueError("the offset runs drew the mismatch again")
    if np.any(high >= span) or np.any(low <= -span):
        raise ValueError("an amplifier's offset lies outside the search")
    return (low + high) / 2


def nbl_depth(env, wires):
    scale = slowdown(env["vdd"])
    run(decks.write_deck(env["header"], env["netlist"], wires, env["vdd"], scale), "write", env["folder"])
    table = read_table(os.path.join(env["folder"], "write.txt"), 5, 0.0, 6.5e-9 * scale)
    time, kick, bl, q = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    t_kick = crossing(time, kick, env["vdd"] / 2, "rise")
    window = (time >= t_kick) & (time <= t_kick + 1.5e-9 * scale)
    t_low = time[window][np.argmin(bl[window])]
    if np.interp(4.9e-9 * scale, time, q) > env["vdd"] / 2:
        raise ValueError("the assisted write did not flip the cell")
    return float(np.interp(t_low + 0.3e-9, time, bl))


# ----------------------------------------------------------------------
#  Model
# ----------------------------------------------------------------------
def main(argv):
    compare = "--sweep" not in argv
    env = environment()
    vdd = env["vdd"]
    caps_all = netlist.subckt_caps(env["netlist"])
    env["extracted"] = netlist.is_extracted(env["netlist"])
    env["flop"] = kit_cell("sg13g2_dfrbpq_1", env["folder"])
    caps = {net: netlist.wire_cap(caps_all, port) for net, port in SLICE_NETS.items()}

    cbl = bitline_cap(env)
    gate, currents, cells = read_currents(env)
    g_gate, g_curve = readtail.transfer_curve(gate, currents)
    k = readtail.worst_of(256)
    mu, sigma, i_tail = readtail.tail_current(g_gate, g_curve, cells, k)
    i_mid = float(readtail.gate_current(g_gate, g_curve, mu)[0])

    parts = sense_timing(env, caps, cbl, caps_all if env["extracted"] else ())
    t_split = timing.split_time(parts["time"], parts["word_line"], parts["sae_at"], g_gate, g_curve)
    split_mid = timing.split_at_sense(i_mid, t_split, cbl)
    split_tail = timing.split_at_sense(i_tail, t_split, cbl)
    t_model = timing.read_time(parts["t_wl"], parts["t_sae"], parts["t_sa"](split_mid), parts["t_out"])
    t_tail = timing.read_time(parts["t_wl"], parts["t_sae"], parts["t_sa"](split_tail), parts["t_out"])

    # The routed control logic costs about a CPU-minute a run, over the bench's budget,
    # so the CLK to CLKG path is simulated by make model only.
    t_clk = None if compare else clock_delay(env)
    if compare:
        extracted = column_read(env, caps)
        error = abs(t_model - extracted["t_column"]) / extracted["t_column"] * 100

    # bit failure
    snm = read_snm(env)
    trip = write_trip(env)
    depth = nbl_depth(env, {"bl": netlist.wire_cap(caps_all, "bl"), "blb": netlist.wire_cap(caps_all, "blb")})
    offsets = sense_offset(env, cbl, caps_all if env["extracted"] else ())
    assisted = trip + max(0.0, -depth)
    spread = lambda values: (float(np.mean(values)), float(np.std(values, ddof=1)))

    def split_of_veq(voltage):
        voltage = min(max(voltage, g_gate[0]), g_gate[-1])
        return timing.split_at_sense(readtail.gate_current(g_gate, g_curve, voltage)[0], t_split, cbl)

    p_sense = failure.sense_failure(mu, sigma, split_of_veq, *spread(offsets))
    p_bit = failure.bit_failure(spread(assisted), spread(snm), p_sense)
    p_bit_unassisted = failure.bit_failure(spread(trip), spread(snm), p_sense)
    cell_leak, latch_leak, header_leak = standby(env)

    figures = {
        "t_column_ns": t_model * 1e9,
        "access_clkg_ns": (parts["t_dec"] + t_tail) * 1e9,
        "t_dec_ns": parts["t_dec"] * 1e9,
        "t_wl_ns": parts["t_wl"] * 1e9,
        "t_sae_ns": parts["t_sae"] * 1e9,
        "t_sa_ns": parts["t_sa"](split_mid) * 1e9,
        "sa_against": parts["against"],
        "t_out_ns": parts["t_out"] * 1e9,
        "c_bl_ff": cbl * 1e15,
        "i_read_ua": i_mid * 1e6,
        "i_tail_ua": i_tail * 1e6,
        "veq_sigma_mv": sigma * 1e3,
        "split_mv": split_mid * 1e3,
        "t_split_ns": t_split * 1e9,
        "read_snm_mv": np.mean(snm) * 1e3,
        "read_snm_sigma_mv": np.std(snm, ddof=1) * 1e3,
        "wtp_mv": np.mean(trip) * 1e3,
        "wtp_sigma_mv": np.std(trip, ddof=1) * 1e3,
        "depth_mv": depth * 1e3,
        "offset_mv": np.mean(offsets) * 1e3,
        "offset_sigma_mv": np.std(offsets, ddof=1) * 1e3,
        "p_fail_sense": p_sense,
        "p_fail_bit": p_bit,
        "p_fail_macro": failure.macro_failure(p_bit),
        "p_fail_macro_unassisted": failure.macro_failure(p_bit_unassisted),
        "i_standby_ua": (256 * cell_leak + latch_leak + header_leak) * 1e6,
    }
    if t_clk is not None:
        figures["t_clk_ns"] = t_clk * 1e9
        figures["access_ns"] = (t_clk + parts["t_dec"] + t_tail) * 1e9
    if compare:
        figures["access_err_pct"] = error
        figures["t_column_ext_ns"] = extracted["t_column"] * 1e9
        figures["split_ext_mv"] = extracted["split"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
