* sevnblram bitcell: butterfly read and hold static noise margin, one mismatch sample a run
*
* One instance X1 of the real bitcell subcircuit. The cross-coupled loop is broken
* from outside, without editing the cell: a top-level resistor reaches the internal
* storage node of the instance as x1.q or x1.qb. One of the two forcing resistors is
* 1 mOhm (the node follows its swept source; about 0.1 uV drop at 100 uA), the other
* is 1 TOhm (open: at most 1.3 pA into the node). `alter` swaps them between the DC
* sweeps; a run is one mismatch sample, drawn when the netlist is read, so all four
* sweeps see the same devices.
*
*   left  curve: QB forced, Q read  -> left inverter (PDL, PUL) with PGL to BL
*   right curve: Q forced,  QB read -> right inverter (PDR, PUR) with PGR to BLB
*
* Read condition: WL = BL = BLB = VDD (bit-lines precharged, pass gates on).
* Hold condition: WL = 0, BL = BLB = VDD.
* The curves go to snm_read_left.dat, snm_read_right.dat, snm_hold_left.dat and
* snm_hold_right.dat in the run folder (two columns: forced node, read node).
* benches/snm_post.py reads them and prints read_snm_mv and hold_snm_mv: the deck
* prints no figure itself.
*
* Models, corner, temperature, seed, .param vdd and the cell come from signoff
* (signoff sim signoff/sevnblram.toml snm --corner fast --samples 50).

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
