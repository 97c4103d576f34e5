* Smoke run of the routed control logic on transistors (typ: tt, 1.2 V, 27 C).
* Kit cells from the kit's SPICE, the routed netlist from make ctrl (scripts/routed2spice.py).
* CLK 100 MHz with 100 ps edges (rising edges at 5, 15, 25 ... ns); RST_N released
* at the 10 ns falling edge, PD low at the 20 ns falling edge. Expected: release
* synchronised at 15 and 25 ns, E0 = 35 ns (HDR1_N falls), E1 = 45 ns (HDR2_N),
* E2 = 55 ns (CLAMP, ISO fall, READY rises, PCH_FORCE high until 60 ns), a write
* accepted at E3 = 65 ns, a read at 75 ns, then RST_N pulled low at 77 ns in the
* read's high phase: RD falls at once, A_q0 after the delay chain.
* Run from the project root: ngspice -b tests/rtl/ctrl_smoke.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/ctrl/sevnblram_ctrl.sp
.temp 27
.param vdd=1.2

* Supply through 1 ohm, as in the macro benches.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* Sources, each through a kit buffer (real edges and source impedance).
Vclk  clk_s  0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst  rst_s  0 PWL(0 0 10n 0 10.1n {vdd} 77n {vdd} 77.1n 0)
Vpd   pd_s   0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Ven   en_s   0 PWL(0 0 60n 0 60.1n {vdd})
Vwe   we_s   0 PWL(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
Va0   a0_s   0 PWL(0 0 60n 0 60.1n {vdd})
Vd0   d0_s   0 PWL(0 0 60n 0 60.1n {vdd})
Xbclk clk  clk_s vdd vss sg13g2_buf_2
Xbrst rst_n rst_s vdd vss sg13g2_buf_2
Xbpd  pd   pd_s  vdd vss sg13g2_buf_2
Xben  en   en_s  vdd vss sg13g2_buf_2
Xbwe  we   we_s  vdd vss sg13g2_buf_2
Xba0  a0   a0_s  vdd vss sg13g2_buf_2
Xbd0  d0   d0_s  vdd vss sg13g2_buf_2

Xctrl clk rst_n pd en we a0 vss vss vss
+ d0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rd wr acc clkg hdr1_n hdr2_n clamp pch_force iso ready vdd vss sevnblram_ctrl

* 10 fF of wire on each control output that leaves the block.
Crd rd 0 10f
Cwr wr 0 10f
Cacc acc 0 10f
Cclkg clkg 0 10f
Ch1 hdr1_n 0 10f
Ch2 hdr2_n 0 10f
Ccl clamp 0 10f
Cpf pch_force 0 10f
Ciso iso 0 10f
Crdy ready 0 10f
Caq0 aq0 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(rst_n) v(pd) v(rd) v(wr) v(clkg) v(hdr1_n) v(hdr2_n) v(clamp)
+ v(pch_force) v(iso) v(ready) v(aq0) v(dq0) i(Vsup)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
tran 10p 82n
* Crossing times in seconds at VDD/2, printed by the measures themselves; a
* failed measure says so in ngspice's output and feeds no arithmetic here.
meas tran t_hdr1_fall   when v(hdr1_n)=0.6 fall=1
meas tran t_hdr2_fall   when v(hdr2_n)=0.6 fall=1
meas tran t_clamp_fall  when v(clamp)=0.6 fall=1
meas tran t_iso_fall    when v(iso)=0.6 fall=1
meas tran t_ready_rise  when v(ready)=0.6 rise=1
meas tran t_pch_rise    when v(pch_force)=0.6 rise=1
meas tran t_pch_fall    when v(pch_force)=0.6 fall=1
meas tran t_wr_rise     when v(wr)=0.6 rise=1
meas tran t_rd_rise     when v(rd)=0.6 rise=1
meas tran t_clkg_rise1  when v(clkg)=0.6 rise=1
meas tran t_rst_fall    when v(rst_n)=0.6 fall=1
meas tran t_rd_fall     when v(rd)=0.6 fall=1
meas tran t_aq0_fall    when v(aq0)=0.6 fall=1
meas tran v_hdr1_at30     find v(hdr1_n) at=30n
meas tran v_ready_at76    find v(ready) at=76n
rusage time
wrdata build/ctrl/ctrl_smoke.txt v(clk) v(rst_n) v(pd) v(hdr1_n) v(hdr2_n) v(clamp) v(iso) v(ready) v(pch_force) v(clkg) v(wr) v(rd) v(aq0)
.endc
.end
