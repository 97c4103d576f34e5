# sevnblram: review table

One line per finding of the design review of the plan (R1..R9), with the test or run
that shows its fix and its result now. "Not yet shown" means what it says. Runs are
`signoff sim` runs on the schematic (kind models configuration signoff/sevnblram.toml),
fixed seed 1 unless a mismatch sample is named. The second review's cases are in
doc/design_review.rst.

| ID | Fix in the design | Test or run | Result now |
|---|---|---|---|
| R1 | The access sampled at S0 is still performed; CLAMP and ISO at S1, header off at S2; RST_N clears RD/WR at once (rtl/sevnblram_ctrl.sv) | Icarus quick run (tests/rtl/run_quick.sh: "S0 with a write that is still performed") and the macro bench, whose last write (word 15) is sampled at the same edge as PD = 1 and is read back after the wake | shown: the quick run performs the S0 write; in run M (all five corners) word 15, written at S0, reads back after the wake, bit_errors 0 |
| R2 | ISO released at E2 with CLAMP, once VDDP is up and SO/SO_N are high | macro bench: every Q pin is compared at every cycle end, so Q must hold through sleep and across the wake until the first read; the quick run prints ISO per state | shown: run M, bit_errors 0 at all five corners with Q compared at every cycle end, including through both sleeps and wakes |
| R3 | The sequencer's clock is gated in SLEEP; only the two clock-gate latches and the CLK pin toggle | macro bench i_standby_ua at fast (row standby); quick run shows the sequencer clock stopping two edges after reset release | shown: standby 9.37 uA at fast (limit 10, budget 3: not met as a budget), 6.35 uA at typ (run M); no sequencer flop toggles in the quick run's sleep lines |
| R4 | Pattern of 51 cycles with every storage node checked at every cycle end; KLU; saved nodes only; minutes = 60 | macro bench at typ, points and minutes recorded in the README | measured: 213 accepted points a cycle, 42.6 minutes at typ with 11 to 13 runs on 8 cores (run M); over the 30-minute target, recorded in the README |
| R5 | The model's access equation with t_SAE from the sae_timer run | model_access row | not yet shown: the model is a later issue (signoff/pending) |
| R6 | Q latches preset to differ from the first read; every read changes Q | one run outside CI on a copy patched by tests/faults/dead_read.patch (SAE never fires) | shown: bit_errors = 304 (all 19 reads x 16 bits wrong), no t_access_ns or wake_ns printed, at typ, run on a copy at commit "Macro bench: reltol=1e-4 with itl4=100"; the unpatched design gives 0 |
| R7 | margin = WTP with the word line at its driven VDDP level + the depth held 0.3 ns after the kick's peak with that sample's cell fighting; replica bit-line with a fighting pull-up | benches/write_margin.sp, row write_margin at slow (50 samples); the same at sf outside CI | shown: write margin mean - 3 sigma 256.3 mV at slow, 236.3 mV at sf (50 samples each, run W); the held depth is -18.6 mV at slow because every sample flips before the kick; no sample needs the assist, so none is shown flipping by it alone |
| R8 | PCH_FORCE only in E2's high phase (a rising-edge flop cut by a falling-edge flop) | macro bench first read at slow and sf; wave of PCH_N against the word line at E3 | shown: first read after wake correct at slow and sf (run M); doc/slow_e3.png: PCH_FORCE only in E2's high phase, PCH_N up 0.4 ns before WL15 at E3 |
| R9 | End of cycle: WLEN falls; WLOFF sees the replica far word line down; footer on and plate up, pull-downs off; then precharge | macro bench p_active_mw and vddp_droop_pct; wave of WL, WLOFF, PCH_N and NBL at the end of a write | shown in order: doc/typ_write_end.png (word line down, WLOFF up, then PCH_N down and the restore); p_active_mw 0.529 at typ (row missed) and VDDP droop 5.3 % at typ against the 3 % budget (run M) |
