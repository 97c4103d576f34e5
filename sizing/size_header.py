#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_header.py  Header droop and wake inrush
# ----------------------------------------------------------------------
"""header: VDDP droop at the peak periphery current (R_on from the tables) and wake
inrush of the staged PMOS header into the VDDP capacitance."""
from sizelib import Sizing, main

W1, W2, L = 4.0, 60.0, 0.13   # um, stage 1 and stage 2 PMOS
I_PEAK = 8e-3                 # A, peak periphery current during an access
DROOP_MAX = 0.03              # of VDD
C_VDDP = 20e-12               # F, VDDP capacitance used (decap plus periphery), as given
I_INRUSH_MAX = 20e-3          # A
T_CYCLE = 10e-9               # s, 100 MHz: stage 2 comes on one cycle after stage 1 (E0 -> E1)
VDDP_E2 = 0.95                # of VDD, by E2 (two cycles after E0)


def ramp(s, c, v, w, v0, t_end, dt=10e-12):
    """VDDP(t) charged by header width w from v0 for t_end: C dV/dt = w ID(VDD - VDDP),
    forward Euler on the table's ID(VDS) at VGS = VDD; returns (VDDP, peak current)."""
    vp, peak, t = v0, 0.0, 0.0
    while t < t_end:
        i = w * s.t.id_vds("p", c, L, v, v - vp)
        peak = max(peak, i)
        vp = min(v, vp + i * dt / C_VDDP)
        t += dt
    return vp, peak


def run():
    s = Sizing("header", "droop = I_peak R_on (stages in parallel); inrush = header ID into C_VDDP")
    for c in s.corners:
        v = s.vdd(c)
        r1w = s.t.r_on(c, "pmos", L, 1.0)                 # ohm um
        r = r1w / (W1 + W2)
        droop = I_PEAK * r
        target = DROOP_MAX * v
        w_need = I_PEAK * r1w / target - W1
        s.row("droop at %s (mV)" % c, "%.0f" % (droop * 1e3), "", "<= %.0f" % (target * 1e3),
              "R_on %.1f ohm (R_lin %.0f ohm um)" % (r, r1w), droop <= target)
        s.row("  stage 2 W for 3 %% at %s (um)" % c, "%.0f" % W2, "%.0f" % w_need, "", "", W2 >= w_need)
        i1 = W1 * s.t.ion(c, "pmos", L)["ion_per_w"]       # VDDP = 0: full VDS
        s.row("stage 1 inrush at %s (mA)" % c, "%.2f" % (i1 * 1e3), "", "<= 20",
              "Ion x %.0f um into %.0f pF" % (W1, C_VDDP * 1e12), i1 <= I_INRUSH_MAX)
        v_e1, _ = ramp(s, c, v, W1, 0.0, T_CYCLE)
        v_e2, i2 = ramp(s, c, v, W1 + W2, v_e1, T_CYCLE)
        s.row("  VDDP at E1 / stage 2 peak at %s" % c, "%.2f V" % v_e1, "%.1f mA" % (i2 * 1e3),
              "<= 20", "stage 2 on at E1 (one cycle)", i2 <= I_INRUSH_MAX)
        _, i2r = ramp(s, c, v, W1 + w_need, v_e1, T_CYCLE)
        s.row("  stage 2 peak, rule's W, at %s" % c, "", "%.0f mA" % (i2r * 1e3), "reported",
              "W2 = %.0f um on at E1" % w_need)
        s.row("  VDDP at E2 at %s (%% VDD)" % c, "%.1f" % (100 * v_e2 / v), "", ">= 95", "",
              v_e2 >= VDDP_E2 * v)
    s.note("droop is DC (R_lin at VDS = 50 mV times the peak current); the VDDP decap "
           "carries part of a short peak, which this leaves out. The wake ramp loads VDDP "
           "with its capacitance only (no periphery current).")
    return s.finish()


main(run)
