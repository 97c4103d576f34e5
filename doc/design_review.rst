.. ----------------------------------------------------------------------
..  design_review.rst    Review findings, fixes and their results
.. ----------------------------------------------------------------------

sevnblram design review table
=============================

The macro has been through four rounds of review: the review of the plan (R1 to R9),
the second review of the plan (cases 1 to 4), the review of the first cut (R10 to R17)
and the review of the model and logic landing (R18 to R24). Every finding is listed below with its severity, the failing case, the fix or the
reason for none, the test or run that shows the fix, and its result now. Runs are named
as in the README's results (I, G, EN0, EN1, DU, PD0, PD2, MC, X and m3), all with fixed seeds.
Results that name run G were made before the self-timed read word line and the
clock-gated registers of section 4.
"Not yet shown" means what it says.

1. Review of the plan
---------------------

The first round was made by reading the plan, the specification and the locked limits.
Its nine findings are all serious.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
   * - R1
     - EN=1 and PD=1 sampled at the same edge S0: CLAMP rises before the word line and fights the driver, so a write lands partly and a read never reaches Q
     - the access sampled at S0 is still performed; CLAMP and ISO at S1, header off at S2; RST_N clears RD and WR at once (rtl/sevnblram_ctrl.sv)
     - quick Icarus run (S0 with a write); macro bench, whose last write before sleep is sampled with PD=1 and read back after the wake
     - shown: word 15, written at S0 with PD = 1, reads back after the wake; bit_errors 0 at all five corners (run G)
   * - R2
     - ISO never released on wake, or released while SO = SO_N = 0, so Q keeps or loses the held word
     - ISO released at E2 with CLAMP, once VDDP is up and SO and SO_N are high
     - macro bench compares every Q pin at every cycle end, through both sleeps and wakes
     - shown: bit_errors 0 at all five corners with every Q pin compared at every cycle end through both sleeps and wakes (run G); the full march, 0 wrong bits at typ (run M2, on the synthesised control netlist)
   * - R3
     - sequencer flops clocked in sleep at fast draw 12 to 32 uA against 10 uA
     - the sequencer's clock is stopped in SLEEP; since R11 the clock stops at the pin gate
     - macro bench i_standby_ua at fast, with its clock and leakage parts
     - shown: 2.52 uA at fast (clock 0.042, leakage 2.474 uA) with the routed control netlist, against the 3 uA budget and the 10 uA row (run G)
   * - R4
     - 62 cycles at 500 to 1000 points a cycle: 40 to 85 minutes a corner
     - CI pattern with every storage node compared at every cycle end; KLU; saved nodes only; the full march is ``make macro``
     - macro bench at typ alone, CPU time and accepted points a cycle (README)
     - measured: 156 accepted points a cycle and 17.5 CPU-minutes at typ in run G on the routed control netlist (142 and 14.0 in run E); over the 12-minute bar and the 80-point target, recorded in the README and on signoff/pending
   * - R5
     - the model's access equation leaves out the replica timer that sets the access
     - T = t_WL + t_SAE (fitted from the sae_timer run) + t_SA + t_out
     - model_access row (five corners, two mismatch samples each) and the project's row model_access_typ, which the planted sense-amplifier fault fails
     - shown: the model's column read time (WLEN to Q) within 2.96 to 5.93 % of the extracted column's at every corner and both samples (run G); t_SAE comes from the sae_timer's own run; the planted sense-amplifier fault fails model_access_typ (caught in run G)
   * - R6
     - a dead read passes, because Q can start at the value of the first read
     - Q latches preset to differ from the first read; every read of the pattern changes Q
     - one run outside CI on a copy patched by tests/faults/dead_read.patch (SAE never fires)
     - shown for the first cut: bit_errors = 304, no t_access_ns or wake_ns, at typ. The patch still applies to the present sae_timer and was checked only on a 112 ns typ excerpt with an equivalent edit (SAE stays at 0.01 V and Q0 does not change); a whole macro run on a patched copy has not been made
   * - R7
     - the negative bit-line fades before a marginal cell flips, and a static margin hides it
     - margin = write trip point with the word line at its driven level plus the depth held 0.3 ns after the kick's peak with the sample's cell fighting
     - write_margin row at slow (50 samples); slow and sf with 300 samples outside CI
     - shown: mean - 3 sigma 262.3 mV at slow (run G, 50 samples); 262.9 mV at slow and 241.9 mV at sf with 300 samples (run MC). The held depth is -18.6 mV on average at slow: every sample flips before the kick, so none is shown flipping by the assist alone
   * - R8
     - the first access after a wake loses its precharge-off lead at slow and sf
     - PCH_FORCE only in E2's high phase
     - macro bench first read after wake at slow and sf; doc/slow_e3.png
     - the first read after each wake is correct at slow and sf (run G, bit_errors 0); doc/slow_e3.png, redrawn from run G
   * - R9
     - end of cycle keyed to WLEN, so precharge starts while the far word line is still up
     - WLEN falls; WLOFF sees the replica far word line down; footer on, plate up, pull-downs off; then precharge
     - macro bench p_active_mw and VDDP droop; end-of-write wave on the extracted column
     - shown on the extracted column: at typ the word line is at 10 % at 6.09 ns, WLOFF rises at 6.28 ns and PCH_N falls at 6.62 ns (6.70, 7.02 and 7.60 ns at slow), in every write of run m3; doc/typ_write_end.png, redrawn from run G. p_active_mw 0.653 at typ (row missed, on signoff/pending) and VDDP droop 5.5 % at typ against the 3 % budget (run G)

2. Second review of the plan
----------------------------

Four cases were found by reading the plan and the specification, with nothing
simulated. Cases 1, 2 and 4 are serious, case 3 is a rule for the later flow.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - Case
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
   * - 1
     - a predecode slip opening two rows at once is invisible to a checkerboard compared only at the end
     - benches/macro_post.py compares all 256 storage nodes and 16 Q pins at the end of every cycle
     - tests/test_macro_post.py on sample files with a known answer (the aliasing case written into the expected contents)
     - shown for the measurement: the aliasing case is counted at the sample after word 0's write. A transistor run with a patched predecoder has not been made
   * - 2
     - a reset during an access can open another row
     - RST_N clears RD and WR at once, so WLEN falls; the address and data registers clear through three kit delay cells, after the row is shut
     - benches/reset_access.sp with the project's rows reset_access_other_wl (at most 100 mV) and reset_access_order (above 0) at every corner
     - shown: other word lines at most 5.0 mV and the address cleared 0.90 to 1.35 ns after the word line is down, over the five corners (run G), with the extracted word-line wire (note 47) and the routed control netlist; at most 5.0 mV and 0.70 to 1.58 ns over the six crossings on the synthesised control netlist (run X2, not repeated on the routed one)
   * - 3
     - the decks simulate the control logic without the flow's clock tree
     - make ctrl runs the kit's ORFS flow and writes the routed netlist, with its clock, hold and input buffers and a capacitor a net from the routed layout's extraction, as the decks' control netlist; the flow places the pin gate as a fixed cell on CLK, starts the clock tree at its output, and constrains A_q, D_q, RD, WR and ACC to change within 0 to 0.40 ns after CLKG at the port
     - seq_flow rows (slack at slow and fast with a 5 % derate, routing violations); every macro and reset row rerun on the routed netlist
     - shown: the decks include the routed netlist (128 cells, 1584 transistors, 482.5 fF of wire); every macro and reset row met at every corner on it (run G), read access 2.57 ns at slow and standby 2.52 uA at fast; setup slack 0.049 ns at slow, hold slack 0.108 ns at fast, no routing violation (seq_flow, run G). The enables of the pin gate and the access clock gate are not timed by OpenSTA here (no clock-gating check); seq_tb checks at zero delay that they move only while CLK is low
   * - 4
     - every read after a write expected the data just written, so write residue on the bit-lines helped every read
     - after writing word w the pattern reads word w - 1, which holds the opposite data
     - tests/test_macro_post.py checks both properties of the pattern
     - shown: tests/test_macro_post.py passes (run G); the CI pattern keeps the rule for every read that follows a write

3. Review of the first cut
--------------------------

The third round read the first cut's netlists, benches, logic and CI results and
measured two margins again on independent benches. R10 to R14, R16 and R17 are
serious, R15 is minor.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
   * - R10
     - CI took 213 core-minutes (268 on a busier machine): on 2 cores about 110 of the 120 minutes before the drawn column
     - the cause of the "timestep too small" stops found on the shortest excerpt that stops (notes 44 and 45): kit gates with no wire load switched rail to rail in one long step; the macro bench runs at the default reltol with trtol=2.8 and a step limit keyed to the kick, within 3 mV of a reltol=1e-4 run in NBL depth; CI pattern of 35 cycles; kit gate loads on Q and READY; the reset bench's loads lumped; faults aimed at the column bench
     - /usr/bin/time on .ci/run from a clean clone; the macro bench alone at typ, CPU-minutes and accepted points a cycle
     - partly shown: .ci/run 160.6 and 162.2 core-minutes (user plus system) on clean clones with the model and flow (runs G and H), within the 180 bar (142.2 of 150 before them, run E); the macro bench 17.5 CPU-minutes at typ with 156 accepted points a cycle, over the 12-minute bar (signoff/pending)
   * - R11
     - asleep at fast, two latch clock gates saw the running clock (9.37 uA against 10); a reset released with PD=1 kept the clock running
     - pin gate: CLK through one kit AND whose enable changes only while CLK is low, cleared by a falling-edge flop on the gated clock in SLEEP with PD=1 and no release pending, set by the wake request through one gate that takes CLK; no latch on the running clock
     - macro bench i_standby_ua at fast with its clock and leakage parts; one wake with PD falling while CLK is high; the quick Icarus run in both phases
     - shown: standby 2.52 uA at fast (clock 0.042, leakage 2.474 uA), budget 3 uA, with the routed control netlist, whose CLK net carries only the pin gate and the wake gate (run G); the second wake of the pattern has PD falling while CLK is high; seq_tb checks PD falling in both phases, no runt pulse on the gated clock and nothing toggling while it is stopped (0 failures, run G)
   * - R12
     - the read under mismatch was not shown, and the SA offset estimate left out the pair's square root of two
     - benches/sense_margin.sp: split at SAE from a far-row read and the SA offset by bisection on the same sample; the run fails when the split moves across the search (a new draw); the SA comment corrected from the bench
     - sense_margin row at slow, 50 samples, mean - 3 sigma at least 30 mV; slow and sf with 300 samples outside CI; tests/test_sense_margin.py (known offsets of both signs, a planted new draw, no SAE)
     - shown: margin mean - 3 sigma 163.7 mV and mean - 4.5 sigma 113.3 mV at slow (run SM2, 50 samples, on the self-timed read path; run I's row failed on 4 samples' operating points, design notes, note 65); 127.0 and 82.9 mV on the design of run G; 116.3 and 75.1 mV at sf (run SM, 50 samples); the drawn amplifier's own offset is under 2 mV at typ and slow after its rewiring (note 29); every sample's split is the same before and after its search. The 300-sample runs (run MC: 25.85 mV at sf) were made on the earlier read path and were not repeated
   * - R13
     - benches/snm.sp and write_margin.sp loaded the kit's OSDI from a fixed path
     - the kit from $PDK_ROOT or from what signoff loads, in every committed file
     - tests/test_paths.py searches the committed files for machine paths
     - shown: the test passes in the unit tests; no committed file names a path of this machine
   * - R14
     - the drawn column's wires would be counted twice with the estimates of cells/sevnblram.sp, and the replicas sized on the estimates
     - the estimates are removed; the models configuration gives the column its layout key so that the benches get the extracted column; replica loads sized from the extracted capacitances
     - column_rw and macro benches on the extracted column; the end-of-write wave again
     - shown: the macro, sense-margin and column benches run on the extracted column; WLOFF still rises only after the far word line is down (R9 above); split at SAE 212 mV at slow in the column bench (run G)
   * - R15
     - two review tables in two document folders (minor)
     - this table is the one table; docs/ merged into doc/
     - the table itself
     - shown: this file
   * - R16
     - at slow CLKG rose in 0.81 ns and SAE fired at 2.48 ns with the bit-line fully discharged; Q at 3.17 ns
     - CLKG from a kit AND enabled by a falling-edge flop and a buf_16; SAE from a skewed first stage and two inv_16 on a quarter-row replica (8 pass gates, 10 fF); sense amplifier detectors supplied from SAE, so the outputs cannot glitch (notes 22 to 24); an output latch driven straight from SO and SO_N, a wide low-predecode NAND3 with WLEN next to its output and a NAND2 and inv_4 WLEN gate (note 40)
     - macro bench t_access_ns at five corners on the extracted column; the sense_margin row guards the earlier SAE; wave of CLKG, WLEN, bit-lines and SAE at slow
     - shown: read access 2.58 ns at slow on the extracted column with the routed control netlist and the self-timed read word line (run I; 2.57 ns in run G), under the 2.6 ns target; CLKG 10 to 90 % in 96 ps at slow from the flow's clock tree; SAE 1.87 ns after CLK with 219 mV on the bit-lines; the sense_margin row is met with 127.0 mV; doc/read_timing_slow.png
   * - R17
     - nothing measured unselected word lines during accesses
     - all 16 word lines saved; the macro bench prints wl_glitch_mv, the highest voltage of a word line in a cycle that does not select it
     - the project's row wl_glitch at most 100 mV at every corner, on the extracted column
     - shown: highest unselected word line 36.9 mV over the five corners (run G), with the faster predecode and WLEN gate of note 40

4. Review of the model and logic landing, and of the plan beyond the specification
------------------------------------------------------------------------------------

The fourth round read the model, the sequencer's bench and flow, the datasheet and the
plan's section beyond the specification, and measured the energy of each block on a
copy. Five of its seven findings are serious, R24 is moderate and R20 a timing hole.
R21, R23 and R24 belong to later work.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - ID
     - Failing case
     - Fix in the design
     - Test or run
     - Result now
   * - R18
     - a write ended a fixed time after the kick would drop tail cells whose flip time grows without bound near zero margin
     - only reads are self-timed; a write's word line still falls at the falling clock edge, and the write drivers' window and kick are timed as before
     - the write_margin bench and the macro bench, both with the write timing unchanged
     - shown: the write margin row (run I) and every macro row met at every corner with writes ending at the clock's falling edge (run I)
   * - R19
     - a word-line end taken from a delayed SAE raises the word line again once SAE falls, and at 40 % duty fires a second read
     - SAE is timed from WLREQ, the decoder's WLEN before the done latch, so it stays up to the end of the high phase; SAE ends the word line through the low predecode drivers; a done latch set by SAE and cleared only once D4 and SAE are both low (CLKG low, and so also in a reset) holds WLEN off for the rest of the cycle
     - the macro bench counts WLEN pulses in every cycle (one in each access, none in any other) at every corner; make duty at 40 % and 60 % duty, slow and fast, outside CI
     - shown: wlen_pulses 0 wrong cycles at all five corners, one pulse in every access and none in the idle, sleep and wake cycles (run I); 0 wrong bits and 0 WLEN pulse errors at 40 % and 60 % duty at slow and fast, read access 2.58 ns at slow at both (run DU)
   * - R20
     - no clock gate's enable was timed
     - the kit clock gates carry their checks in the Liberty, the access AND gates' checks are inferred once CLKG is generated from the CLK pin, and the pin gate's check is written in the SDC; flow/report.tcl stops if any gate has no check
     - seq_flow prints the worst clock-gating setup and hold slack at slow and fast, each at least 0 (rows seq_gating_*); tests/test_flow_figures.py (known answer, both orders, missing and garbled section)
     - shown: 11 gate enables timed; worst clock-gating setup slack 3.316 ns at slow and 3.715 ns at fast, hold slack 0.421 ns at slow and 0.173 ns at fast (seq_flow, run I); setup slack 0.012 ns at slow and hold slack 0.092 ns at fast on every other path
   * - R21
     - in the 64-word bank, unselected slices left unprecharged write their half-selected cells
     - belongs to the bank
     - a row on the stored nodes of every half-selected cell
     - not yet shown
   * - R22
     - the active power row is missed by design, not out of reach
     - self-timed read word line; registers clocked only when they load; write drivers held still in a read (cells/wctl.sp); WLEN delay from one kit delay cell; a skewed SAE driver
     - active_power at typ in CI, and the project's row active_power_margin at most 0.40 mW; the energy-by-block table of make energy in the README
     - partly shown: active power 0.558 mW at typ (run I), down from 0.653 in run G, still over the 0.5 mW row and the 0.40 mW target (signoff/pending); a read 4.11 pJ and a write 7.05 pJ at the pin; by block (runs EN0 and EN1): control logic 2.17 to 1.85 pJ a write and 1.76 to 0.85 a read, write drivers 0.53 to 0.06 pJ a read, row decoder 1.10 to 0.82 pJ a write; the write drivers still take 2.5 pJ of a write, which needs the column redrawn
   * - R23
     - CI cannot absorb the bank and the extracted periphery as planned
     - belongs to the next issues
     - /usr/bin/time on .ci/run from a clean clone after each of them
     - not yet shown; this issue's runs: 271.1 core-minutes in run I and 199.7 in run J (green), over the 180 bar (signoff/pending)
   * - R24 (moderate)
     - the sense amplifier's balance was tuned on an extraction artifact
     - belongs to the issue that draws the periphery
     - sense_margin's offset at typ and slow with no mismatch, on the redrawn amplifier
     - not yet shown
   * - R25 (found after this review)
     - a power-down entered from an access drew 530 uA at fast (PD0) as VDDP decayed through mid-rail
     - ISO holds the output latch's SO_N gate (a NOR2)
     - row standby_after_access
     - shown: 2.34 uA at fast (run PD2)
