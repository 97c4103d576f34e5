#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_senseamp.pySense amplifier offset and tail
# ----------------------------------------------------------------------
"""senseamp: input-pair offset against the bit-line split budget; tail current."""
import math

from sizelib import Sizing, main

PAIR_W, PAIR_L = 1.0, 0.2     # um, input pair NMOS
TAIL_W, TAIL_L = 2.0, 0.13    # um, tail NMOS
# Pelgrom coefficient: the kit's matching figure for sg13_lv, 3.9 mV um, as quoted in
# the design review of the plan (checked findings); typed in, not simulated here.
A_VT_MV_UM = 3.9
K_SIGMA = 6.0
SPLIT_MV = 120.0              # bit-line split at SAE (architecture, read access budget)


def run():
    s = Sizing("senseamp", "offset sigma = A_VT / sqrt(W L); 6 sigma under the 120 mV split")
    sigma = A_VT_MV_UM / math.sqrt(PAIR_W * PAIR_L)
    wl_min = (K_SIGMA * A_VT_MV_UM / SPLIT_MV) ** 2
    s.row("offset 6 sigma (mV)", "%.1f" % (K_SIGMA * sigma), "", "<= %.0f" % SPLIT_MV,
          "sigma %.2f mV, A_VT %.1f mV um" % (sigma, A_VT_MV_UM), K_SIGMA * sigma <= SPLIT_MV)
    s.row("pair W*L (um^2)", "%.3f" % (PAIR_W * PAIR_L), "%.4f" % wl_min, "",
          "W >= %.3f um at L = %.2f" % (wl_min / PAIR_L, PAIR_L), PAIR_W * PAIR_L >= wl_min)
    for c in s.corners:
        i = s.t.ion(c, "nmos", TAIL_L)["ion_per_w"] * TAIL_W
        s.row("tail current at %s (uA)" % c, "%.0f" % (i * 1e6), "", "reported",
              "Ion/W %.0f uA/um x %.1f um" % (i / TAIL_W * 1e6, TAIL_W))
    s.note("tail current at VGS = VDS = VDD (saturation, W = 1 um density): an upper figure "
           "for the latch's first phase")
    return s.finish()


main(run)
