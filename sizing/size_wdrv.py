#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_wdrv.py    Write driver discharge and NBL capacitor
# ----------------------------------------------------------------------
"""wdrv: bit-line pull-down discharge at slow; NBL coupling cap for -170 mV at typ."""
from sizelib import Sizing, cmim_figures, main, square_side

PD_W, PD_L = 2.0, 0.13        # um, pull-down NMOS per side
C_BL = 10e-15                 # F, bit-line
C_NBL = 6e-15                 # F, NBL node
T_DIS = 0.3e-9                # s, VDD to 10 % of VDD
DEPTH_TYP = -0.170            # V, nominal NBL depth at typ
DEPTH_LIMITS = (-0.250, -0.100)
DEPTH_EXPECTED = (-0.190, -0.150)
MIM_MIN_W = 1.14              # um, the kit's DRC rule Mim.a (minimum MIM width), typed in


def run():
    s = Sizing("wdrv", "C*dV/I with I = 0.6 Ion (simple average-current estimate); "
                       "NBL depth = -VDD*C_B/(C_B + C_BL + C_NBL)")
    for c in s.corners:
        v = s.vdd(c)
        ion = s.t.ion(c, "nmos", PD_L)["ion_per_w"]
        t = C_BL * 0.9 * v / (0.6 * ion * PD_W)
        w = C_BL * 0.9 * v / (0.6 * ion * T_DIS)
        check = (t <= T_DIS) if c == "slow" else None
        s.row("BL discharge to 10%% at %s (ns)" % c, "%.3f" % (t * 1e9), "",
              "<= 0.30" if c == "slow" else "", "Ion %.0f uA/um" % (ion * 1e6), check)
        if c == "slow":
            s.row("  pull-down W for 0.3 ns (um)", "%.2f" % PD_W, "%.3f" % w, "", "", PD_W >= w)
    v = s.vdd("typ")
    c_x = C_BL + C_NBL
    c_b = -DEPTH_TYP * c_x / (v + DEPTH_TYP)
    s.row("C_B for -170 mV at typ (fF)", "", "%.3f" % (c_b * 1e15), "",
          "C_BL %.0f fF, C_NBL %.0f fF, VDD %.2f" % (C_BL * 1e15, C_NBL * 1e15, v))
    for c, corner in s.corners.items():
        cap = corner.get("cap", "typ")
        area_c, _ = cmim_figures(cap)
        area_t, _ = cmim_figures("typ")
        cb = c_b * area_c / area_t        # the drawn cap moves with the kit's cap corner
        for label, x in (("C_B nominal", c_b), ("cap_%s" % cap, cb)):
            d = -corner["vdd"] * x / (x + c_x)
            ok = DEPTH_LIMITS[0] <= d <= DEPTH_LIMITS[1]
            s.row("NBL depth at %s, %s (mV)" % (c, label), "", "%.0f" % (d * 1e3),
                  "-250..-100", "VDD %.2f; expected -190..-150" % corner["vdd"], ok)
    area, fringe = cmim_figures("typ")
    side = square_side(c_b, area, fringe)
    s.row("square cap_cmim side (um)", "", "%.2f" % side, "",
          "area %.2f fF/um^2, fringe %.3f fF/um (kit cap_typ); Mim.a >= %.2f um"
          % (area * 1e15, fringe * 1e15, MIM_MIN_W), side >= MIM_MIN_W)
    s.note("C_BL and C_NBL are held at their typ values over the corners; only C_B follows "
           "the kit's cap corner (cap_carea). The discharge estimate leaves out the footer in "
           "series with the pull-down (BL -> NBL -> footer -> VSS).")
    return s.finish()


main(run)
