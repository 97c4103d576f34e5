sevnblram reset during an access: no second word line, address cleared after the word line is down
* ----------------------------------------------------------------------
*  reset_access.sp Reset during an access, row and address order
* ----------------------------------------------------------------------
* Second review of the plan, case 2. The control logic and the row decoder (with the
* header, on VDDP) are simulated; every word line carries the pass-gate gates of its
* 16 columns and the estimated wire, as in the macro. Inputs come through kit buffers.
* The macro is woken, reads word 5, and RST_N falls 4 ns into that read's high phase;
* it is woken again, writes word 6, and RST_N falls 4 ns into the write's high phase.
* Prints, for the read and the write:
*   wl_other_mv  the highest voltage of any other word line from the access's edge to
*                8 ns after it (a second row opened onto the bit-lines would write it)
*   order_ns     the selected word line below 10 % of VDD, to the first address bit
*                that the reset clears (A_q) crossing half VDD: positive = the address
*                changes only once the word line is down
.include build/ctrl/sevnblram_ctrl.sp

Vsup vsup 0 {vdd}
Rvdd vsup vddm 1
Vio vio 0 {vdd}

* clock: rising edges at 2 + 10 k ns; inputs change at falling edges
Vclk clk_src 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
* RST_N: low at start, released at 7 ns; falls 4 ns into the read (cycle 6, edge 62 ns),
* released at 77 ns; falls 4 ns into the write (cycle 13, edge 132 ns)
Vrst rst_src 0 pwl(0 0 7n 0 7.1n {vdd} 66n {vdd} 66.1n 0 77n 0 77.1n {vdd} 136n {vdd} 136.1n 0)
* PD: 1 until the falling edge before E0 (cycle 3 and cycle 10)
Vpd pd_src 0 pwl(0 {vdd} 27n {vdd} 27.1n 0 77n 0 77.1n {vdd} 97n {vdd} 97.1n 0)
* EN in cycles 6 and 13, WE in cycle 13; address 5 (0101) for the read, 6 (0110) for the write
Ven en_src 0 pwl(0 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0 127n 0 127.1n {vdd} 137n {vdd} 137.1n 0)
Vwe we_src 0 pwl(0 0 127n 0 127.1n {vdd} 137n {vdd} 137.1n 0)
Va0 a0_src 0 pwl(0 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0)
Va1 a1_src 0 pwl(0 0 127n 0 127.1n {vdd} 137n {vdd} 137.1n 0)
Va2 a2_src 0 pwl(0 0 57n 0 57.1n {vdd} 137n {vdd} 137.1n 0)
Va3 a3_src 0 0
Vd  d_src  0 pwl(0 0 127n 0 127.1n {vdd} 137n {vdd} 137.1n 0)
Xb1 clk   clk_src vio 0 sg13g2_buf_2
Xb2 rst_n rst_src vio 0 sg13g2_buf_2
Xb3 pd    pd_src  vio 0 sg13g2_buf_2
Xb4 en    en_src  vio 0 sg13g2_buf_2
Xb5 we    we_src  vio 0 sg13g2_buf_2
Xb6 a0    a0_src  vio 0 sg13g2_buf_2
Xb7 a1    a1_src  vio 0 sg13g2_buf_2
Xb8 a2    a2_src  vio 0 sg13g2_buf_2
Xb9 a3    a3_src  vio 0 sg13g2_buf_2
Xb10 d    d_src   vio 0 sg13g2_buf_2

XCTL clk rst_n pd en we a0 a1 a2 a3
+ d d d d d d d d d d d d d d d d
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rd wr acc clkg hdr1_n hdr2_n clamp pch_force iso ready vddm 0 sevnblram_ctrl
XHDR hdr1_n hdr2_n vddm vddp header
* the periphery rail's decap, as in the top (cells/sevnblram.sp)
XCDP vddp 0 cap_cmim w=30u l=30u
XRD aq3 aq2 aq1 aq0 clkg acc clamp pch_force sae
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ wlen wlreq wloff pch_n vddp vddm 0 rowdec
XST wlreq rd sae vddp 0 sae_timer
* the control outputs' other loads in the macro: each D_q bit drives one write driver
* (two gate inputs), RD/WR the timers; estimated as wire plus gate capacitance
Cdq0 dq0 0 5f
Crd rd 0 10f
Cwr wr 0 10f
Cwlen wlen 0 10f
Cwloff wloff 0 10f
Csae sae 0 350f
Cpch pch_n 0 80f
Cq ready 0 10f
* word-line loads: the 32 pass gates of a row (0.20/0.16, as in cells/bitcell.sp) and
* 5 fF of wire, typed out by benches/reset_access_loads.py
.include benches/reset_access_loads.inc

.save v(vsup) v(clk) v(rst_n) v(aq0) v(aq1) v(aq2) v(aq3) v(wlen)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* VDDP starts collapsed, as in the macro bench: with the header off and nothing setting it,
* the slow corner's operating point did not converge
.ic v(vddp)=0
.option klu itl4=100

* Step limit 0.1 ns: the print step alone had bounded the step at 10 ps, 15000 points.
* Against that run every corner gave wl_other_mv within 0.7 mV (lower) and order_ns
* within 32 ps (longer); at 0.5 ns fs stopped with "timestep too small" in the write.
.control
set num_threads=1
tran 10p 150n 0 0.1n
let vh = v(vsup)[0] / 2
let lowlvl = v(vsup)[0] / 10
let nmiss = 0

* ---- read of word 5, reset at 66 ns; then write of word 6, reset at 136 ns ----
let worst_other = -10
let worst_order = 100
let k = 0
while k < 2
  if k = 0
    let te = 62e-9
    let sel = 5
  else
    let te = 132e-9
    let sel = 6
  end
  let tt = te + 8e-9
  let w = 0
  while w < 16
    if w = sel
      let tw = -1
      meas tran tw when v(wl{$&w})=$&lowlvl fall=1 from=$&te to=$&tt
      if tw < 0
        let nmiss = nmiss + 1
      end
      let tmx = -1
      meas tran tmx max v(wl{$&w}) from=$&te to=$&tt
      if tmx < vh
        echo "reset_access: the selected word line $&w never rose"
        let nmiss = nmiss + 1
      end
    else
      let m = -10
      meas tran m max v(wl{$&w}) from=$&te to=$&tt
      if m < -5
        let nmiss = nmiss + 1
      end
      if m > worst_other
        let worst_other = m
      end
    end
    let w = w + 1
  end
  * first cleared address bit: A_q goes to 0 under reset; word 5 = 0101, word 6 = 0110
  let ta = -1
  if k = 0
    meas tran ta when v(aq0)=$&vh fall=1 from=$&te to=$&tt
  else
    meas tran ta when v(aq1)=$&vh fall=1 from=$&te to=$&tt
  end
  if ta < 0
    let nmiss = nmiss + 1
  end
  let od = ta - tw
  if od < worst_order
    let worst_order = od
  end
  let k = k + 1
end

if nmiss = 0
  let x = worst_other * 1e3
  echo "wl_other_mv = $&x"
  let x = worst_order * 1e9
  echo "order_ns = $&x"
else
  echo "reset_access: $&nmiss measures failed: no figures"
end
.endc
.end
