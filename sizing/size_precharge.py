#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_precharge.pyPrecharge restore time at slow
# ----------------------------------------------------------------------
"""precharge: bit-line restore from -0.25 V to VDD - 10 mV within 1.5 ns at slow
(first-order RC with the PMOS on-resistance from the tables)."""
import math

from sizelib import Sizing, main

PCH_W, PCH_L = 1.0, 0.13      # um, precharge PMOS per bit-line
EQ_W, EQ_L = 0.5, 0.13        # um, equalizer PMOS
C_BL = 10e-15                 # F
V_START = -0.25               # V, deepest NBL-pushed bit-line
V_LEFT = 0.010                # V, restore to VDD - 10 mV
T_MAX = 1.5e-9                # s


def run():
    s = Sizing("precharge", "first order: t = R C ln((VDD - V0) / 10 mV); R from ion.csv")
    for c in s.corners:
        v = s.vdd(c)
        n_tau = math.log((v - V_START) / V_LEFT)
        r_lin = s.t.r_on(c, "pmos", PCH_L, PCH_W)          # VGS = VDD, VDS = 50 mV
        ion = s.t.ion(c, "pmos", PCH_L)["ion_per_w"]
        r_big = v / (ion * PCH_W)                          # large-signal VDD / Ion, pessimistic
        t_lin = r_lin * C_BL * n_tau
        t_big = r_big * C_BL * n_tau
        target = c == "slow"
        s.row("restore at %s, R_lin (ns)" % c, "%.3f" % (t_lin * 1e9), "",
              "<= 1.5" if target else "", "R_lin %.2f kohm, %.1f tau" % (r_lin / 1e3, n_tau),
              t_lin <= T_MAX if target else None)
        s.row("restore at %s, VDD/Ion (ns)" % c, "%.3f" % (t_big * 1e9), "", "",
              "R %.2f kohm (pessimistic)" % (r_big / 1e3))
        if target:
            w = PCH_W * t_big / T_MAX
            s.row("  PMOS W for 1.5 ns (um)", "%.2f" % PCH_W, "%.3f" % w, "",
                  "from the pessimistic R", PCH_W >= w)
            r_eq = s.t.r_on(c, "pmos", EQ_L, EQ_W)
            t_eq = 0.5 * r_eq * C_BL * n_tau
            s.row("equalize to 10 mV at slow (ns)", "%.3f" % (t_eq * 1e9), "", "<= 1.5",
                  "R_eq %.2f kohm, tau = R_eq C_BL / 2" % (r_eq / 1e3), t_eq <= T_MAX)
    s.note("first order: one PMOS into C_BL at a fixed R; the real restore starts in "
           "saturation (VDD/Ion row) and ends linear (R_lin row). The equalizer's help is left out.")
    return s.finish()


main(run)
