sevnblram bitcell write trip point and write margin, one mismatch sample a run
* ----------------------------------------------------------------------
*  write_margin.sp Write trip point and assisted write margin
* ----------------------------------------------------------------------
* Part 1, write trip point (WTP; P. Royer, "SRAM design beyond 22 nm under
* variability, low power and radiation", doctoral thesis, Madrid 2015, section 2.2.1):
* one instance X1 of the real bitcell, storing Q = 1 (BL side high, set by .ic on the
* instance's internal nodes), WL and BLB high, and BL ramped from VDD down to -0.4 V at
* 10 mV/ns, slow against the cell's own time constants (a few ps), so the ramp traces
* the static flip: WTP is the BL voltage where V(Q) - V(QB) crosses zero. (A DC sweep
* was the first choice; with the whole column on the bit-lines its operating point fell
* onto the cell's metastable point whatever the .nodeset, so the ramp replaced it.)
* WTP > 0: the cell flips with BL still above ground; WTP < 0: it needs a negative
* bit-line. The word line is at its driven level: a kit buffer on VDDP behind the
* header, as the row driver is (design review R7).
* The run fails (ngspice exits 1, no figure printed) if the cell does not start at
* Q = 1 or does not flip within the sweep. Prints wtp_mv.
*
* Models, corner, temperature, seed, .param vdd and the cell come from signoff
* (signoff sim signoff/sevnblram.toml write_margin --corner slow --samples 50).

* VDD through 1 ohm, as in every bench (with an ideal source at the header and its MIM
* decap, one sample in 50 stopped with "timestep too small" at node vddp)
VDD   vsup 0 {vdd}
RVDD  vsup vdd 1
* the VDD rail's own capacitance (the array grid and its decap, far above 10 pF on a chip)
CVDD  vdd 0 10p
Vio   vio 0 {vdd}
* periphery rail behind the header, both stages on
XHD 0 0 vdd vddp header
* the periphery rail's decap, as in the top (cells/sevnblram.sp)
XCDP vddp 0 cap_cmim w=30u l=30u

* Part 1 forces the bit-lines through 100 ohm (the WTP is read at the bit-line node itself,
* so the drop does not matter; 1 mohm made the node so stiff that the ramp's start stopped
* some samples with "timestep too small"); part 2 opens these to 1 Tohm (alter)
VBLB  blbf 0 {vdd}
VBL   blf  0 dc {vdd} pwl(0 {vdd} 2n {vdd} 150n -0.4)
RBL   blf  bl  100
RBLB  blbf blb 100

* the cell under test, row 0 of a column; rows 1..15 load the bit-lines as in the array
X1 bl blb wl vdd 0 bitcell
XB1  bl blb 0 vdd 0 bitcell
XB2  bl blb 0 vdd 0 bitcell
XB3  bl blb 0 vdd 0 bitcell
XB4  bl blb 0 vdd 0 bitcell
XB5  bl blb 0 vdd 0 bitcell
XB6  bl blb 0 vdd 0 bitcell
XB7  bl blb 0 vdd 0 bitcell
XB8  bl blb 0 vdd 0 bitcell
XB9  bl blb 0 vdd 0 bitcell
XB10 bl blb 0 vdd 0 bitcell
XB11 bl blb 0 vdd 0 bitcell
XB12 bl blb 0 vdd 0 bitcell
XB13 bl blb 0 vdd 0 bitcell
XB14 bl blb 0 vdd 0 bitcell
XB15 bl blb 0 vdd 0 bitcell
* bit-line wire of the drawn column, as extracted (scripts/net_caps.py)
CWBL  bl  0 8.7f
CWBLB blb 0 8.5f
XPC bl blb pch_n vddp precharge
XWD bl blb din wlen wloff wr kick vddp 0 wdrv
XSA bl blb 0 so so_n vddp 0 senseamp
XNT wlen wr kick vddp 0 nbl_timer
* KICK, WLEN and WLOFF drive 16 write drivers in the macro: 15 kit inverter inputs
* stand in for the other columns' first gates
XK1  k1  kick vddp 0 sg13g2_inv_1
XK2  k2  kick vddp 0 sg13g2_inv_1
XK3  k3  kick vddp 0 sg13g2_inv_1
XK4  k4  kick vddp 0 sg13g2_inv_1
XK5  k5  kick vddp 0 sg13g2_inv_1
XK6  k6  kick vddp 0 sg13g2_inv_1
XK7  k7  kick vddp 0 sg13g2_inv_1
XK8  k8  kick vddp 0 sg13g2_inv_1
XK9  k9  kick vddp 0 sg13g2_inv_1
XK10 k10 kick vddp 0 sg13g2_inv_1
XK11 k11 kick vddp 0 sg13g2_inv_1
XK12 k12 kick vddp 0 sg13g2_inv_1
XK13 k13 kick vddp 0 sg13g2_inv_1
XK14 k14 kick vddp 0 sg13g2_inv_1
XK15 k15 kick vddp 0 sg13g2_inv_1
CWK  kick 0 12f

* timing inputs through kit buffers on VDDP (real edges). Part 1: word line up at its
* driven level, precharge off, no write. Part 2 (set by alter): precharge off at 1.0 ns,
* WLEN and the word line up at 1.2 ns, WLOFF down once the word line is up, all released
* from 5.0 ns in the order of the row decoder. A source's DC value is what a transient's
* operating point uses, so both are set for each part.
VWLI  wli   0 dc {vdd} pwl(0 {vdd} 1n {vdd})
VWEI  wlei  0 dc 0     pwl(0 0 1n 0)
VWOI  wloi  0 dc {vdd} pwl(0 {vdd} 1n {vdd})
VPCI  pchi  0 dc {vdd} pwl(0 {vdd} 1n {vdd})
VWRI  wri   0 dc 0     pwl(0 0 1n 0)
VDNI  dini  0 0
XBWL wl    wli  vddp 0 sg13g2_buf_8
XBWE wlen  wlei vddp 0 sg13g2_buf_4
XBWO wloff wloi vddp 0 sg13g2_buf_4
XBPC pch_n pchi vddp 0 sg13g2_buf_8
XBWR wr    wri  vddp 0 sg13g2_buf_2
XBDN din   dini vio  0 sg13g2_buf_2
* word line: 15 more pass-gate loads and the wire of a real word line
CWWL wl 0 6f

.ic v(x1.q)={vdd} v(x1.qb)=0
* integration: the default trapezoidal rule

.control
set num_threads=1

let vmax = @VDD[dc]
let vh = vmax / 2
tran 0.2n 152n 0 0.05n
let d = v(x1.q) - v(x1.qb)
let d0 = d[0]
if d0 < vh
  echo "write_margin: the cell does not start storing Q = 1 (Q - QB = $&d0 V)"
  quit 1
end
let tf = -1
meas tran tf when d=0 fall=1
if tf < 0
  echo "write_margin: the cell did not flip down to BL = -0.4 V"
  quit 1
end
let wtp = 10
meas tran wtp find v(bl) at=$&tf
if wtp > 5
  echo "write_margin: bit-line voltage at the flip not found"
  quit 1
end
let wtp_mv = 1000 * wtp
echo "wtp_mv = $&wtp_mv"
* kept as a string: the next transient makes a new plot without these vectors
set wtp_str = "$&wtp_mv"

* ---- assisted write of the same sample ----
* The cell starts at Q = 1 again and fights the column's write driver; KICK from the
* nbl_timer opens the footer and drops the plate. depth_mv is the selected bit-line
* 0.3 ns after its lowest point, the depth still held while the line refills, and only
* a depth below 0 V adds to the margin.
alter rbl resistance = 1e12
alter rblb resistance = 1e12
* the transient's operating point takes each source's DC value: set them to the
* waveforms' values at t = 0 (word line and WLEN low, precharge on, WR high)
alter @vwli[pwl] = [ 0 0 1.2n 0 1.25n $&vmax 5.0n $&vmax 5.05n 0 ]
alter @vwei[pwl] = [ 0 0 1.2n 0 1.25n $&vmax 5.0n $&vmax 5.05n 0 ]
alter @vwoi[pwl] = [ 0 $&vmax 1.3n $&vmax 1.35n 0 5.15n 0 5.2n $&vmax ]
alter @vpci[pwl] = [ 0 0 1.0n 0 1.05n $&vmax 5.35n $&vmax 5.4n 0 ]
alter @vwri[pwl] = [ 0 $&vmax 1n $&vmax ]
alter vwli dc = 0
alter vpci dc = 0
alter vwri dc = $&vmax
tran 5p 6.5n
let tk = -1
meas tran tk when v(kick)=$&vh rise=1
if tk < 0
  echo "write_margin: KICK never fired"
  quit 1
end
let tke = tk + 1.5e-9
let tpk = -1
meas tran tpk min_at v(bl) from=$&tk to=$&tke
if tpk < 0
  echo "write_margin: no bit-line minimum after KICK"
  quit 1
end
let th = tpk + 0.3e-9
let dep = 10
meas tran dep find v(bl) at=$&th
if dep > 5
  echo "write_margin: depth not measured"
  quit 1
end
* the cell must have flipped while its word line is still up (4.9 ns)
let fin = 10
meas tran fin find v(x1.q) at=4.9n
if fin > vh
  echo "write_margin: the assisted write did not flip the cell"
  quit 1
end
let depth_mv = 1000 * dep
let assist_mv = 0
if depth_mv < 0
  let assist_mv = -depth_mv
end
let margin_mv = $wtp_str + assist_mv
echo "depth_mv = $&depth_mv"
echo "margin_mv = $&margin_mv"
quit
.endc
.end
