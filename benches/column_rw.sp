sevnblram column slice: write 0 and 1, read both back on rows 0 and 15
* ----------------------------------------------------------------------
*  column_rw.sp    Column slice write and read, driven as in macro
* ----------------------------------------------------------------------
* The column is instantiated by name, so signoff supplies the extracted netlist, or the
* schematic under --schematic. Row decoder, timers, header and output latch are the
* macro's own schematic blocks. The control registers are kit flops clocked by CLKG.
* benches/column_rw_post.py prints the figures. t_read_ns runs from CLKG crossing VDD/2
* to the first of SO and SO_N crossing VDD/2. The macro's t_access_ns adds the clock
* gate ahead of CLKG and the qlatch after SO.
.include cells/column.sp
.include cells/bitcell.sp
.include cells/precharge.sp
.include cells/wdrv.sp
.include cells/senseamp.sp
.include cells/rowdec.sp
.include cells/nbl_timer.sp
.include cells/sae_timer.sp
.include cells/wctl.sp
.include cells/header.sp
.include cells/qlatch.sp

* ----------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Rvdd  vsup vddm 1
Cvdd  vddm 0 100p
Vio   vio  0 {vdd}
XHDR  0 0 vddm vddp header
XCDP  vddp 0 cap_cmim w=30u l=30u

* ----------------------------------------------------------------------
*  Pattern: 10 ns cycles, rising edges at 2 + 10 k ns
* ----------------------------------------------------------------------
* cycle  1 write row 0 D=0    cycle 5 write row 0 D=1
* cycle  2 write row 15 D=1   cycle 6 write row 15 D=0
* cycle  3 read row 0         cycle 7 read row 0
* cycle  4 read row 15        cycle 8 read row 15
Vclk  clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
Vrst  rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ven   en_src  0 pwl(0 0 7n 0 7.1n {vdd} 87n {vdd} 87.1n 0)
Vwe   we_src  0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd} 67n {vdd} 67.1n 0)
Va    a_src   0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0
+                   57n 0 57.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd})
Vd    d_src   0 pwl(0 0 17n 0 17.1n {vdd} 57n {vdd} 57.1n 0)

* ----------------------------------------------------------------------
*  Inputs through kit buffers, registers on CLKG
* ----------------------------------------------------------------------
Xbclk clk   clk_src vio 0 sg13g2_buf_2
Xbrst rst_n rst_src vio 0 sg13g2_buf_2
Xben  en    en_src  vio 0 sg13g2_buf_2
Xbwe  we    we_src  vio 0 sg13g2_buf_2
Xba0  a0    a_src   vio 0 sg13g2_buf_2
Xba1  a1    a_src   vio 0 sg13g2_buf_2
Xba2  a2    a_src   vio 0 sg13g2_buf_2
Xba3  a3    a_src   vio 0 sg13g2_buf_2
Xbd   d     d_src   vio 0 sg13g2_buf_2

* clock buffer: the macro buffers CLKG after its clock gate to an edge under 0.15 ns
Xclkg clkg clk vddm 0 sg13g2_buf_8

Xrwr  rwi   en we    vddm 0 sg13g2_and2_1
Xwe_n wen   we       vddm 0 sg13g2_inv_1
Xrrd  rri   en wen   vddm 0 sg13g2_and2_1
Xfrd  rd    clkg rri rst_n vddm 0 sg13g2_dfrbpq_1
Xfwr  wr    clkg rwi rst_n vddm 0 sg13g2_dfrbpq_1
Xfacc acc   clkg en  rst_n vddm 0 sg13g2_dfrbpq_1
Xfa0  aq0   clkg a0  rst_n vddm 0 sg13g2_dfrbpq_1
Xfa1  aq1   clkg a1  rst_n vddm 0 sg13g2_dfrbpq_1
Xfa2  aq2   clkg a2  rst_n vddm 0 sg13g2_dfrbpq_1
Xfa3  aq3   clkg a3  rst_n vddm 0 sg13g2_dfrbpq_1
Xfd   din   clkg d   rst_n vddm 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------
*  Row decoder, timers, column and output latch
* ----------------------------------------------------------------------
XRD   aq3 aq2 aq1 aq0 clkg acc 0 0 sae
+     wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+     wlen wlreq wloff pch_n vddp vddm 0 rowdec
XNT   wwlen wr kick vddp 0 nbl_timer
XST   wlreq rd sae vddp 0 sae_timer
XWC   wlen wloff wr wwlen wwloff vddp 0 wctl

XCOL  wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+     pch_n din wwlen wwloff wr kick sae so so_n vddp vddm 0 column

XQ    so so_n 0 q vddm 0 qlatch
Xlq   nq 0 q vio vio 0 sg13g2_dfrbpq_1
Cq    q 0 10f

* ----------------------------------------------------------------------
*  The other 15 columns of the macro
* ----------------------------------------------------------------------
* Their gate loads are lumped, one device per polarity and line, with the summed width of
* the inputs that each column hangs on the line. Their wires are the extracted slice's
* (scripts/net_caps.py) times 15, plus the 1.5 fF run from the timers to column 0.
* word lines 0 and 15: 30 pass gates of 0.20/0.16
XLW0   0 wl0  0 0 sg13_lv_nmos w=6.0u l=0.16u ng=30
XLW15  0 wl15 0 0 sg13_lv_nmos w=6.0u l=0.16u ng=30
CWL0   wl0  0 31.1f
CWL15  wl15 0 31.1f
* PCH_N: two pull-ups of 1.0 and an equalizer of 0.5 a column
XLPC   vddp pch_n vddp vddp sg13_lv_pmos w=37.5u l=0.13u ng=15
* WWLEN: wdrv's inv_1
XLENN  0    wwlen 0    0    sg13_lv_nmos w=11.1u l=0.13u ng=15
XLENP  vddp wwlen vddp vddp sg13_lv_pmos w=16.8u l=0.13u ng=15
* WWLOFF: wdrv's nand2_1 and inv_1
XLOFN  0    wwloff 0    0    sg13_lv_nmos w=22.2u l=0.13u ng=30
XLOFP  vddp wwloff vddp vddp sg13_lv_pmos w=33.6u l=0.13u ng=30
* WR: two and3_2 inputs
XLWRN  0    wr 0    0    sg13_lv_nmos w=19.2u l=0.13u ng=30
XLWRP  vddp wr vddp vddp sg13_lv_pmos w=25.2u l=0.13u ng=30
* KICK: wdrv's inv_1
XLKN   0    kick 0    0    sg13_lv_nmos w=11.1u l=0.13u ng=15
XLKP   vddp kick vddp vddp sg13_lv_pmos w=16.8u l=0.13u ng=15
* SAE: tail 2.0, two isolation PMOS 1.0, two nand2_1 inputs
XLSN   0    sae 0    0    sg13_lv_nmos w=52.2u l=0.13u ng=60
XLSP   vddp sae vddp vddp sg13_lv_pmos w=63.6u l=0.13u ng=60
* SAE also supplies the detector pull-ups: in each column the losing side charges its SX
* (5.9 fF extracted) from SAE. The 15 are lumped as one pull-up with its gate held low
* and an NMOS that empties SXL while SAE is low, so the charge is drawn from SAE's edge,
* earlier than in the macro.
XLXP   sxl  0    sae  vddp sg13_lv_pmos w=4.5u l=0.13u ng=15
XLXN   sxl  saen 0    0    sg13_lv_nmos w=12u l=0.13u ng=15
XLXI   saen sae  vddp 0    sg13g2_inv_1
CLX    sxl  0    89f
CWPCH  pch_n 0 16.4f
CWWLE  wwlen  0 23.3f
CWWLO  wwloff 0 27.3f
CWWR   wr    0 54.9f
CWK    kick  0 24.0f
CWSAE  sae   0 134.0f

* ----------------------------------------------------------------------
*  Initial state
* ----------------------------------------------------------------------
* A checkerboard down the column, with row 0 at 1 and row 15 at 0, so the first writes flip
* both cells. The output latch holds 1, so the first read must change it.
* The replica cells of nbl_timer are set too. Left to the operating point, identical cells
* sit at their metastable point and resolve together about 0.3 ns after the reset, and
* that stopped runs with "timestep too small" at the VDD pin (fast schematic, fs extracted).
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0
.ic v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd}
.ic v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0
.ic v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd}
.ic v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0
.ic v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd}
.ic v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0
.ic v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd}
.ic v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0
.ic v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd}
.ic v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0
.ic v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd}
.ic v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0
.ic v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd}
.ic v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0
.ic v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.ic v(xnt.xc0.q)={vdd} v(xnt.xc0.qb)=0
.ic v(xnt.xc1.q)={vdd} v(xnt.xc1.qb)=0
.ic v(xnt.xc2.q)={vdd} v(xnt.xc2.qb)=0
.ic v(xnt.xc3.q)={vdd} v(xnt.xc3.qb)=0
.ic v(xnt.xc4.q)={vdd} v(xnt.xc4.qb)=0
.ic v(xnt.xc5.q)={vdd} v(xnt.xc5.qb)=0
.ic v(xnt.xc6.q)={vdd} v(xnt.xc6.qb)=0
.ic v(xnt.xc7.q)={vdd} v(xnt.xc7.qb)=0
.ic v(xnt.xc8.q)={vdd} v(xnt.xc8.qb)=0
.ic v(xnt.xc9.q)={vdd} v(xnt.xc9.qb)=0
.ic v(xnt.xc10.q)={vdd} v(xnt.xc10.qb)=0
.ic v(xnt.xc11.q)={vdd} v(xnt.xc11.qb)=0
.ic v(xnt.xc12.q)={vdd} v(xnt.xc12.qb)=0
.ic v(xnt.xc13.q)={vdd} v(xnt.xc13.qb)=0
.ic v(xnt.xc14.q)={vdd} v(xnt.xc14.qb)=0
.ic v(xq.qi)={vdd} v(xq.qib)=0

.save v(vio) v(clkg) v(wl0) v(wl15) v(wlen) v(wloff) v(pch_n) v(sae) v(kick) v(wlreq) v(wwlen)
.save v(so) v(so_n) v(q) v(vddp)
.save v(xcol.bl) v(xcol.blb) v(xcol.xwd.nbl)
.save v(xcol.xsa.s) v(xcol.xsa.sb) v(xcol.xsa.sx) v(xcol.xsa.sxb)

.option klu itl4=100 reltol=1e-4

.control
set num_threads=1
tran 10p 92n 0 0.5n
rusage totaltime

* waves for benches/column_rw_post.py, which prints the figures
set wr_vecnames
set wr_singlescale
wrdata column_rw_waves.txt v(vio) v(clkg) v(sae) v(so) v(so_n) v(q) v(xcol.bl) v(xcol.blb) v(wl0) v(wl15) v(wlen) v(wloff) v(pch_n) v(kick) v(xcol.xwd.nbl) v(vddp) v(wlreq) v(wwlen)
+ v(xcol.xsa.s) v(xcol.xsa.sb) v(xcol.xsa.sx) v(xcol.xsa.sxb)
.endc
.end
