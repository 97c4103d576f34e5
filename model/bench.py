# ----------------------------------------------------------------------
#  bench.py       Model against the extracted column, one corner
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from model import decks, failure, margins, netlist, readtail, timing
from model.ngspice import SimulationError, kit_cell, read_table, run
from model.waves import crossing

SLICE_NETS = {"wl15": "WL15", "pch_n": "PCH_N", "wlen": "WLEN", "wloff": "WLOFF", "sae": "SAE"}
STOP = 6e-9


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
    run(decks.bitline_cap_deck(env["header"], env["netlist"], env["extracted"]), "bitline_cap", env["folder"])
    table = read_table(os.path.join(env["folder"], "bitline_cap.txt"), 2, 0.0, 1.5e-9)
    time, line = table[:, 0], table[:, 1]
    start = crossing(time, line, env["vdd"] - 0.02, "fall", after=0.2e-9)
    end = crossing(time, line, env["vdd"] - 0.22, "fall", after=start)
    return 20e-6 * (end - start) / 0.2


def read_currents(env):
    vdd = env["vdd"]
    low, high, step = round(0.45 * vdd, 3), round(vdd + 0.25, 3), 0.005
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
    run(decks.timing_deck(env["header"], env["netlist"], env["flop"], caps, cbl, vdd, STOP, wires),
        "timing", env["folder"])
    count = len(decks.SPLITS)
    table = read_table(os.path.join(env["folder"], "timing.txt"), 5 + 2 * count, 0.0, STOP)
    time, wlen, wl, sae, vddp = (table[:, i] for i in range(5))
    half = vddp[0] / 2
    t_wlen = crossing(time, wlen, half, "rise")
    t_wl = crossing(time, wl, half, "rise", after=t_wlen)
    t_sae = crossing(time, sae, half, "rise", after=t_wlen)
    sense, out = [], []
    for k in range(count):
        t_so = crossing(time, table[:, 5 + k], half, "fall", after=t_sae)
        t_q = crossing(time, table[:, 5 + count + k], vdd / 2, "fall", after=t_so)
        sense.append(t_so - t_sae)
        out.append(t_q - t_so)
    return {"t_wlen": t_wlen, "t_wl": t_wl - t_wlen, "t_sae": t_sae - t_wl,
            "t_sa": timing.fit_sense_time(decks.SPLITS, sense), "t_out": float(np.mean(out)),
            "sense": np.array(sense)}


def column_read(env, caps):
    vdd = env["vdd"]
    run(decks.column_read_deck(env["header"], env["netlist"], env["flop"], caps, STOP, env["extracted"]),
        "column_read", env["folder"])
    table = read_table(os.path.join(env["folder"], "column_read.txt"), 10, 0.0, STOP)
    time, wlen, wl, sae, bl, blb, so, so_n, q, vddp = (table[:, i] for i in range(10))
    half = vddp[0] / 2
    t_wlen = crossing(time, wlen, half, "rise")
    t_sae = crossing(time, sae, half, "rise", after=t_wlen)
    t_q = crossing(time, q, vdd / 2, "fall", after=t_sae)
    split = float(np.interp(t_sae, time, blb - bl))
    return {"t_column": t_q - t_wlen, "split": split,
            "t_wl": crossing(time, wl, half, "rise", after=t_wlen) - t_wlen,
            "t_sae": t_sae - t_wlen}


# ----------------------------------------------------------------------
#  Model
# ----------------------------------------------------------------------
def main():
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
    t_split = parts["t_sae"]
    split_mid = timing.split_at_sense(i_mid, t_split, cbl)
    split_tail = timing.split_at_sense(i_tail, t_split, cbl)
    t_model = timing.read_time(parts["t_wl"], parts["t_sae"], parts["t_sa"](split_mid), parts["t_out"])
    t_tail = timing.read_time(parts["t_wl"], parts["t_sae"], parts["t_sa"](split_tail), parts["t_out"])
    t_dec = parts["t_wlen"] - 0.5e-9

    extracted = column_read(env, caps)
    error = abs(t_model - extracted["t_column"]) / extracted["t_column"] * 100

    figures = {
        "access_err_pct": error,
        "t_column_ns": t_model * 1e9,
        "t_column_ext_ns": extracted["t_column"] * 1e9,
        "access_ns": (t_dec + t_tail) * 1e9,
        "t_wl_ns": parts["t_wl"] * 1e9,
        "t_sae_ns": parts["t_sae"] * 1e9,
        "t_sa_ns": parts["t_sa"](split_mid) * 1e9,
        "t_out_ns": parts["t_out"] * 1e9,
        "c_bl_ff": cbl * 1e15,
        "i_read_ua": i_mid * 1e6,
        "i_tail_ua": i_tail * 1e6,
        "veq_sigma_mv": sigma * 1e3,
        "split_mv": split_mid * 1e3,
        "split_ext_mv": extracted["split"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
