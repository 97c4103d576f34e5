sevnblram bitcell butterfly static noise margin, one mismatch sample a run
* ----------------------------------------------------------------------
*  snm.sp        Butterfly read and hold SNM of the bitcell
* ----------------------------------------------------------------------
* The loop is broken from outside the cell: top-level resistors reach the instance's
* storage nodes x1.q and x1.qb, one at 1 mohm (forced) and the other at 1 Tohm (open),
* and alter swaps them between the DC sweeps. benches/snm_post.py reads the four
* curves and prints the figures.

VDD   vdd 0 {vdd}
VWL   wl  0 {vdd}
VBL   bl  0 {vdd}
VBLB  blb 0 {vdd}

X1 bl blb wl vdd 0 bitcell

* loop-breaking forces on the instance's storage nodes
VFQ   fq  0 0
RFQ   fq  x1.q  1e12
VFQB  fqb 0 0
RFQB  fqb x1.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
option gmin=1e-15

let vmax = @VDD[dc]
let vstep = vmax/600

* ---- read: WL at VDD ----
alter VWL dc = $&vmax
alter RFQ resistance = 1e12
alter RFQB resistance = 1e-3
dc VFQB 0 $&vmax $&vstep
wrdata snm_read_left.dat v(x1.q)
alter RFQB resistance = 1e12
alter RFQ resistance = 1e-3
dc VFQ 0 $&vmax $&vstep
wrdata snm_read_right.dat v(x1.qb)

* ---- hold: WL at 0 ----
alter VWL dc = 0
alter RFQ resistance = 1e12
alter RFQB resistance = 1e-3
dc VFQB 0 $&vmax $&vstep
wrdata snm_hold_left.dat v(x1.q)
alter RFQB resistance = 1e12
alter RFQ resistance = 1e-3
dc VFQ 0 $&vmax $&vstep
wrdata snm_hold_right.dat v(x1.qb)
quit
.endc
.end
