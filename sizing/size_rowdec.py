#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_rowdec.py  Word-line driver and decode delay
# ----------------------------------------------------------------------
"""rowdec: word-line driver delay from the FO4 table scaled by effective fan-out;
decode (two FO4 stages) + far WL within 0.6 ns at slow."""
from sizelib import Sizing, main

DRV_WP, DRV_WN, DRV_L = 2.0, 1.0, 0.13   # um, WL driver inverter
INV1_WP, INV1_WN = 1.12, 0.74            # um, kit sg13g2_inv_1 (its SPICE netlist)
N_PG, PG_W, PG_L = 16, 0.26, 0.15        # pass-gates on one WL
C_WIRE = 5e-15                           # F, WL wire
P_INV = 1.0                              # parasitic delay of an inverter, in tau (logical effort)
T_MAX = 0.6e-9                           # s, decode + far WL


def run():
    s = Sizing("rowdec", "t = 2 FO4 + FO4 (h + p)/(4 + p), h = C_WL / C_in, p = 1")
    for c in s.corners:
        v = s.vdd(c)
        f = s.t.fo4(c)
        fo4 = f["fo4_ps"] * 1e-12
        tplh = f["tplh_ps"] * 1e-12                       # WL rise: the driver's pull-up
        cin_inv = f["cin_ff"] * 1e-15
        c_pg = s.t.cgg_mean("n", c, PG_L, v / 2)          # Q(VDD)/VDD per um of PG gate
        c_wl = N_PG * PG_W * c_pg + C_WIRE
        drive = DRV_WP / INV1_WP                          # pull-up strength in inv_1 units
        h = c_wl / (cin_inv * drive)
        t_drv = tplh * (h + P_INV) / (4 + P_INV)
        t = 2 * fo4 + t_drv
        target = c == "slow"
        s.row("decode + WL at %s (ns)" % c, "%.3f" % (t * 1e9), "", "<= 0.60" if target else "",
              "FO4 %.0f ps, C_WL %.1f fF, h %.2f" % (fo4 * 1e12, c_wl * 1e15, h),
              t <= T_MAX if target else None)
        if target:
            h_max = (T_MAX - 2 * fo4) * (4 + P_INV) / tplh - P_INV
            wp_min = INV1_WP * c_wl / (cin_inv * h_max) if h_max > 0 else float("inf")
            wp_fo4 = INV1_WP * c_wl / (cin_inv * 4)
            s.row("  driver W_P for 0.6 ns (um)", "%.2f" % DRV_WP, "%.3f" % wp_min, "",
                  "h_max %.1f; W_N = W_P/2" % h_max, DRV_WP >= wp_min)
            s.row("  driver W_P for h = 4 (um)", "%.2f" % DRV_WP, "%.3f" % wp_fo4, "",
                  "FO4-sized driver (reported)")
            cin_drv = cin_inv * (DRV_WP + DRV_WN) / (INV1_WP + INV1_WN)
            s.row("  driver input cap (fF)", "%.2f" % (cin_drv * 1e15), "", "",
                  "%.1f x inv_1: load on the decode stage" % (cin_drv / cin_inv))
    s.note("PG gate cap is the mean of cgg (with overlaps) over VGS 0..VDD at VDS = VDD/2; "
           "the WL wire is a lumped 5 fF (its resistance is left out).")
    return s.finish()


main(run)
