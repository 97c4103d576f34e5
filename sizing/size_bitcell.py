#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  size_bitcell.py Bitcell ratios against read and write targets
# ----------------------------------------------------------------------
"""bitcell: cell ratio at fast and typ (read stability), pull-up ratio at slow (write)."""
from sizelib import Sizing, main

# first cut (cells/bitcell.sp): um
PD_W, PD_L = 0.50, 0.13
PG_W, PG_L = 0.26, 0.15
PU_W, PU_L = 0.15, 0.13
CR_MIN = 1.8


def run():
    s = Sizing("bitcell", "cell ratio = (Ion/W PD * W_PD) / (Ion/W PG * W_PG), ion.csv")
    for c in ("fast", "typ"):
        pd = s.t.ion(c, "nmos", PD_L)["ion_per_w"]
        pg = s.t.ion(c, "nmos", PG_L)["ion_per_w"]
        cr = pd * PD_W / (pg * PG_W)
        w_pd = CR_MIN * pg * PG_W / pd          # smallest PD width for the target
        s.row("cell ratio at %s" % c, "%.2f" % cr, "", ">= %.1f" % CR_MIN,
              "Ion PD %.0f, PG %.0f uA/um" % (pd * 1e6, pg * 1e6), cr >= CR_MIN)
        s.row("  W_PD for CR = %.1f at %s (um)" % (CR_MIN, c), "%.2f" % PD_W, "%.3f" % w_pd,
              "", "", PD_W >= w_pd)
    for c in ("slow", "sf"):
        pu = s.t.ion(c, "pmos", PU_L)["ion_per_w"]
        pg = s.t.ion(c, "nmos", PG_L)["ion_per_w"]
        pr = pu * PU_W / (pg * PG_W)
        s.row("pull-up ratio PU/PG at %s" % c, "%.2f" % pr, "", "reported",
              "Ion PU %.0f, PG %.0f uA/um" % (pu * 1e6, pg * 1e6))
    s.note("Ion at VGS = VDS = VDD on W = 1 um devices; narrow-width effects at 0.15-0.5 um "
           "are not in the table. The write relies on the NBL assist, so PU/PG is not a target here.")
    return s.finish()


main(run)
