sevnblram whole-macro bench: sleep, wake, write every word, read rows 0 and 15, idle, sleep and wake again, power-down held 5 us
* ----------------------------------------------------------------------------
* macro.sp: whole-macro bench, one corner a run
* ----------------------------------------------------------------------------
.include cells/sevnblram.sp
.include build/ctrl/sevnblram_ctrl.sp
.include benches/macro_stim.inc

* ---- supplies ----
* VDD through 1 ohm with the board's decoupling at the pin; the bench's drivers and loads
* sit on their own rail VIO, so the current at VSUP is the macro's alone
Vsup vsup 0 {vdd}
Rvdd vsup vddm 1
Cvdd vddm 0 100p
Vio vio 0 {vdd}

* ---- inputs through kit buffers ----
Xbclk clk   clk_src   vio 0 sg13g2_buf_2
Xbrst rst_n rst_n_src vio 0 sg13g2_buf_2
Xbpd  pd    pd_src    vio 0 sg13g2_buf_2
Xben  en    en_src    vio 0 sg13g2_buf_2
Xbwe  we    we_src    vio 0 sg13g2_buf_2
Xba0  a0    a0_src    vio 0 sg13g2_buf_2
Xba1  a1    a1_src    vio 0 sg13g2_buf_2
Xba2  a2    a2_src    vio 0 sg13g2_buf_2
Xba3  a3    a3_src    vio 0 sg13g2_buf_2
Xbd0  d0    d0_src    vio 0 sg13g2_buf_2
Xbd1  d1    d1_src    vio 0 sg13g2_buf_2
Xbd2  d2    d2_src    vio 0 sg13g2_buf_2
Xbd3  d3    d3_src    vio 0 sg13g2_buf_2
Xbd4  d4    d4_src    vio 0 sg13g2_buf_2
Xbd5  d5    d5_src    vio 0 sg13g2_buf_2
Xbd6  d6    d6_src    vio 0 sg13g2_buf_2
Xbd7  d7    d7_src    vio 0 sg13g2_buf_2
Xbd8  d8    d8_src    vio 0 sg13g2_buf_2
Xbd9  d9    d9_src    vio 0 sg13g2_buf_2
Xbd10 d10   d10_src   vio 0 sg13g2_buf_2
Xbd11 d11   d11_src   vio 0 sg13g2_buf_2
Xbd12 d12   d12_src   vio 0 sg13g2_buf_2
Xbd13 d13   d13_src   vio 0 sg13g2_buf_2
Xbd14 d14   d14_src   vio 0 sg13g2_buf_2
Xbd15 d15   d15_src   vio 0 sg13g2_buf_2

* ---- the macro ----
XS clk rst_n pd en we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ready vddm 0 sevnblram

* ---- output loads ----
* The next stage's input is a flop's D pin (1.42 fF in the kit's typ Liberty). A
* dlygate4sd1_1 input (1.49 fF) stands in for it, with 10 fF of wire: the same load
* with 8 devices in place of the flop's 32, whose master latch followed every Q edge.
Xl0  nq0  q0  vio 0 sg13g2_dlygate4sd1_1
Xl1  nq1  q1  vio 0 sg13g2_dlygate4sd1_1
Xl2  nq2  q2  vio 0 sg13g2_dlygate4sd1_1
Xl3  nq3  q3  vio 0 sg13g2_dlygate4sd1_1
Xl4  nq4  q4  vio 0 sg13g2_dlygate4sd1_1
Xl5  nq5  q5  vio 0 sg13g2_dlygate4sd1_1
Xl6  nq6  q6  vio 0 sg13g2_dlygate4sd1_1
Xl7  nq7  q7  vio 0 sg13g2_dlygate4sd1_1
Xl8  nq8  q8  vio 0 sg13g2_dlygate4sd1_1
Xl9  nq9  q9  vio 0 sg13g2_dlygate4sd1_1
Xl10 nq10 q10 vio 0 sg13g2_dlygate4sd1_1
Xl11 nq11 q11 vio 0 sg13g2_dlygate4sd1_1
Xl12 nq12 q12 vio 0 sg13g2_dlygate4sd1_1
Xl13 nq13 q13 vio 0 sg13g2_dlygate4sd1_1
Xl14 nq14 q14 vio 0 sg13g2_dlygate4sd1_1
Xl15 nq15 q15 vio 0 sg13g2_dlygate4sd1_1
Xlr  nrdy ready vio 0 sg13g2_dlygate4sd1_1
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
.save v(xs.wlen) v(xs.wloff) v(xs.pch_n) v(xs.sae) v(xs.kick) v(xs.clkg) v(xs.pch_force)
.save v(xs.xc0.xwd_nbl) v(xs.iso) v(xs.son0) v(xs.so0)

* ---- step control ----
* At the default tolerance the kit's MOS charges hardly bound the step: kit gates with no
* wire load swung rail to rail in one 70 to 150 ps step, and the next point then never
* converged ("timestep too small"; vddm is named only because the convergence test reads
* it first). The step is set by trtol x reltol alone, so trtol=2.8 bounds it as
* reltol=4e-4 would, while Newton keeps the default reltol. trtol=3.5 stopped at slow.
.option klu itl4=100 rshunt=1e12 trtol=2.8

* The negative bit-line's lowest point is about 50 ps wide, and steps of 60 ps stepped
* over it; long steps across the footer and plate edges before the kick moved the depth
* by up to 41 mV too. This source is seen by no node of the circuit: column 0's NBL
* below -35 mV, or its footer gate or plate between the rails, switches its sine on, so
* the simulator takes steps of about 7 ps across every kick and keeps its own step
* everywhere else.
.func ramp(x, a, b) {min(max((x - a) / (b - a), 0), 1)}
.func edge(n) {ramp(min(n, v(xs.vddp) - n), 0.02, 0.07)}
Bkick kick_step 0 v = max(ramp(-v(xs.xc0.xwd_nbl), 0.035, 0.055), max(edge(v(xs.xc0.xwd_fg)), edge(v(xs.xc0.xwd_pl)))) * sin(7e10 * time)
Ckick kick_step 0 1p

* While the clock runs, steps of 1.3 ns at most (run PD2): a second source that no node
* sees oscillates until t_pace_end (50 ns after the clock stops at the pin, a parameter
* of the generated stimulus), and its 1 pF's truncation error bounds the step. In the held
* power-down after it the step grows to the tran's 20 ns limit; a hard 1 ns limit would
* take 5000 steps there, about 5 CPU-minutes a corner. The step's floor is 1e-11 of that
* limit (2e-19 s): long steps into an edge after a quiet stretch stopped runs with
* "timestep too small" under a 10 ns limit, and once under this one on an earlier output
* latch (design notes, note 67).
Bpace pace 0 v = ramp(t_pace_end - time, 0, 20n) * sin(7.5e8 * time)
Cpace pace 0 1p

.include benches/macro_cycles.inc

.control
set num_threads=1
* 20 ns at most in the held power-down; before it Bpace bounds the step (above)
tran 10n $&tstop 0 20n
rusage all
.endc

.control
* ---- measurements; a failed measure is caught by presetting its result ----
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

* active power over the alternating write and read cycles, and energy a cycle
let ta = t0 + act_from * per
let tb = t0 + act_to * per
let pact = -1
meas tran pact avg pw from=$&ta to=$&tb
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

* energy of an idle cycle: EN=0, clock running, READY=1, no input edge
let ta = t0 + idle_cycle * per
let tb = ta + per
let eidle = -1
meas tran eidle integ pw from=$&ta to=$&tb

* VDDP droop over every access between the first wake and S0
let ta = t0 + droop_from * per
let tb = t0 + droop_to * per
let vmin = -1
meas tran vmin min v(xs.vddp) from=$&ta to=$&tb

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
if pact > 0 and emiss = 0
  let x = pact * 1e3
  echo "p_active_mw = $&x"
  let x = erd * 1e12
  echo "e_read_pj = $&x"
  let x = ewr * 1e12
  echo "e_write_pj = $&x"
end
if eidle > 0
  let x = eidle * 1e12
  echo "e_idle_pj = $&x"
else
  echo "macro: idle cycle energy not measured: no e_idle_pj"
end
if vmin > 0
  let x = (vdd_v - vmin) / vdd_v * 100
  echo "vddp_droop_pct = $&x"
end

* ---- files for benches/macro_post.py and doc/plot_waves.py ----
* waves at the simulator's own time points (standby current, word lines, the read path);
* then every vector sampled at every cycle end
set wr_vecnames
set wr_singlescale
wrdata macro_waves.txt v(vsup) i(vsup) v(clk) v(pd) v(ready) v(xs.clkg) v(xs.wlen) v(xs.wloff) v(xs.pch_n) v(xs.pch_force) v(xs.sae) v(xs.kick) v(xs.xc0.xwd_nbl) v(xs.xc0.bl) v(xs.xc0.blb) v(xs.vddp) v(xs.iso) v(xs.so0) v(xs.son0) v(q0) v(xs.wl0) v(xs.wl1) v(xs.wl2) v(xs.wl3) v(xs.wl4) v(xs.wl5) v(xs.wl6) v(xs.wl7) v(xs.wl8) v(xs.wl9) v(xs.wl10) v(xs.wl11) v(xs.wl12) v(xs.wl13) v(xs.wl14) v(xs.wl15)
linearize
wrdata macro_samples.txt all
.endc
.end
