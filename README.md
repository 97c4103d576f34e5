# sevnblram

A 16-word x 16-bit single-port 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices), the
descriptor and flow-table buffer of an optical-link controller. It reads within 4 ns of
the clock edge, writes at 1.08 V under mismatch with a capacitively coupled negative
bit-line (NBL), and sleeps with its data kept: the array and the always-on logic stay on
VDD while the periphery sits behind a staged PMOS header. Supply 1.08 to 1.32 V,
-40 to 85 C, 100 MHz.

Every block is transistors. One column slice (16 bitcells, precharge, write driver and
sense amplifier) is drawn by layout/column.py, passes the kit's DRC and LVS, and is
extracted with its wiring capacitance; the macro bench, the sense-margin bench and the
column's own bench simulate that extracted column, so the figures marked "extracted"
below carry the drawn bit-lines, word lines and control lines. The control logic is
simulated from its routed netlist with its wire loads, and the row decoder, timers,
header and output latches from their schematics.

## 1. Block diagram

```
 CLK RST_N PD EN WE A[3:0] D[15:0]                               Q[15:0] READY
   |                                                                ^
 [ctrl, VDD: pin clock gate, clock-gated input registers, sequencer] |
   | A_q D_q ACC RD WR CLKG | HDR1_N HDR2_N CLAMP PCH_FORCE ISO       |
   v                                                                |
 [header] VDD -> VDDP (+ VDDP decap)           [qlatch x16, VDD: isolated latch]
 [rowdec: WL timing, done latch, predecode, NAND-INV drivers | clamps] ^ SO SO_N
   | WL[15:0]  PCH_N         WLEN WLOFF     WLREQ   ^ SAE           |
   |                  [wctl: WWLEN WWLOFF]  [sae_timer: replica row] |
   v                          v                        v SAE        |
 [column x16 (drawn): 16 bitcell | precharge | wdrv + NBL cap | senseamp]
   ^ KICK
 [nbl_timer: replica bit-line, from WWLEN]                          (VDDP)
```

One block a file in cells/ (bitcell, rowdec, precharge, wdrv, wctl, nbl_timer,
senseamp, sae_timer, qlatch, header, column, sevnblram). The control logic is
rtl/sevnblram_ctrl.sv, placed and routed on kit cells by the kit's OpenROAD flow
(flow/) and written with its wire loads as SPICE into build/ctrl/ for the decks. Ports,
protocol and timing are in doc/datasheet.md.

## 2. Results

Every figure below names the run that made it. The runs use fixed seeds (seed 1 for the
nominal runs, seeds 1 to N for N mismatch samples) and the corners of the locked limits:
typ = tt 1.2 V 27 C, slow = ss 1.08 V -40 C with worst-case passives, fast = ff 1.32 V
85 C with best-case passives, sf and fs = the skews at the slow and fast supply and
temperature.

- **K**: `.ci/run` on a clean clone at the commit "Output latch: ISO holds its gate on
  SO_N; the macro bench's held power-down in paced steps" (2026-12-27), the last change
  to a circuit or bench, with the machine to itself: SIGNOFF PASS for the column and
  SIGNOFF OPEN for the macro, with only the two active-power rows open, and both planted
  faults of each configuration caught. Its macro figures equal run PD2's.
- **I**: `.ci/run` on a clean clone at the commit "Read-path decks: 1 pS to ground at every
  node and the supplies node-set at VDD in the sense-margin bench, after operating
  points that went to NaN" (2026-12-26), the last change to a circuit, layout or logic,
  with the machine to itself. It runs `signoff run` on
  signoff/column.toml and signoff/sevnblram.toml. The macro, column, sense-margin and
  model benches simulate the extracted column, and every deck that holds the control
  logic simulates its routed netlist with wire loads.
- **EN0** and **EN1**: `make energy` (section 2, "Energy by block") on the design before
  this issue's changes (the cells and benches of run H, with the energy bench added) and
  on the design of run I.
- **SM2**: `signoff sim signoff/sevnblram.toml sense_margin --corner slow --samples 50`
  at the final commit, whose only change to a bench after run I is the sense-margin
  bench's operating-point options (design notes, note 65).
- **DU**: `make duty DUTY=0.4` and `DUTY=0.6` at slow and fast, on the design of run I
  (the CI pattern with the clock high for 4 and 6 ns of the 10).
- **PD0**, **PD1** and **PD2**: `signoff sim signoff/sevnblram.toml macro --corner C`, one
  corner a run, on the macro bench that ends in a 5 us power-down entered right after a
  read. PD0 at fast on the output latch of run I, with the bench's hard 1 ns step limit
  (the commit "Macro bench: a 5 us power-down entered right after a read, and its
  row"); PD1 at the five corners with the mended latch on the same bench; PD2 at the five
  corners on the final design and bench, whose step limit is paced (design notes, note
  67). The macro rows below come from PD2.
- **G**: `.ci/run` on a clean clone at the commit "Reset bench: step limit 0.1 ns in
  place of the print step's 10 ps; design note 57" (2026-12-26), before this issue's
  changes. The tables of sections 3 to 5 that name it, and runs H, F and E below, were
  made on the design before the self-timed read word line and the clock-gated registers.
- **H**: `.ci/run` on a clean clone at the commit "Sequencer runner: one helper reads
  the closing line and the named figures of both logs" (2026-12-26), with the machine to
  itself: the same verdicts and every figure of the tables equal to G's, 162.2
  core-minutes (9666.3 s user, 64.9 s system) in 26.5 minutes. Later commits change
  documents only.
- **F**: the same at the commit before G, whose reset bench still stepped at 10 ps
  (design notes, note 57). Its figures are G's except for the reset rows (within 0.7 mV
  and 32 ps); its cost was 196.3 core-minutes, with `make model` running beside it.
- **E**: `.ci/run` on a clean clone before the flow, at the commit "Pending: active power
  and CI cost rows with run D's figures" (2026-12-25), with the control logic
  synthesised by Yosys without a clock tree or wire loads. It is kept for comparison.
- **MS**: `make model VDD=1.08 TEMP=-40` at the commit "Model: CLK to CLKG through the
  routed control logic in make model's access time" (section 5).
- **M2**: `make macro`, the full march (86 cycles: the checkerboard and its inverse
  written to and read from every word, with both sleeps and wakes) at typ on the
  extracted column, at the commit "Design notes 40 and 41: read timing". It has the final
  read path but predates the sense amplifier's rewiring and the bench's step control.
- **SM**: `signoff sim signoff/sevnblram.toml sense_margin --corner slow,sf --samples 50`
  on the final read path and drawn amplifier, with the offset search still at
  reltol=1e-4.
- **MC**: the `signoff sim` commands of `make mc SAMPLES=300`, run one at a time (seeds 1
  to 300 a corner): the schematic bitcell benches and the sense-margin bench on the
  extracted column. The sense-margin runs of MC predate the read-path retiming and the
  amplifier's rewiring and were not run again.
- **X**: `make crossings` before the read-path retiming: its snm and write_margin runs,
  whose blocks have not changed since.
- **X2**: the reset_access, sense_margin and column_rw runs of `make crossings` on the
  final read path and drawn amplifier.
- **m3**: `signoff sim signoff/sevnblram.toml macro --corner typ,slow` on the extracted
  column, before the sense amplifier's last change; it gave the end-of-write wave.

The specification's rows and the project's own rows are given in the next table at
every corner that they are judged at (run K, on the final design; its macro rows equal
run PD2's).

| Row | Limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| bit_errors, every storage node and Q pin at every cycle end (macro, extracted column) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to the last Q bit (ns, extracted column) | <= 4.0 (stretch 3.0) | 1.62 | **2.59** | 1.16 | 2.03 | 1.43 |
| NBL depth in the macro, deepest / shallowest write (mV, extracted) | -250 .. -100 | -142.5 / -130.1 | -141.1 / -133.3 | -146.9 / -138.4 | **-134.0 / -126.2** | -154.3 / -148.1 |
| wake, PD edge to the first valid read (ns), PD falling at the falling edge of CLK, 5 ns before E0; up to half a period more when PD falls earlier in the cycle | <= 50 at slow | 36.6 | **37.6** | 36.1 | 37.0 | 36.4 |
| standby current, asleep, clock running (uA): total (clock / leakage) | <= 10 at fast | 0.095 (0.040 / 0.056) | 0.053 (0.039 / 0.014) | **2.366 (0.043 / 2.324)** | 0.051 (0.031 / 0.020) | 0.450 (0.042 / 0.409) |
| power-down entered right after a read: highest 1 us mean of the VDD current from 0.5 us after S2 over 5 us (uA, project row) | <= 10 at fast | 0.045 | 0.006 | **2.337** | 0.012 | 0.391 |
| active power, write and read alternating at 100 MHz (mW) | <= 0.5 at typ | **0.559** | 0.434 | 0.723 | 0.446 | 0.691 |
| energy a read / a write / an idle cycle (pJ) | - | 4.11 / 7.06 / 0.86 | 3.21 / 5.45 / 0.66 | 5.35 / 9.10 / 1.16 | 3.27 / 5.64 / 0.69 | 5.12 / 8.68 / 1.06 |
| WLEN pulses wrong, cycles of the pattern (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| VDDP droop in the active window (%) | budget 3 | 7.4 | 6.8 | 8.1 | 6.6 | 8.0 |
| highest unselected word line over the pattern (mV, project row) | <= 100 | 10.9 | 11.6 | **15.8** | 11.6 | 12.3 |
| reset into an access: highest other word line (mV, project row) | <= 100 | 1.9 | 1.8 | **2.6** | 2.1 | 1.9 |
| reset into an access: address cleared after the word line is down (ns, project row) | > 0 | 0.96 | 1.17 | **0.81** | 1.03 | 0.90 |
| column: NBL depth, deepest / shallowest (mV, extracted) | -250 .. -100 | -142.3 / -124.8 | -139.8 / -133.9 | **-145.1 / -113.3** | -129.6 / -118.7 | -153.3 / -130.3 |
| column: bit errors in four reads (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| column: written bit-line while KICK is high (mV, project row) | <= 100 | 25.0 | 14.9 | **45.4** | 26.7 | 29.6 |
| column: CLKG to SO (ns) / smallest split at SAE (mV) | - | 1.03 / 318 | 1.65 / 289 | 0.73 / 305 | 1.28 / 247 | 0.89 / 365 |

Bold figures are the worst corner of each row. The macro rows simulate all 16 columns
extracted from the drawn slice, the control logic from its routed netlist with wire
loads, and the row decoder, timers, header and output latches from their schematics;
signoff's own table calls them "met on the schematic" because those blocks have no
layout. The column rows come from signoff/column.toml (kind analog), which passes DRC,
LVS, its rows and its planted faults: SIGNOFF PASS in run K. The macro configuration
ends SIGNOFF OPEN. Active power is 0.559 mW at typ (run PD2; 0.558 in runs I and PD1)
against the 0.5 mW row and the project's 0.40 mW target (both on signoff/pending,
attempts in doc/design-notes.md, note 7 and notes 58 to 64), down from 0.653 mW in run G. The sense-margin row gives 163.7 mV at mean - 3 sigma over its 50 samples at slow (run K; in run I 4 of them had stopped in operating points that went to NaN, design notes, note 65). Every other row, including
the model's, the sequencer's and the new WLEN pulse count, is met at every corner, and
both planted faults are caught. The read access meets the 4.0 ns row, the 3.0 ns
stretch and the design review's 2.6 ns target at slow (2.59 ns, run PD2). A read ends with its
word line cut at SAE (design notes, note 60), and every idle cycle in RUN has no WLEN
pulse at any corner, nor at 40 and 60 % clock duty at slow and fast (run DU: 0 wrong
bits, 0 WLEN pulse errors, read access 2.58 ns at slow at both duties).

A power-down entered right after a read draws at most 2.34 uA at fast as a 1 us mean
(project row standby_after_access, run PD2). In the 5 us after S2, VDDP falls through
mid-rail only at fast (1.6 us after S2); at typ, slow, sf and fs it is still at 0.94 to 1.17 V at the window's end, so
there the row holds a VDDP above mid-rail; ISO holds the latch's gate on SO_N at any
VDDP (design notes, note 66).

Against run G, CLK to CLKG is about 0.03 ns longer through the new clock gate on CLKG,
and the read's word line and SAE come sooner; standby at fast fell from 2.52 to 2.40 uA
with the port and tree buffers gone. The energies of a read and an idle cycle fell by
31 % and 54 % at typ; a write's fell by 0.3 %.

### Energy by block

`make energy` (benches/energy.py) runs a 21-cycle pattern of its own at typ: reset and
wake, four write and read pairs at 100 MHz on rows 3, 12, 5 and 10 with data 0xA5A5 and
0x5A5A, so every data bit changes at every write, then idle cycles with EN = 0 and the
clock running. Every block of the top has a 0 V ammeter on each of its rails, and in the
extracted column each device on a rail is moved to the ammeter of the leaf it belongs
to, so the circuit is the one that CI simulates. A block's energy is the integral of v x
i over its rails from one rising clock edge to the next, the mean of three writes,
three reads and three idle cycles. The header's row is its loss. The blocks sum to the
pin within 0.01 %, and the same deck with the column left whole on its two rails agreed
within 0.09 % (run EN0, `--check`). The next table gives the energy before this issue's
changes (run EN0) and of the design of run I (run EN1), in pJ a cycle; the output latch
changed after it (design notes, note 66).

| Block | Write EN0 | Write EN1 | Read EN0 | Read EN1 | Idle EN0 | Idle EN1 |
|---|---|---|---|---|---|---|
| control logic (VDD) | 2.165 | 1.850 | 1.763 | 0.846 | 1.444 | 0.485 |
| header (loss) | 0.094 | 0.124 | 0.057 | 0.034 | 0.001 | 0.001 |
| row decoder (VDDP, clamps on VDD) | 1.096 | 0.819 | 1.018 | 0.767 | 0.285 | 0.237 |
| nbl_timer | 0.364 | 0.363 | 0.003 | 0.002 | 0.000 | 0.000 |
| sae_timer | 0.006 | 0.006 | 0.897 | 0.960 | 0.000 | 0.000 |
| wctl | - | 0.330 | - | 0.010 | - | 0.000 |
| bitcells x256 (VDD) | 0.023 | 0.046 | 0.000 | 0.000 | 0.000 | 0.000 |
| precharge x16 | 0.490 | 0.562 | 0.622 | 0.558 | 0.001 | 0.001 |
| write drivers x16 | 2.588 | 2.512 | 0.531 | 0.055 | 0.000 | 0.000 |
| sense amplifiers x16 | 0.120 | 0.197 | 0.361 | 0.310 | 0.000 | 0.000 |
| output latches x16 (VDD) | 0.000 | 0.000 | 0.468 | 0.460 | 0.000 | 0.000 |
| column wire and unmatched devices | -0.005 | -0.005 | 0.005 | 0.005 | 0.000 | 0.000 |
| total at the pin | 6.940 | 6.802 | 5.725 | 4.006 | 1.732 | 0.724 |
| active power, mean of a write and a read (mW) | 0.633 | 0.540 | | | | |

A read now costs 30 % less: the control logic clocks only the registers that load, the
write drivers hold still, and the word line ends at SAE. The read's precharge fell less
than planned, because the split at SAE was raised to 270 mV at slow for read access
(design notes, notes 59 and 60), so the low bit-line still swings about 0.7 V at typ
(0.46 to 0.49 V at its lowest in the macro's reads, run I). The
write is almost where it was. Its largest part is the 16 drawn write drivers (2.5 pJ:
window gates, the footer latch, and the footer and plate buffers onto the NBL capacitor),
which can shrink only with the column redrawn, and the control logic when all 16 data
bits change (1.85 pJ). wctl's 0.33 pJ is the write drivers' two window lines, which
the row decoder's WLEN and WLOFF buffers drove before. The macro bench's own pattern
gives a higher active power than this bench (section 2), because its writes and reads
use other rows and data.

## 3. Mismatch

The mismatch rows run with 50 samples in CI (runs I and G) and with 300 samples outside
it (run MC). Figures are mean - k sigma with the sample sigma. The bitcell rows do not
depend on this issue's changes (the read SNM of run I equals run G's).

| Figure (mV) | Row | Corner | Run | n | mean | sigma | mean - 3 sigma | mean - 4.5 sigma | mean - 6 sigma |
|---|---|---|---|---|---|---|---|---|---|
| read SNM | mean - 3 sigma >= 60 at fast | fast | I | 50 | 183.33 | 10.28 | **152.49** | | |
| read SNM | | fast | MC | 300 | 182.45 | 10.11 | 152.12 | 136.96 | 121.80 |
| read SNM | | fs | MC | 300 | 189.68 | 10.02 | 159.63 | 144.60 | 129.58 |
| hold SNM | - | fast | MC | 300 | 449.80 | 8.81 | 423.37 | 410.16 | 396.95 |
| write margin, with assist | mean - 3 sigma >= 50 at slow | slow | G | 50 | 326.35 | 21.36 | **262.28** | | |
| write margin, with assist | | slow | MC | 300 | 321.35 | 19.48 | 262.92 | 233.70 | 204.49 |
| write margin, with assist | | sf | MC | 300 | 300.18 | 19.41 | 241.94 | 212.82 | 183.70 |
| write trip point, without assist | - | slow | MC | 300 | 302.77 | 20.44 | 241.44 | 210.77 | 180.11 |
| write trip point, without assist | - | sf | MC | 300 | 294.07 | 20.12 | 233.71 | 203.53 | 173.34 |
| sense margin | mean - 3 sigma >= 30 at slow (project row) | slow | SM2 | 50 | 264.65 | 33.64 | **163.72** | 113.26 | 62.79 |
| split at SAE | | slow | SM2 | 50 | 264.34 | 29.94 | 174.51 | 129.59 | 84.67 |
| sense amplifier offset | | slow | SM2 | 50 | -0.31 | 12.87 | | | |
| sense margin, design of run G | | slow | G | 50 | 215.05 | 29.36 | 126.97 | 82.93 | 38.89 |
| sense margin | | slow | SM | 50 | 214.98 | 29.59 | 126.20 | 81.82 | 37.43 |
| sense margin | | sf | SM | 50 | 198.70 | 27.47 | 116.28 | 75.07 | 33.87 |
| split at SAE | | slow | SM | 50 | 214.07 | 23.42 | 143.81 | 108.67 | 73.54 |
| split at SAE | | sf | SM | 50 | 201.37 | 21.18 | 137.84 | 106.08 | 74.31 |
| sense amplifier offset | | slow | SM | 50 | -0.90 | 12.85 | | | |
| sense amplifier offset | | sf | SM | 50 | 2.67 | 12.86 | | | |
| sense margin, earlier design | | slow | MC | 300 | 128.40 | 24.17 | 55.90 | 19.65 | -16.60 |
| sense margin, earlier design | | sf | MC | 299 | 91.88 | 22.01 | 25.85 | -7.16 | -40.17 |

The 300-sample write-margin runs (seeds 1 to 300) were made before the bench took the
extracted bit-line wire (8.7 fF in place of the 5 fF estimate) and before the
nbl_timer's replica was sized from the extracted column; the write trip point is read
with the bit-line forced and depends on neither, and the held depth adds only -6 to -19
mV on average.

The sense margin is the split at SAE less the amplifier's offset on the same sample.
Run I's row is on the final design, whose split at slow was raised for the self-timed
word line (design notes, notes 59 and 60). Runs SM and MC, and the sf figures, were
made before it and were not repeated. With the read path of design note 40 and the
rewired amplifier (note 29) the margin was 116 mV or more at mean - 3 sigma at slow and
sf, and mean - 6 sigma was above 30 mV at both (run SM, 50 samples). The 300-sample sense-margin runs (run MC) were made on the
earlier design, whose split at sf was about 100 mV smaller and whose amplifier had 9 to
13 mV of drawn offset; they were not run again on the final design, so no 300-sample
figure of the sense margin stands for it.

## 4. Crossings

Each block's shortest bench was run once at the crossing corners that the
specification's ranges allow (runs X and X2, no mismatch). Every row is met at every
crossing. The runs predate this issue's read path, decoder and timers, and were not
repeated on them; the bitcell benches of run X do not depend on those blocks.

The crossing corners are: slow and cold (ss, 1.08 V, -40 C), slow and hot (ss, 1.08 V,
85 C), fast and hot at low supply (ff, 1.08 V, 85 C), fast and cold at high supply (ff,
1.32 V, -40 C), and passives against transistors (worst-case resistors and capacitors
with ff, 1.32 V, 85 C; best-case with ss, 1.08 V, -40 C). Every other corner uses typical
passives.

| Figure | Limit | ss cold | ss hot | ff hot 1.08 V | ff cold 1.32 V | wcs passives, ff | bcs passives, ss |
|---|---|---|---|---|---|---|---|
| read SNM, nominal (mV, X) | mean - 3 sigma >= 60 | 249.8 | 224.5 | 173.1 | 239.0 | 193.3 | 249.8 |
| write margin, nominal (mV, X) | mean - 3 sigma >= 50 | 326.6 | 383.6 | 441.2 | 512.4 | 557.8 | 324.6 |
| write trip point without assist (mV, X) | - | 303.6 | 355.3 | 431.3 | 512.4 | 557.8 | 303.6 |
| sense margin: split / offset (mV, X2) | margin mean - 3 sigma >= 30 | 212.6 / 0.26 | 202.0 / 0.13 | 230.8 / 1.77 | 301.4 / 0.80 | 275.2 / 1.16 | 212.7 / 0.26 |
| reset into an access: other word line (mV, X2) | <= 100 | 3.1 | 3.2 | 3.9 | 4.8 | 5.0 | 3.1 |
| reset into an access: address after word line (ns, X2) | > 0 | 1.33 | 1.58 | 1.16 | 0.70 | 0.89 | 1.33 |
| column NBL depth, deepest / shallowest (mV, X2) | -250 .. -100 | -134.2 / -126.3 | -136.9 / -134.9 | -136.3 / -128.8 | -163.7 / -154.1 | -166.9 / -165.3 | -127.1 / -120.0 |
| column read, CLKG to SO (ns, X2) | - | 1.66 | 1.64 | 1.01 | 0.66 | 0.71 | 1.66 |
| column split at SAE (mV, X2) | - | 212.4 | 201.6 | 222.5 | 289.0 | 262.6 | 212.4 |
| column bit errors (X2) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| written bit-line when KICK is high (mV, X2) | <= 100 | 4.9 | 7.8 | 19.8 | 22.1 | 22.4 | 6.1 |

The sense-margin and column runs simulate the extracted column; the SNM, write-margin and
reset runs are schematic benches. A nominal run has no mismatch, so the sense margin's
offset here is the drawn amplifier's own, under 2 mV since its rewiring (design notes,
note 29); the mismatch rows are judged on their 50- and 300-sample runs in section 3. No block stopped working and no
row was missed at a crossing, so no crossing was added as a row. The reset runs of X2
were made on the synthesised control netlist, before the flow, and were not repeated
on the routed one.

## 5. Error model

model/ predicts the macro's read time and bit-failure probability from block
simulations, as its equations read: column read time T = t_WL + t_SAE + t_SA(dV) +
t_out, with t_SAE from the sae_timer's own run (design review R5) and t_SA fitted over
16 sense amplifiers given splits of 30 to 480 mV; the split dV = I_read t_split / C_BL,
with C_BL measured on the extracted column; the read current's tail for 256 cells
through an equivalent gate voltage on the transfer curve of the pass gate and pull-down
in series (P. Royer, doctoral thesis on SRAM design beyond 22 nm, section 4.2.3); bit
failure Phi(-mu_WM/sigma_WM) + Phi(-mu_SNM/sigma_SNM) + P(dV < offset); and standby from
the cells' leakage. The bench `model` in signoff/sevnblram.toml simulates these blocks
at the corner and sample that signoff gives (64 bitcells a distribution, each its own
draw) and then a far-row read of the extracted column, and prints access_err_pct, the
difference in column read time (WLEN rising to Q at half supply).

In run K, on the final design, the model's access_err_pct was 1.71 to 4.18 % over the
five corners and two samples each, and 3.68 % at typ with no mismatch
(model_access_typ); run I, before the output latch's change, gave 2.15 to 4.91 % and
3.67 %. The table below, with its split and timing columns, is run G's, on
the design before this issue's changes.

The model's agreement with the extracted column is given in the next table (run G, two
mismatch samples a corner, and the project's one-run row model_access_typ).

| Corner | access_err_pct, sample 1 / 2 (%) | no mismatch (%) | model T (ns) | extracted T (ns) | model split / extracted split (mV) |
|---|---|---|---|---|---|
| typ | 3.65 / 4.20 | 4.22 (model_access_typ) | 0.666 to 0.668 | 0.640 to 0.643 | 258 to 264 / 238 to 266 |
| slow | 4.15 / 5.93 | - | 1.098 to 1.107 | 1.045 to 1.054 | 217 to 222 / 191 to 211 |
| fast | 2.96 / 3.17 | - | 0.458 to 0.458 | 0.444 to 0.445 | 286 to 290 / 265 to 279 |
| sf | 3.64 / 4.76 | - | 0.838 to 0.844 | 0.806 to 0.809 | 204 to 209 / 178 to 195 |
| fs | 3.49 / 3.82 | - | 0.573 to 0.574 | 0.552 to 0.554 | 308 to 312 / 287 to 303 |

The model reads 3 to 6 % slower than the extracted column at every corner, probably because it
holds each amplifier's split fixed while the real bit-line keeps falling until the
amplifier isolates it. The extracted read's split at SAE is 191 to 303 mV over the
corners, a partial discharge of the bit-line. The 11 model runs of run G took 11.3
minutes of wall time summed, about one minute a run.

In the CI bench the access time is printed from CLKG (access_clkg_ns). The control
logic's CLK to CLKG path is simulated only by `make model`, because the routed control
netlist costs 40 to 60 CPU-seconds a run, which would take a run past its 1.5
CPU-minutes. `make model VDD=1.08 TEMP=-40` gave the next table (run MS).

| VDD (V) | Access (ns) | WTP (mV) | Held NBL depth (mV) | Read SNM (mV) | P bit | P macro | P macro, no assist |
|---|---|---|---|---|---|---|---|
| 1.32 | 1.261 | 454.3 | -4.3 | 259.5 | 1.2e-67 | 2.9e-65 | 2.9e-65 |
| 1.26 | 1.391 | 424.1 | -5.4 | 250.1 | 3.4e-59 | 8.6e-57 | 8.6e-57 |
| 1.20 | 1.552 | 393.6 | -6.7 | 240.4 | 1.7e-52 | 4.2e-50 | 4.2e-50 |
| 1.14 | 1.758 | 363.1 | -9.0 | 230.6 | 6.6e-47 | 1.7e-44 | 1.7e-44 |
| 1.08 | 2.025 | 332.6 | -12.7 | 220.5 | 1.2e-41 | 3.0e-39 | 3.0e-39 |
| 1.02 | 2.381 | 302.2 | -17.9 | 209.9 | 3.5e-36 | 8.9e-34 | 8.9e-34 |
| 0.96 | 2.875 | 271.9 | -23.5 | 198.6 | 2.7e-31 | 6.9e-29 | 6.9e-29 |
| 0.90 | 3.585 | 241.7 | -29.7 | 186.1 | 5.6e-26 | 1.4e-23 | 1.4e-23 |
| 0.84 | 4.661 | 211.4 | -35.6 | 172.4 | 1.6e-22 | 4.0e-20 | 4.0e-20 |
| 0.78 | 6.399 | 181.0 | -41.3 | 157.5 | 5.4e-19 | 1.4e-16 | 2.6e-16 |
| 0.72 | 9.480 | 149.8 | -46.7 | 142.1 | 5.1e-16 | 1.3e-13 | 2.0e-11 |
| 0.66 | 15.634 | 117.1 | -50.9 | 126.7 | 1.2e-13 | 3.1e-11 | 5.2e-07 |
| 0.60 | 30.892 | 81.6 | -53.2 | 111.9 | 2.6e-10 | 6.8e-08 | 2.8e-03 |

Without the assist the macro failure probability reaches 1e-6 between 0.66 and 0.60 V,
where the write trip point alone fails. With the assist it is 6.8e-8 at 0.60 V and has
not reached 1e-6 when the sweep stops: at 0.54 V the model's read does not complete
within its transient, so `make model` ends there with an error. The access time
exceeds the 10 ns cycle below 0.72 V. From 0.84 V up the sense term dominates and
the assist changes nothing. Each row is the mean of two mismatch samples, so the
probabilities carry the scatter of two sigma estimates.

The planted circuit fault tests/faults/sa_tail_length.patch types the sense
amplifier's tail length as 1.3 um in the schematic; the drawn amplifier is unchanged.
The model's t_SA then grows and model_access_typ fails (run G).

## 6. Sequencer

The control logic (rtl/sevnblram_ctrl.sv) has a self-checking bench, a reset test and
the kit's ORFS flow. Their figures are given in the next table (run I).

| Figure | Value | Limit |
|---|---|---|
| seq_tb failures, in 2111188 checks (RTL in Verilator and routed netlist in Icarus) | 0 | 0 |
| seq_reset unknown outputs, in 12048 checks | 0 | 0 |
| worst setup slack, slow and fast, 5 % derate (ns) | 0.012 (slow) | >= 0 |
| worst hold slack, slow and fast, 5 % derate (ns) | 0.092 (fast) | >= 0 |
| worst clock-gating setup slack, slow / fast (ns, project rows) | 3.316 / 3.715 | >= 0 |
| worst clock-gating hold slack, slow / fast (ns, project rows) | 0.421 / 0.173 | >= 0 |
| routing violations | 0 | 0 |
| core area (um2) | 9434.9 | reported |
| planted logic fault clamp_early | caught by seq_bench | caught |

seq_tb (benches/seq/) runs the RTL in Verilator and the routed netlist in Icarus against
a reference model written from the protocol, through directed cases (every protocol case of
the plan: accesses only with READY, the access at S0, S1, S2, E0 to E3, PD at
each wake edge, PD falling in either phase of CLK, reset during a read, a write and a
wake, release with PD at 0 and 1) and 20000 random cycles at 40, 50 and 60 % duty with
a fixed seed. It checks every output after every edge, the gated clock's pulses and
runts, and that nothing toggles while the clock is stopped. seq_reset runs both views
in Icarus from power-up with every flop unknown and fails on any X or Z at an output.
The planted logic fault tests/faults/clamp_early.patch releases the clamps and
isolation at E1; the quick Icarus run passes with it and seq_tb catches it (run I). The
bench also checks the address and data registers' clock pulses against the reference
model, runts on all seven gated clocks, and that no sequencer clock pulses in RUN from
E4 on.

The flow (flow/, `make flow` by hand) is ORFS on the ihp-sg13g2 platform with CORNERS =
slow fast, a 5 % derate and a 1 ns allowance for the duty cycle. The pin gate is placed
as a fixed cell beside the CLK pin, and nothing else but the wake gate sits on CLK. The
registers load only when they must: A_q behind one kit clock gate (sg13g2_lgcp_1)
enabled by an accepted access, D_q behind four gates of four enabled by an accepted
write, and the sequencer's rising-edge flops behind two gates that pulse only when the
state moves, at E3 and during a reset release. RD, WR and ACC stay on CLKG, which leaves
through a clock gate of its own so that it stays aligned with the register clocks. The
clock nets are written in the RTL with at most eight loads each, so the flow's tree
builder is left out, and no port buffers are inserted. A_q, D_q, RD, WR and ACC must
change within 0 to 0.40 ns after CLKG at the port. Every clock gate's enable is timed
at slow and fast: the kit gates by their Liberty checks, the access AND gates by
OpenSTA's inferred clock-gating checks, and the pin gate by a check written in the SDC
(design review R20). `make ctrl` writes the routed netlist without fillers, with one
capacitor a net from the routed layout's extraction, as build/ctrl/sevnblram_ctrl.sp
for every deck (second review, case 3).

## 7. Layout

The column slice is drawn on a 4.80 um pitch (5.28 um with the NWell overhang) and is 55.97 um tall (295.5 um2, run I). It
holds 16 bitcells mirrored in pairs, the precharge, the write driver with its kit MIM
capacitor, and the sense amplifier, whose cross-coupled pairs are interdigitated with
a dummy at each end. doc/column_layout.png shows it.

The layout checks of run I are listed in the next table; the column's layout did not change since run G.

| Check | Result | Limit |
|---|---|---|
| kit DRC (KLayout deck), antennas aside | 0 errors | 0 |
| LVS (Magic extraction, netgen) | match | match |
| LU.b: farthest N+ outside a well from a substrate tie (layout/rules.py) | 10.02 um | 20 um |
| wide Metal1: space beside a line wider than 0.3 um (layout/rules.py) | 0.255 um | 0.22 um |
| wide Metal5: space beside a line wider than 0.39 um (layout/rules.py) | 0.25 um | 0.24 um |
| planted layout fault (a missing VDDP strap) | caught by LVS | caught |
| planted circuit fault (KICK driver inverted) | caught by kick_timing | caught |

The extracted column carries 127.4 fF of wiring capacitance (run G). Per slice, a
bit-line carries 8.7 fF of wire, a word line 2.1 fF and SAE 9.3 fF (scripts/net_caps.py),
so across the macro's 16 slices a word line has about 34 fF of wire and SAE about
148 fF.

The control logic is placed and routed by the flow in a core of 9434.9 um2 (about 100
by 94 um) with no routing violation (seq_flow, run G). The row decoder, timers, header
and output latches are not drawn.

## 8. Plots

- doc/timing_typ.png: the datasheet's timing diagram, writes and reads, a power-down and
  a wake at typ, from run I (doc/plot_timing.py).
- doc/read_timing_slow.png: CLK, CLKG, WLEN, column 0's bit-lines, SAE and Q0 in the read
  of row 15 at slow (design review R16), from run I (doc/plot_waves.py). CLKG crosses
  half VDD 0.66 ns after CLK with a 0.23 ns edge, WLEN rises at 1.38 ns, SAE fires at
  1.90 ns with 282 mV on the bit-lines, the word line and WLEN fall after it with the
  low bit-line near 0.48 V, and Q0 is valid at 2.56 ns.
- doc/column_rw_slow.png: a write (bit-line, NBL, KICK) and a read (bit-lines, SAE,
  SO) of the extracted column at slow, from run G.
- doc/typ_write_end.png: the end of a write at typ on the extracted column: word line
  down, WLOFF, then precharge (design review R9), from run G.
- doc/slow_e3.png: E2's forced precharge and the first read after a wake at slow (design
  review R8), from run I.
- doc/butterfly_fast.png: the bitcell's read and hold butterflies at fast.
- doc/column_layout.png: the drawn column slice.

## 9. Bench and CI cost

The macro bench runs 40 clocked cycles of 10 ns: the 35 of run G, two idle cycles in
RUN for the idle energy and the WLEN count, and S0 to S2 of a power-down entered right
after the last read, which it then holds for 5 us with the clock stopped at the pin. In
run K its five corners took 1178 to 1366 CPU-seconds of ngspice analysis each (105.7
CPU-minutes in all), against 1279 to 1490 (115.5 in all) in run I without the held
power-down, and 16.0 to 19.1 minutes a corner (87.7 in all) in run G. While the clock
runs a source that no node sees paces the steps to 1.3 ns at most; in the held
power-down the step grows to the tran's 20 ns limit, so its 5 us take 255 points.
Under run I's hard 1 ns limit they took 5086 points and about 5 to 7 CPU-minutes a
corner (run PD1; design notes, note 67). The bar is 12 minutes, and the budget about 80
points a cycle.

The deck runs at the default reltol with trtol=2.8 and a step limit keyed to the kick
(design notes, notes 44 and 45). The earlier "timestep too small" stops at the VDD pin
came from kit gates with no wire load switching rail to rail in a single long step;
trtol=2.8 bounds the step as reltol=4e-4 would and removed the stop at every corner. A
source that no circuit node sees oscillates while column 0's NBL is below -35 mV or its
footer or plate is between the rails, so the simulator takes 3 to 10 ps steps across
every kick. A reltol=1e-4 run of the first 152 ns (three writes, three reads, the
first sleep and wake) was the reference. With the limit on the kick alone, at all five
corners, the read access stayed within 0 to +2.5 % of it, the wake within 0.15 %, the
energies within 1.5 %, the word-line glitch within 2 mV and the standby current within
12 %, but the NBL depth moved by up to 41 mV. With the limit widened to the footer and
plate edges the depth came within 1.6 mV at typ and 7 mV at slow on the excerpt (the
other corners were not compared on it), and the deepest write of run E was within 3 mV
of the reference's at every corner (-149.5 against -149.4 mV at typ, -139.3 against
-137.0 at slow, -147.3 against -150.2 at fast, -135.8 against -135.8 at sf, -161.5
against -159.8 at fs). On the routed control netlist (run G) the deepest writes are
-149.1, -142.2, -147.9, -137.4 and -161.4 mV; the reference was not run again on it. The previous reltol=2e-4 deck had read the depth 15 to 20 mV
shallower than the reference and took 147 points a cycle.

Run K, `.ci/run` on a clean clone with an empty HOME and the machine to itself, took
32.6 minutes wall on this 8-core machine and 195.8 core-minutes (11667.7 s user and
81.7 s system, /usr/bin/time), and ended green (exit 0): SIGNOFF PASS for the column and
SIGNOFF OPEN for the macro, with only the two active-power rows open. That is over the
180 core-minute bar, and about 98 minutes on 2 cores of the 120.

Run I, `.ci/run` on a clean clone with an empty HOME and the machine to itself, took
45.8 minutes wall on this 8-core machine and 271.1 core-minutes (16165.3 s user and
101.2 s system, /usr/bin/time), ending SIGNOFF PASS for the column and SIGNOFF FAIL for
the macro (exit 2). Its sense-margin row failed: 4 of the 50 slow samples stopped in an
operating point (NaN at every node), which the final commit fixes (section 3, run SM2);
every other row was met or is on signoff/pending, and both planted faults of each
configuration were caught. Run I is over the 180 core-minute bar, and on a 2-core
machine it would take about 136 minutes of the 120, so a 2-core CI run would time out;
run J, `.ci/run` on a clean clone at the commit "Sense-margin bench: operating points start in gmin
stepping; README, datasheet, review table and plots from run I" (later commits change
documents and one helper's import only), ended green (exit 0): SIGNOFF PASS for the
column and SIGNOFF OPEN for the macro, with only the two active-power rows open. It
took 199.7 core-minutes (11901.7 s user, 77.3 s system) in 32.1 minutes wall: still
over the 180 bar, about 100 minutes on 2 cores of the 120. The first clean-clone run of this issue's design, one
commit earlier, took 232.7 core-minutes (13878.6 s user, 84.4 s system) in 37.4
minutes, with 33 of the 50 sense-margin samples stopped early by the operating-point
failure that the last commit fixed. Run G took 160.6 core-minutes and run H 162.2.

The growth is in two benches. The sense-margin bench's operating point needs gmin
stepping, and at some steps source stepping, at every one of its nine transients since
the read path changed: a sample takes about 1.5 to 1.8 CPU-minutes against about 0.4 in
run G, and no one block was found to cause it (the done latch, the skewed SAE driver and
the delay cells were each swapped back on a copy, and the first operating point still
needed gmin stepping). The macro bench grew by about 17 CPU-minutes over five corners,
8 % of it the two idle cycles.

The items of the plan's budget "CI time" in run I, from the run folders' times: macro
bench 115.5 CPU-minutes for five corners against 50, model about 14 for its 11
runs against 15, write_margin about 30 against 15, sense_margin about 78 against 10,
reset_access about 10 against 10, the flow about 1 in the build and 1 in seq_flow
against 10, the sequencer's bench and reset test about 0.5 against 1.

## 10. Set-up

Two commands: the main job, and the tests.

    make macro            # full march on the whole macro at typ (CORNER=slow|fast|sf|fs)
    make test             # builds everything, runs the unit tests, signoff run, prints signoff/pending

Other targets: `make column` (the column's GDS, the LU.b and wide-metal checks of
layout/rules.py, and `signoff run signoff/column.toml`), `make mc SAMPLES=300`
(mismatch at depth), `make crossings`, `make model VDD=1.08 TEMP=-40` (the error
model against supply), `make flow` (the control logic's flow by hand), `make seq-tb`
and `make seq-reset` (the sequencer's bench and reset test), `make tables` and `make
sizing` (sizing tables and scripts), `make ctrl` (the routed control netlist), `make
column-plot`, `make energy` (the energy of a write, a read and an idle cycle by block
at typ, section 2) and `make duty DUTY=0.4 CORNER=slow` (the CI pattern at another
clock duty).

Needs: the IHP SG13G2 kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME
with openroad and Yosys (with read_slang), ngspice 45, Verilator, Icarus Verilog,
KLayout, Python 3 with numpy, scipy, gdstk and pytest (.ci/run makes a venv; matplotlib
for the plot scripts), and **`signoff`**, the sign-off tool installed on the machine. `make test` runs `signoff run` on each configuration in signoff/. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## 11. Budgets not met

- CI cost: 195.8 core-minutes in run K (199.7 in run J, 271.1 in run I) against the 180 bar (signoff/pending), from the
  sense-margin bench's operating points and the macro bench (section 9). The macro bench
  itself took 22.8 CPU-minutes at its slowest corner in run K against the 12-minute bar
  and the budget of about 80 points a cycle. Three attempts on the macro bench are
  recorded: the reltol=2e-4 deck (notes 26 and 31), the step bound by trtol with a step
  limit at the kick (note 44), and the limit widened to the kick's footer and plate
  edges (note 45); the paced step of note 67 keeps the held power-down's 5 us cheap.
- Active power at typ is 0.559 mW (run PD2) against the 0.5 mW row and the project's 0.40 mW target
  (both on signoff/pending), and the plan's 0.35 mW budget. A read costs 4.11 pJ and a
  write 7.06 pJ at the pin (run PD2); the write drivers and the control logic hold most of a
  write (section 2, "Energy by block").
- VDDP droop is 6.6 to 8.1 % against 3 %, up from 4.7 to 6.0 % in run G: the row drivers'
  wider PMOS and the SAE driver's 44 um PMOS draw their edges from VDDP.
- NBL depth: -126.2 to -154.3 mV in the macro (run PD2) and -113.3 to -153.3 mV in the column bench (run K), inside the -100 to
  -250 mV row but short of the -150 to -190 mV budget, because the drawn bit-line
  carries 8.7 fF of wire and the window now opens one gate later (design notes, note 58).
- Standby at fast is 2.37 uA, and at most 2.34 uA as a 1 us mean in a power-down entered
  right after a read (run PD2), within the 3 uA budget.
- The write margin's held NBL depth is about -19 mV at slow, because the written cell
  has already flipped and refills the bit-line (doc/design-notes.md, note 11).

## 12. Files

cells/ (blocks), rtl/ (control logic), benches/ (ngspice decks, their measurement
scripts, the energy-by-block bench energy.py, the crossing configurations, and seq/ for the sequencer's bench and reset test), layout/ (the column's drawing scripts and
rule checks), sizing/ (tables, generated by sizing/tables.py, and sizing scripts),
model/ (the error model and its bench), flow/ (the control logic's ORFS flow),
scripts/ (routed netlist writer, flow figures, capacitance and mismatch statistics), signoff/
(configurations, copies of the locked limits, pending), tests/ (unit tests; cases/
written here, faults/ planted bugs), doc/ (datasheet, design notes, the review table
doc/design_review.rst, plots and their generators).
