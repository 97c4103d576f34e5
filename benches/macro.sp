sevnblram whole-macro bench: sleep, wake, write and read every word, sleep and wake again
* Architecture, "Benches": the macro starts asleep with VDDP at 0 V, the cells set to a
* checkerboard and the Q latches to word 0's value; the pattern is in
* benches/macro_pattern.py, which also types out the two generated includes.
* Every input comes from its source through a kit sg13g2_buf_2 (real edges), every Q
* and READY is loaded by a sg13g2_dfrbpq_1 D pin plus 10 fF of wire, and VDD comes
* through 1 ohm. The bench's drivers and loads sit on their own supply VIO, so the
* current measured at VDD is the macro's alone.
* Prints t_access_ns, wake_ns, nbl_mv (deepest and shallowest), i_standby_ua,
* p_active_mw, e_read_pj, e_write_pj, vddp_droop_pct; benches/macro_post.py prints
* bit_errors from the sampled storage nodes and Q pins.
.include cells/column.sp
.include cells/sevnblram.sp
.include build/ctrl/sevnblram_ctrl.sp
.include benches/macro_stim.inc

Vsup vsup 0 {vdd}
Rvdd vsup vddm 1
* the supply's decoupling at the pin (board and package, plain capacitor): without it the
* pin node, fed only through 1 ohm, stopped runs with "timestep too small" (design notes)
Cvdd vddm 0 100p
Vio vio 0 {vdd}

* ---- inputs through kit buffers ----
Xbclk clk   clk_src   vio 0 sg13g2_buf_2
Xbrst rst_n rst_n_src vio 0 sg13g2_buf_2
Xbpd  pd    pd_src    vio 0 sg13g2_buf_2
Xben  en    en_src    vio 0 sg13g2_buf_2
Xbwe  we    we_src    vio 0 sg13g2_buf_2
Xba0 a0 a0_src vio 0 sg13g2_buf_2
Xba1 a1 a1_src vio 0 sg13g2_buf_2
Xba2 a2 a2_src vio 0 sg13g2_buf_2
Xba3 a3 a3_src vio 0 sg13g2_buf_2
Xbd0  d0  d0_src  vio 0 sg13g2_buf_2
Xbd1  d1  d1_src  vio 0 sg13g2_buf_2
Xbd2  d2  d2_src  vio 0 sg13g2_buf_2
Xbd3  d3  d3_src  vio 0 sg13g2_buf_2
Xbd4  d4  d4_src  vio 0 sg13g2_buf_2
Xbd5  d5  d5_src  vio 0 sg13g2_buf_2
Xbd6  d6  d6_src  vio 0 sg13g2_buf_2
Xbd7  d7  d7_src  vio 0 sg13g2_buf_2
Xbd8  d8  d8_src  vio 0 sg13g2_buf_2
Xbd9  d9  d9_src  vio 0 sg13g2_buf_2
Xbd10 d10 d10_src vio 0 sg13g2_buf_2
Xbd11 d11 d11_src vio 0 sg13g2_buf_2
Xbd12 d12 d12_src vio 0 sg13g2_buf_2
Xbd13 d13 d13_src vio 0 sg13g2_buf_2
Xbd14 d14 d14_src vio 0 sg13g2_buf_2
Xbd15 d15 d15_src vio 0 sg13g2_buf_2

* ---- the macro ----
XS clk rst_n pd en we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ready vddm 0 sevnblram

* ---- output loads: a kit flop's D pin (its clock held low) plus 10 fF of wire ----
Xl0  nq0  0 q0  vio vio 0 sg13g2_dfrbpq_1
Xl1  nq1  0 q1  vio vio 0 sg13g2_dfrbpq_1
Xl2  nq2  0 q2  vio vio 0 sg13g2_dfrbpq_1
Xl3  nq3  0 q3  vio vio 0 sg13g2_dfrbpq_1
Xl4  nq4  0 q4  vio vio 0 sg13g2_dfrbpq_1
Xl5  nq5  0 q5  vio vio 0 sg13g2_dfrbpq_1
Xl6  nq6  0 q6  vio vio 0 sg13g2_dfrbpq_1
Xl7  nq7  0 q7  vio vio 0 sg13g2_dfrbpq_1
Xl8  nq8  0 q8  vio vio 0 sg13g2_dfrbpq_1
Xl9  nq9  0 q9  vio vio 0 sg13g2_dfrbpq_1
Xl10 nq10 0 q10 vio vio 0 sg13g2_dfrbpq_1
Xl11 nq11 0 q11 vio vio 0 sg13g2_dfrbpq_1
Xl12 nq12 0 q12 vio vio 0 sg13g2_dfrbpq_1
Xl13 nq13 0 q13 vio vio 0 sg13g2_dfrbpq_1
Xl14 nq14 0 q14 vio vio 0 sg13g2_dfrbpq_1
Xl15 nq15 0 q15 vio vio 0 sg13g2_dfrbpq_1
Xlr  nrdy 0 ready vio vio 0 sg13g2_dfrbpq_1
Cq0  q0  0 10f
Cq1  q1  0 10f
Cq2  q2  0 10f
Cq3  q3  0 10f
Cq4  q4  0 10f
Cq5  q5  0 10f
Cq6  q6  0 10f
Cq7  q7  0 10f
Cq8  q8  0 10f
Cq9  q9  0 10f
Cq10 q10 0 10f
Cq11 q11 0 10f
Cq12 q12 0 10f
Cq13 q13 0 10f
Cq14 q14 0 10f
Cq15 q15 0 10f
Cqr  ready 0 10f

.save v(vsup) v(vddm) i(vsup) v(clk) v(pd) v(ready) v(xs.vddp)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xs.wl0) v(xs.wl15) v(xs.wlen) v(xs.wloff) v(xs.pch_n) v(xs.sae) v(xs.kick)
.save v(xs.xc0.xwd.nbl) v(xs.clkg) v(xs.pch_force)

* KLU (tool notes: about 20 % faster in transient); the default trapezoidal rule: gear
* stopped at the first wake (E0 + 1.9 ns, "timestep too small" at vddm) and took 2.5
* times the points of trap over the same window (doc/design-notes.md)
* itl4=100 and reltol=1e-4 (tool notes): with the defaults the runs stopped with "timestep
* too small" at the VDD pin, in the first wake (VDDP rising from 0 V) and at edges; itl4
* allows up to 100 Newton iterations a time point before the step is cut; neither of the
* two helped alone (doc/design-notes.md)
.option klu itl4=100 reltol=1e-4

.control
set num_threads=1
* the step is held to 1 ns at most: with the default (10 ns, the output step) the runs
* stopped with "timestep too small" at the VDD pin on edges after quiet stretches
tran 10n 512n 0 1n
rusage all
.endc

.include benches/macro_cycles.inc

.control
* ---- measurements; a failed measure is caught by presetting its result to -1 ----
let vh = v(vsup)[0] / 2
let vdd_v = v(vsup)[0]
let pw = -i(vsup) * v(vddm)

* access time: clock pin rising edge to the last Q bit crossing VDD/2, every read
let tacc = 0
let nmiss = 0
let twake = -1
let i = 0
while i < length(rdc)
  let te = t0 + rdc[i] * per
  let tf = te - 1e-9
  let tt = te + 7e-9
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=1 from=$&tf to=$&tt
  if tclk < 0
    let nmiss = nmiss + 16
  else
    let tlast = 0
    let b = 0
    while b < 16
      let tq = -1
      meas tran tq when v(q{$&b})=$&vh cross=1 from=$&tclk to=$&tt
      if tq < 0
        let nmiss = nmiss + 1
      else
        if tq > tlast
          let tlast = tq
        end
      end
      let b = b + 1
    end
    if tlast - tclk > tacc
      let tacc = tlast - tclk
    end
    if rdc[i] = first_read
      let twake = tlast
    end
  end
  let i = i + 1
end

* wake-up: PD pin falling to valid first read data
let tpf = -1
let tpa = t0 + (pd_fall_cycle - 1) * per
let tpb = t0 + pd_fall_cycle * per
meas tran tpf when v(pd)=$&vh fall=1 from=$&tpa to=$&tpb

* negative bit-line: lowest bit-line voltage of every column in every write
let nbl_deep = 10
let nbl_shallow = -10
let nblmiss = 0
let i = 0
while i < length(wrc)
  let te = t0 + wrc[i] * per
  let tt = te + per
  let c = 0
  while c < 16
    let m1 = 10
    let m2 = 10
    meas tran m1 min v(xs.xc{$&c}.bl) from=$&te to=$&tt
    meas tran m2 min v(xs.xc{$&c}.blb) from=$&te to=$&tt
    if m1 > 5
      let nblmiss = nblmiss + 1
    end
    if m2 > 5
      let nblmiss = nblmiss + 1
    end
    let m = m1
    if m2 < m1
      let m = m2
    end
    if m < nbl_deep
      let nbl_deep = m
    end
    if m > nbl_shallow
      let nbl_shallow = m
    end
    let c = c + 1
  end
  let i = i + 1
end

* standby: mean VDD current asleep, clock running, VDDP collapsed
let ta = t0 + stb_from * per - 1e-9
let tb = t0 + stb_to * per - 1e-9
let istb = 1
meas tran istb avg i(vsup) from=$&ta to=$&tb

* active power over the alternating write and read cycles, and energy a cycle
let ta = t0 + act_from * per
let tb = t0 + act_to * per
let pact = -1
meas tran pact avg pw from=$&ta to=$&tb
let vmin = -1
meas tran vmin min v(xs.vddp) from=$&ta to=$&tb
let erd = 0
let ewr = 0
let emiss = 0
let i = 0
while i < length(ardc)
  let ta = t0 + ardc[i] * per
  let tb = ta + per
  let e = -1
  meas tran e integ pw from=$&ta to=$&tb
  if e < 0
    let emiss = emiss + 1
  end
  let erd = erd + e / length(ardc)
  let i = i + 1
end
let i = 0
while i < length(awrc)
  let ta = t0 + awrc[i] * per
  let tb = ta + per
  let e = -1
  meas tran e integ pw from=$&ta to=$&tb
  if e < 0
    let emiss = emiss + 1
  end
  let ewr = ewr + e / length(awrc)
  let i = i + 1
end

* ---- figures: printed only when every measure behind them succeeded ----
if nmiss = 0
  let x = tacc * 1e9
  echo "t_access_ns = $&x"
else
  echo "macro: $&nmiss Q bits did not change within their read cycle: no t_access_ns"
end
if nmiss = 0 and twake > 0 and tpf > 0
  let x = (twake - tpf) * 1e9
  echo "wake_ns = $&x"
else
  echo "macro: first read after wake or PD edge not found: no wake_ns"
end
if nblmiss = 0
  let x = nbl_deep * 1e3
  echo "nbl_mv = $&x"
  let x = nbl_shallow * 1e3
  echo "nbl_mv = $&x"
else
  echo "macro: $&nblmiss bit-line minima not measured: no nbl_mv"
end
if istb < 0
  let x = -istb * 1e6
  echo "i_standby_ua = $&x"
else
  echo "macro: standby current not measured: no i_standby_ua"
end
if pact > 0 and emiss = 0
  let x = pact * 1e3
  echo "p_active_mw = $&x"
  let x = erd * 1e12
  echo "e_read_pj = $&x"
  let x = ewr * 1e12
  echo "e_write_pj = $&x"
end
if vmin > 0
  let x = (vdd_v - vmin) / vdd_v * 100
  echo "vddp_droop_pct = $&x"
end

* ---- a few waves for the datasheet's plots (doc/plot_waves.py): full resolution ----
wrdata macro_waves.txt v(clk) v(xs.clkg) v(xs.wl0) v(xs.wl15) v(xs.wlen) v(xs.wloff) v(xs.pch_n) v(xs.pch_force) v(xs.sae) v(xs.kick) v(xs.xc0.xwd.nbl) v(xs.xc0.bl) v(xs.xc0.blb) v(xs.vddp) v(q0)

* ---- samples at every cycle end for benches/macro_post.py ----
set wr_vecnames
set wr_singlescale
linearize
wrdata macro_samples.txt all
.endc
.end
