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
below carry the drawn bit-lines, word lines and control lines. The row decoder, timers,
header, output latches and control logic are simulated from their schematics.

## 1. Block diagram

```
 CLK RST_N PD EN WE A[3:0] D[15:0]                               Q[15:0] READY
   |                                                                ^
 [ctrl, VDD: pin clock gate, input registers, wake-up sequencer]    |
   | A_q D_q ACC WR CLKG (kit buffers) | HDR1_N HDR2_N CLAMP PCH_FORCE ISO
   v                                                                |
 [header] VDD -> VDDP (+ VDDP decap)           [qlatch x16, VDD: isolated latch]
 [rowdec: WL timing, predecode, NAND-INV drivers | WL clamps]       ^ SO SO_N
   | WL[15:0]  WLEN  PCH_N  WLOFF                                   |
 [column x16 (drawn): 16 bitcell | precharge | wdrv + NBL cap | senseamp]
   ^ KICK                          ^ SAE
 [nbl_timer: replica bit-line]    [sae_timer: replica row driver]   (VDDP)
```

One block a file in cells/ (bitcell, rowdec, precharge, wdrv, nbl_timer, senseamp,
sae_timer, qlatch, header, column, sevnblram). The control logic is
rtl/sevnblram_ctrl.sv, mapped by Yosys onto kit cells and written as SPICE into
build/ctrl/ for the decks. Ports, protocol and timing are in doc/datasheet.md.

## 2. Results

Every figure below names the run that made it. The runs use fixed seeds (seed 1 for the
nominal runs, seeds 1 to N for N mismatch samples) and the corners of the locked limits:
typ = tt 1.2 V 27 C, slow = ss 1.08 V -40 C with worst-case passives, fast = ff 1.32 V
85 C with best-case passives, sf and fs = the skews at the slow and fast supply and
temperature.

- **E**: `.ci/run` on a clean clone at the commit "Pending: active power and CI cost
  rows with run D's figures" (2026-12-25), the last change to a circuit, bench, layout or
  script; later commits change documents and the reasons on signoff/pending only. It
  runs `signoff run` on signoff/column.toml and signoff/sevnblram.toml. The macro,
  column and sense-margin benches simulate the extracted column. (Run D, the clean-clone
  run before it, gave the same figures except for the reset bench, whose word-line
  wire changed in between.)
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
every corner that they are judged at (run E).

| Row | Limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| bit_errors, every storage node and Q pin at every cycle end (macro, extracted column) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to the last Q bit (ns, extracted column) | <= 4.0 (stretch 3.0) | 1.56 | **2.52** | 1.12 | 1.98 | 1.36 |
| NBL depth in the macro, deepest / shallowest write (mV, extracted) | -250 .. -100 | -149.5 / -145.6 | -139.3 / -133.7 | -147.3 / -139.9 | -135.8 / **-132.9** | -161.5 / -157.0 |
| wake, PD edge to the first valid read (ns) | <= 50 at slow | 36.5 | **37.5** | 36.1 | 37.0 | 36.3 |
| standby current, asleep, clock running (uA): total (clock / leakage) | <= 10 at fast | 0.085 | 0.046 | **2.03 (0.041 / 1.986)** | 0.053 | 0.406 |
| active power, write and read alternating at 100 MHz (mW) | <= 0.5 at typ | **0.605 (missed)** | 0.475 | 0.782 | 0.485 | 0.750 |
| energy a read / a write cycle (pJ) | - | 5.52 / 6.58 | 4.35 / 5.14 | 7.15 / 8.49 | 4.43 / 5.25 | 6.84 / 8.13 |
| VDDP droop in the active window (%) | budget 3 | 5.5 | 4.8 | 6.0 | 4.8 | 6.0 |
| highest unselected word line over the pattern (mV, project row) | <= 100 | 28.4 | 27.7 | **36.9** | 27.4 | 31.4 |
| reset into an access: highest other word line (mV, project row) | <= 100 | 3.9 | 3.1 | **5.0** | 3.7 | 4.2 |
| reset into an access: address cleared after the word line is down (ns, project row) | > 0 | 1.03 | 1.33 | **0.89** | 1.14 | 0.99 |
| column: NBL depth, deepest / shallowest (mV, extracted) | -250 .. -100 | -148.5 / -142.1 | -140.0 / -134.3 | -146.8 / -143.5 | -134.8 / **-130.1** | -162.1 / -155.4 |
| column: bit errors in four reads (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| column: written bit-line while KICK is high (mV, project row) | <= 100 | 10.9 | 6.1 | **25.3** | 13.7 | 19.9 |
| column: CLKG to SO (ns) / split at SAE (mV) | - | 1.01 / 249 | 1.66 / 212 | 0.71 / 263 | 1.28 / 197 | 0.88 / 288 |

Bold figures are the worst corner of each row. The macro rows simulate all 16 columns
extracted from the drawn slice, with the row decoder, timers, header, output latches and
synthesised control logic from their netlists; signoff's own table calls them "met on
the schematic" because those blocks have no layout yet. The column rows come from
signoff/column.toml (kind analog), which passes DRC, LVS and its rows: SIGNOFF PASS in
run E. The macro configuration ends SIGNOFF OPEN: active power is missed (0.605 mW at
typ, three attempts in doc/design-notes.md, note 7) and the model and sequencer rows
are not built yet, all on signoff/pending. The read access meets the 4.0 ns row, the
3.0 ns stretch and the design review's 2.6 ns target at slow (2.52 ns). The full march
(run M2) read every word back with 0 wrong bits at typ, with a read access of 1.55 ns.

## 3. Mismatch

The mismatch rows run with 50 samples in CI (run E) and with 300 samples outside it
(run MC). Figures are mean - k sigma with the sample sigma.

| Figure (mV) | Row | Corner | Run | n | mean | sigma | mean - 3 sigma | mean - 4.5 sigma | mean - 6 sigma |
|---|---|---|---|---|---|---|---|---|---|
| read SNM | mean - 3 sigma >= 60 at fast | fast | E | 50 | 183.33 | 10.28 | **152.49** | | |
| read SNM | | fast | MC | 300 | 182.45 | 10.11 | 152.12 | 136.96 | 121.80 |
| read SNM | | fs | MC | 300 | 189.68 | 10.02 | 159.63 | 144.60 | 129.58 |
| hold SNM | - | fast | MC | 300 | 449.80 | 8.81 | 423.37 | 410.16 | 396.95 |
| write margin, with assist | mean - 3 sigma >= 50 at slow | slow | E | 50 | 326.35 | 21.36 | **262.28** | | |
| write margin, with assist | | slow | MC | 300 | 321.35 | 19.48 | 262.92 | 233.70 | 204.49 |
| write margin, with assist | | sf | MC | 300 | 300.18 | 19.41 | 241.94 | 212.82 | 183.70 |
| write trip point, without assist | - | slow | MC | 300 | 302.77 | 20.44 | 241.44 | 210.77 | 180.11 |
| write trip point, without assist | - | sf | MC | 300 | 294.07 | 20.12 | 233.71 | 203.53 | 173.34 |
| sense margin | mean - 3 sigma >= 30 at slow (project row) | slow | E | 50 | 215.05 | 29.36 | **126.97** | 82.93 | 38.89 |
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
With the final read path (design notes, note 40) and the rewired amplifier (note 29) it
is 116 mV or more at mean - 3 sigma at slow and sf, and mean - 6 sigma is above 30 mV at
both (run SM, 50 samples). The 300-sample sense-margin runs (run MC) were made on the
earlier design, whose split at sf was about 100 mV smaller and whose amplifier had 9 to
13 mV of drawn offset; they were not run again on the final design, so no 300-sample
figure of the sense margin stands for it.

## 4. Crossings

Each block's shortest bench was run once at the crossing corners that the
specification's ranges allow (runs X and X2, no mismatch). Every row is met at every
crossing.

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
row was missed at a crossing, so no crossing was added as a row.

## 5. Layout

The column slice is drawn on a 4.80 um pitch (5.28 um with the NWell overhang) and is 55.97 um tall (295.5 um2, run E). It
holds 16 bitcells mirrored in pairs, the precharge, the write driver with its kit MIM
capacitor, and the sense amplifier, whose cross-coupled pairs are interdigitated with
a dummy at each end. doc/column_layout.png shows it.

The layout checks of run E are listed in the next table.

| Check | Result | Limit |
|---|---|---|
| kit DRC (KLayout deck), antennas aside | 0 errors | 0 |
| LVS (Magic extraction, netgen) | match | match |
| LU.b: farthest N+ outside a well from a substrate tie (layout/rules.py) | 10.02 um | 20 um |
| wide Metal1: space beside a line wider than 0.3 um (layout/rules.py) | 0.255 um | 0.22 um |
| wide Metal5: space beside a line wider than 0.39 um (layout/rules.py) | 0.25 um | 0.24 um |
| planted layout fault (a missing VDDP strap) | caught by LVS | caught |
| planted circuit fault (KICK driver inverted) | caught by kick_timing | caught |

The extracted column carries 127.4 fF of wiring capacitance (run E). Per slice, a
bit-line carries 8.7 fF of wire, a word line 2.1 fF and SAE 9.3 fF (scripts/net_caps.py),
so across the macro's 16 slices a word line has about 34 fF of wire and SAE about
148 fF.

## 6. Plots

- doc/read_timing_slow.png: CLK, CLKG, WLEN, column 0's bit-lines, SAE and Q0 in the read
  of row 15 at slow (design review R16), from run E. SAE fires with 217 mV on the
  bit-lines, 1.82 ns after CLK, and Q0 is valid at 2.51 ns.
- doc/column_rw_slow.png: a write (bit-line, NBL, KICK) and a read (bit-lines, SAE,
  SO) of the extracted column at slow, from run E.
- doc/typ_write_end.png: the end of a write at typ on the extracted column: word line
  down, WLOFF, then precharge (design review R9), from run E.
- doc/slow_e3.png: E2's forced precharge and the first read after a wake at slow (design
  review R8), from run E.
- doc/butterfly_fast.png: the bitcell's read and hold butterflies at fast.
- doc/column_layout.png: the drawn column slice.

## 7. Bench and CI cost

The macro bench runs 35 cycles of 10 ns. Run alone at typ (`/usr/bin/time signoff sim
signoff/sevnblram.toml macro --corner typ`, with the deck and circuits of run E) it took
14.0 CPU-minutes, 839 s of user and system time, with 4965 accepted points (142 a
cycle). In run E the five corners took 12.2 to 15.2 CPU-minutes of ngspice analysis and
4536 to 5488 points. The bar is 12 minutes, and the budget about 80 points a cycle.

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
other corners were not compared on it), and the deepest write of run E is within 3 mV
of the reference's at every corner (-149.5 against -149.4 mV at typ, -139.3 against
-137.0 at slow, -147.3 against -150.2 at fast, -135.8 against -135.8 at sf, -161.5
against -159.8 at fs). The previous reltol=2e-4 deck had read the depth 15 to 20 mV
shallower than the reference and took 147 points a cycle.

Run E, `.ci/run` on a clean clone with an empty HOME and the machine to itself, took
21.3 minutes wall on this 8-core machine and 142.2 core-minutes (8504.0 s user and 26.5
s system, /usr/bin/time), ending SIGNOFF PASS for the column and SIGNOFF OPEN for the
macro: within the 150 core-minute bar. On a 2-core machine that is about 71 minutes of
the 120. The CI run must have the machine to itself: a first clean-clone run of the
previous issue shared it with the mismatch and march runs, and its macro benches
passed signoff's 30-minute limit.

The items of architecture.md "CI time" were measured in run E, from the run folders'
times (ngspice's own time for the macro): macro bench 69.1 CPU-minutes for five corners
against 50, write_margin about 13 against 15, sense_margin about 18 against 10
(reltol=1e-4 for both reads, note 43), reset_access about 26 against 10, column_rw about
6 against 10. The reset bench fell from about 35 minutes in run D once its 512 separate
pass-gate loads became 16 lumped ones (note 47).

## 8. Set-up

Two commands: the main job, and the tests.

    make macro            # full march on the whole macro at typ (CORNER=slow|fast|sf|fs)
    make test             # builds everything, runs the unit tests, signoff run, prints signoff/pending

Other targets: `make column` (the column's GDS, the LU.b and wide-metal checks of
layout/rules.py, and `signoff run signoff/column.toml`), `make mc SAMPLES=300`
(mismatch at depth), `make crossings`, `make tables` and `make sizing` (sizing tables
and scripts), `make ctrl` (the control netlist), `make column-plot`.

Needs: the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Yosys (with read_slang),
Icarus Verilog, KLayout, Python 3 with numpy, scipy, gdstk and pytest (.ci/run makes a
venv; matplotlib for the plot scripts), and **`signoff`**, the sign-off tool installed
on the machine. `make test` runs `signoff run` on each configuration in signoff/. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending.

## 9. Budgets not met

- Macro bench cost: 14.0 CPU-minutes and 142 points a cycle at typ run alone, against
  the bar of 12 minutes and the budget of about 80 points (signoff/pending); the whole
  CI run meets its 150 core-minute bar (142.2). Three attempts are recorded: the
  reltol=2e-4 deck (notes 26 and 31, 16.7 minutes), the step bound by trtol with a step
  limit at the kick (note 44, 13.7 minutes, but the NBL depth up to 41 mV off), and the
  limit widened to the kick's footer and plate edges (note 45, the deck now). An idle
  cycle still costs 38 to 88 points, mostly breakpoint restarts at the clock edges.
- Active power at typ is 0.605 mW against the 0.5 mW row (on signoff/pending) and the
  0.35 mW budget; the extracted column's wires added about 0.05 mW to the first cut's
  0.529 mW, and the read-path retiming took off 0.004 mW.
- VDDP droop is 4.8 to 6.0 % against 3 %.
- NBL depth: -133 to -161 mV in the macro and -130 to -162 mV in the column bench, inside
  the -100 to -250 mV row but short of the -150 to -190 mV budget at most corners,
  because the drawn bit-line carries 8.7 fF of wire.
- Bench costs in CI against architecture.md "CI time" (section 7): the macro, the
  sense-margin and the reset benches are over their items; the whole run is within its
  bar.
- The write margin's held NBL depth is about -19 mV at slow, because the written cell
  has already flipped and refills the bit-line (doc/design-notes.md, note 11).

## 10. Files

cells/ (blocks), rtl/ (control logic), benches/ (ngspice decks, their measurement
scripts and the crossing configurations), layout/ (the column's drawing scripts and
rule checks), sizing/ (tables, generated by sizing/tables.py, and sizing scripts),
scripts/ (synthesis, netlist writer, capacitance and mismatch statistics), signoff/
(configurations, copies of the locked limits, pending), tests/ (unit tests; cases/
written here, faults/ planted bugs), doc/ (datasheet, design notes, the review table
doc/design_review.rst, plots and their generators).
