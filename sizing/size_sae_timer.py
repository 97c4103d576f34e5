#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_sae_timer.pySense-enable replica stage count
# ----------------------------------------------------------------------
"""sae_timer: number of FO4-loaded inverter stages to cover t_WL + t_split, with
30 % of the split time more at sf, per corner from fo4.csv."""
import math

from sizelib import Sizing, main

T_WL = 0.6e-9                 # s, decode + far WL at slow (budget)
T_SPLIT = 0.3e-9              # s, 120 mV bit-line split at slow (budget)
SF_MARGIN = 0.30              # SAE at least 30 % of the split time after it at sf
PG_L = 0.15                   # um, cell read current proxy: pass-gate Ion/W


def run():
    s = Sizing("sae_timer", "N = ceil((t_WL + t_split (1 + 0.3 at sf)) / FO4)")
    fo4_slow = s.t.fo4("slow")["fo4_ps"] * 1e-12
    ion_slow = s.t.ion("slow", "nmos", PG_L)["ion_per_w"]
    counts = {}
    for c in s.corners:
        fo4 = s.t.fo4(c)["fo4_ps"] * 1e-12
        # WL path is gates: scales with FO4; split is C_BL dV / I_cell: scales with 1 / Ion
        t_wl = T_WL * fo4 / fo4_slow
        t_split = T_SPLIT * ion_slow / s.t.ion(c, "nmos", PG_L)["ion_per_w"]
        need = t_wl + t_split * (1 + (SF_MARGIN if c == "sf" else 0.0))
        counts[c] = math.ceil(need / fo4)
        flat = math.ceil((T_WL + T_SPLIT * (1 + (SF_MARGIN if c == "sf" else 0.0))) / fo4)
        s.row("stages at %s" % c, "", "%d" % counts[c], "%.3f ns" % (need * 1e9),
              "FO4 %.1f ps; t_WL %.3f + t_split %.3f ns; slow budgets flat: %d"
              % (fo4 * 1e12, t_wl * 1e9, t_split * 1e9, flat))
    n = max(counts.values())
    n += n % 2                    # even: SAE has WLEN's polarity
    s.row("chosen count (even)", "", "%d" % n, "", "most stages over the corners")
    for c in s.corners:
        fo4 = s.t.fo4(c)["fo4_ps"] * 1e-12
        s.row("  SAE delay at %s (ns)" % c, "", "%.3f" % (n * fo4 * 1e9), "", "")
    s.note("t_WL and t_split are the slow-corner budgets scaled to each corner "
           "(t_WL with FO4, t_split with 1/Ion of the pass-gate); no first cut was given.")
    return s.finish()


main(run)
