# sevnblram: review table

One line per finding of the design review of the plan (R1..R9), with the test or run
that shows its fix and its result now. "Not yet shown" means what it says. Runs are
`signoff sim` runs on the schematic (kind models configuration signoff/sevnblram.toml),
fixed seed 1 unless a mismatch sample is named. The second review's cases are in
doc/design_review.rst.

| ID | Fix in the design | Test or run | Result now |
|---|---|---|---|
| R1 | The access sampled at S0 is still performed; CLAMP and ISO at S1, header off at S2; RST_N clears RD/WR at once (rtl/sevnblram_ctrl.sv) | Icarus quick run (tests/rtl/run_quick.sh: "S0 with a write that is still performed") and the macro bench, whose last write (word 15) is sampled at the same edge as PD = 1 and is read back after the wake | R1_RESULT |
| R2 | ISO released at E2 with CLAMP, once VDDP is up and SO/SO_N are high | macro bench: every Q pin is compared at every cycle end, so Q must hold through sleep and across the wake until the first read; the quick run prints ISO per state | R2_RESULT |
| R3 | The sequencer's clock is gated in SLEEP; only the two clock-gate latches and the CLK pin toggle | macro bench i_standby_ua at fast (row standby); quick run shows the sequencer clock stopping two edges after reset release | R3_RESULT |
| R4 | Pattern of 51 cycles with every storage node checked at every cycle end; KLU; saved nodes only; minutes = 60 | macro bench at typ, points and minutes recorded in the README | R4_RESULT |
| R5 | The model's access equation with t_SAE from the sae_timer run | model_access row | not yet shown: the model is a later issue (signoff/pending) |
| R6 | Q latches preset to differ from the first read; every read changes Q | one run outside CI on a copy patched by tests/faults/dead_read.patch (SAE never fires) | R6_RESULT |
| R7 | margin = WTP with the word line at its driven VDDP level + the depth held 0.3 ns after the kick's peak with that sample's cell fighting; replica bit-line with a fighting pull-up | benches/write_margin.sp, row write_margin at slow (50 samples); the same at sf outside CI | R7_RESULT |
| R8 | PCH_FORCE only in E2's high phase (a rising-edge flop cut by a falling-edge flop) | macro bench first read at slow and sf; wave of PCH_N against the word line at E3 | R8_RESULT |
| R9 | End of cycle: WLEN falls; WLOFF sees the replica far word line down; footer on and plate up, pull-downs off; then precharge | macro bench p_active_mw and vddp_droop_pct; wave of WL, WLOFF, PCH_N and NBL at the end of a write | R9_RESULT |
