sevnblram sense margin: bit-line split at SAE against the sense amplifier offset, one sample
* ----------------------------------------------------------------------
*  sense_margin.sp    far-row read split and SA offset, same sample
* ----------------------------------------------------------------------

* ---- supplies ----
Vsup  vsup 0 {vdd}
Rvdd  vsup vdd 1
* The pin's decoupling has a series resistance, as a real one does. With an ideal
* capacitor here ngspice stopped on "timestep too small" at this node (sf, sample 27)
* as SAE rose; 0.1 ohm leaves every printed figure unchanged.
Cvdd  vdd vddc 100p
Resr  vddc 0 0.1
Vio   vio 0 {vdd}
XHDR  0 0 vdd vddp header
XCDP  vddp 0 cap_cmim w=30u l=30u

* ---- control inputs through kit buffers ----
* CLKG rises at 0.5 ns; row 15 is addressed and RD (also the decoder's ACC) is set from
* the start, because the word line and SAE both wait for WLEN, whose delay covers the
* registers
Vclk  clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vrd   rd_src  0 {vdd}
Vadr  a_src   0 {vdd}
Xbclk clkg  clk_src vio 0 sg13g2_buf_8
Xbrd  rd    rd_src  vio 0 sg13g2_buf_2
Xba   aq    a_src   vio 0 sg13g2_buf_2
Xbwr  wr    0       vio 0 sg13g2_buf_2
Xbk   kick  0       vio 0 sg13g2_buf_2
Xbdn  din   0       vio 0 sg13g2_buf_2
Xbcl  clamp 0       vio 0 sg13g2_buf_2
Xbpf  pchf  0       vio 0 sg13g2_buf_2

* ---- row decoder, timer and the column under test ----
XRD aq aq aq aq clkg rd clamp pchf sae
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ wlen wlreq wloff pch_n vddp vdd 0 rowdec
XST wlreq rd sae vddp 0 sae_timer
XWC wlen wloff wr wwlen wwloff vddp 0 wctl
XCOL wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ pch_n din wwlen wwloff wr kick sae so so_n vddp vdd 0 column

* ---- the other 15 columns' loads on the shared lines, lumped ----
* Gate areas of 15 columns in one device each (kit gate inputs as an inverter's pair):
* word line 30 pass gates; SAE 30 isolation PMOS, 15 tails and 30 NAND inputs; PCH_N 15
* precharges; WWLEN 15 inverter inputs; WWLOFF 30 gate inputs.
XLWL  0    wl15  0    0    sg13_lv_nmos w=6.0u  l=0.16u ng=1 ad=1.8p  as=1.8p  pd=12.6u  ps=12.6u
XLSP  vddp sae   vddp vddp sg13_lv_pmos w=63.6u l=0.13u ng=1 ad=19.1p as=19.1p pd=127.8u ps=127.8u
XLSN  0    sae   0    0    sg13_lv_nmos w=52.2u l=0.13u ng=1 ad=15.7p as=15.7p pd=105.0u ps=105.0u
* SAE also supplies the detector pull-ups: each column's losing side charges its SX (5.9 fF
* extracted) from SAE, lumped as in the column_rw bench
XLXP  sxl  0    sae  vddp sg13_lv_pmos w=4.5u l=0.13u ng=15
XLXN  sxl  saen 0    0    sg13_lv_nmos w=12u l=0.13u ng=15
XLXI  saen sae  vddp 0    sg13g2_inv_1
CLX   sxl  0    89f
XLPC  vddp pch_n vddp vddp sg13_lv_pmos w=37.5u l=0.13u ng=1 ad=11.3p as=11.3p pd=75.6u  ps=75.6u
XLEP  vddp wwlen vddp vddp sg13_lv_pmos w=16.8u l=0.13u ng=1 ad=5.0p  as=5.0p  pd=34.2u  ps=34.2u
XLEN  0    wwlen 0    0    sg13_lv_nmos w=11.1u l=0.13u ng=1 ad=3.3p  as=3.3p  pd=22.8u  ps=22.8u
XLOP  vddp wwloff vddp vddp sg13_lv_pmos w=33.6u l=0.13u ng=1 ad=10.1p as=10.1p pd=67.8u  ps=67.8u
XLON  0    wwloff 0    0    sg13_lv_nmos w=22.2u l=0.13u ng=1 ad=6.7p  as=6.7p  pd=45.0u  ps=45.0u

* wires of the other 15 slices (extracted: WL15 2.07, PCH_N 0.99, WLEN 1.45, WLOFF 1.72,
* SAE 8.83 fF a slice), plus the top's 1.5 fF run from the timers to column 0
CWL15 wl15  0 31.1f
CWPCH pch_n 0 16.4f
CWWLE wwlen  0 23.3f
CWWLO wwloff 0 27.3f
CWSAE sae   0 134.0f

* ---- offset forcing: open (1 Tohm) during the real reads ----
VFBL  fbl  0 {vdd}
VFBLB fblb 0 {vdd}
RFBL  fbl  xcol.bl  1e12
RFBLB fblb xcol.blb 1e12

* row 15 stores 0 on its BL side, every other row the opposite, so their leakage
* pulls the reference line down and the split shrinks
.ic v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.ic v(xcol.xb0.q)={vdd}  v(xcol.xb0.qb)=0  v(xcol.xb1.q)={vdd}  v(xcol.xb1.qb)=0
.ic v(xcol.xb2.q)={vdd}  v(xcol.xb2.qb)=0  v(xcol.xb3.q)={vdd}  v(xcol.xb3.qb)=0
.ic v(xcol.xb4.q)={vdd}  v(xcol.xb4.qb)=0  v(xcol.xb5.q)={vdd}  v(xcol.xb5.qb)=0
.ic v(xcol.xb6.q)={vdd}  v(xcol.xb6.qb)=0  v(xcol.xb7.q)={vdd}  v(xcol.xb7.qb)=0
.ic v(xcol.xb8.q)={vdd}  v(xcol.xb8.qb)=0  v(xcol.xb9.q)={vdd}  v(xcol.xb9.qb)=0
.ic v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0 v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0
.ic v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0 v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0
.ic v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0

.save v(clkg) v(wl15) v(wlen) v(sae) v(so) v(so_n) v(vddp) v(xcol.bl) v(xcol.blb)
.save v(xcol.xsa.s) v(xcol.xsa.sb)
* reltol=1e-4: at the default the split came out 5 to 10 mV high, with SAE's crossing
* about 13 ps late at sf, and 1e-4 is within 1.4 mV of 2e-5. KLU is left out because
* with it the operating point of an offset-search run failed at this tolerance (slow,
* sample 13).
.option reltol=1e-4
* Every operating point starts with the supplies at VDD and goes straight to gmin
* stepping, with 1 pS from every node to ground as in the macro bench. The plain Newton
* start went to NaN at every node on some samples, after which gmin and source
* stepping failed too: slow sample 28 without the shunt, the typ test copy's second
* offset step without the node-set, 33 of 50 slow samples with the node-set alone, and
* slow samples 1 and 14 with both. Every operating point of this bench needed gmin
* stepping anyway.
.option rshunt=1e12 noopiter
.nodeset v(vdd)={vdd} v(vddp)={vdd}

.control
set num_threads=1
* A new transient makes a new plot without the earlier vectors, so whatever the search
* carries from one run to the next is kept in strings.

* ---- real read ----
tran 50p 5n
let vddp0 = v(vddp)[0]
let vh = vddp0 / 2
set vh_str = "$&vh"
set vddp_str = "$&vddp0"
let tsae = -1
meas tran tsae when v(sae)=$&vh rise=1
if tsae < 0
  echo "sense_margin: SAE never rose in the read"
  quit 1
end
let split = 1000 * (v(xcol.blb) - v(xcol.bl))
let split_mv = -1000
meas tran split_mv find split at=$&tsae
if split_mv = -1000
  echo "sense_margin: split not measured"
  quit 1
end
set split_str = "$&split_mv"
let tstop = tsae + 0.8n
set tstop_str = "$&tstop"
wrdata sense_margin_read.txt v(clkg) v(wl15) v(wlen) v(sae) v(xcol.bl) v(xcol.blb) v(so) v(so_n)

* ---- offset: the same sample, bit-lines forced, bisection on the input ----
* The higher line sits at the precharge level and the lower one below it, as in a read.
* The offset is the input (BLB above BL at the amplifier when SAE crosses half supply)
* at which the decision turns from data 1 to data 0. The decision is read from the latch
* nodes 0.7 ns after SAE, because near the threshold the detectors behind them take longer.
alter rfbl resistance = 100
alter rfblb resistance = 100
* The forced inputs are static, so the search runs at the default tolerance; both reads
* keep 1e-4.
option reltol=1e-3
set lo = -0.1
set hi = 0.1
* seven halvings of 200 mV leave the threshold within 1.6 mV
set dlo = 999999
set dhi = 999999
repeat 7
  let vin = ($lo + $hi) / 2
  let vbl = $vddp_str
  let vblb = $vddp_str
  if vin ge 0
    let vbl = $vddp_str - vin
  else
    let vblb = $vddp_str + vin
  end
  alter vfbl dc = $&vbl
  alter vfblb dc = $&vblb
  set vin_str = "$&vin"
  tran 50p $tstop_str
  let ts = -1
  meas tran ts when v(sae)=$vh_str rise=1
  if ts < 0
    echo "sense_margin: SAE never rose in the offset search"
    quit 1
  end
  let tr = ts + 0.7n
  let input = 1000 * (v(xcol.blb) - v(xcol.bl))
  let input_mv = -1000
  meas tran input_mv find input at=$&ts
  let latch = v(xcol.xsa.sb) - v(xcol.xsa.s)
  let latch_v = 1000
  meas tran latch_v find latch at=$&tr
  if input_mv = -1000 or latch_v = 1000
    echo "sense_margin: input or decision not measured in the offset search"
    quit 1
  end
  if latch_v > 0
    set hi = "$vin_str"
    set dhi = "$&input_mv"
  else
    set lo = "$vin_str"
    set dlo = "$&input_mv"
  end
end
if $dlo > 99999 or $dhi > 99999
  echo "sense_margin: the offset lies outside the +-100 mV search"
  quit 1
end
let offset_mv = ($dlo + $dhi) / 2
set offset_str = "$&offset_mv"

* ---- the same read again: the sample must not have been drawn again ----
alter rfbl resistance = 1e12
alter rfblb resistance = 1e12
alter vfbl dc = $vddp_str
alter vfblb dc = $vddp_str
option reltol=1e-4
tran 50p 5n
let tsae = -1
meas tran tsae when v(sae)=$vh_str rise=1
let split = 1000 * (v(xcol.blb) - v(xcol.bl))
let split_mv = -1000
meas tran split_mv find split at=$&tsae
let drift_mv = abs(split_mv - $split_str)
echo "sense_margin: split $split_str mV before the offset search, $&split_mv mV after it"
if tsae < 0 or drift_mv > 0.05
  echo "sense_margin: the split moved across the offset search: the mismatch was drawn again"
  quit 1
end

* ---- figures ----
let margin_mv = $split_str - $offset_str
echo "split_mv = $split_str"
echo "offset_mv = $offset_str"
echo "margin_mv = $&margin_mv"
quit
.endc
.end
