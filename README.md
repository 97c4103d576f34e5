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
 [header] VDD -> VDDP (+ VDDP decap)           [qlatch x16, VDD: isolated SR latch]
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

- **C**: `.ci/run` on a clean clone at the commit "Datasheet: drawn column and pin clock
  gate; review table filled where the runs are in" (2026-12-25), which runs `signoff
  run` on signoff/column.toml and signoff/sevnblram.toml. The macro, column and
  sense-margin benches simulate the extracted column.
- **MC**: the `signoff sim` commands of `make mc SAMPLES=300`, run one at a time (seeds 1
  to 300 a corner): the schematic bitcell benches and the sense-margin bench on the
  extracted column.
- **X**: `make crossings`, one nominal run of each short bench at each crossing corner.
- **m3**: `signoff sim signoff/sevnblram.toml macro --corner typ,slow` on the extracted
  column, before the sense amplifier's last change; it gave the end-of-write wave.

`make macro` (the full march at typ on the extracted column) was started but stopped
unfinished so that run C had the machine; it is on signoff/pending.

The specification's rows and the project's own rows are given in the next table at
every corner that they are judged at (run C).

| Row | Limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| bit_errors, every storage node and Q pin at every cycle end (macro, extracted column) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to the last Q bit (ns, extracted column) | <= 4.0 (stretch 3.0) | 1.80 | **2.91** | 1.27 | 2.29 | 1.56 |
| NBL depth in the macro, deepest / shallowest write (mV, extracted) | -250 .. -100 | -142.6 / -126.9 | -123.0 / **-116.0** | -147.1 / -129.1 | -136.6 / -122.7 | -146.1 / -136.3 |
| wake, PD edge to the first valid read (ns) | <= 50 at slow | 36.7 | **37.8** | 36.2 | 37.2 | 36.5 |
| standby current, asleep, clock running (uA): total (clock / leakage) | <= 10 at fast | 0.081 | 0.035 | **2.09 (0.043 / 2.045)** | 0.047 | 0.398 |
| active power, write and read alternating at 100 MHz (mW) | <= 0.5 at typ | **0.609 (missed)** | 0.478 | 0.787 | 0.489 | 0.751 |
| energy a read / a write cycle (pJ) | - | 5.76 / 6.41 | 4.54 / 5.01 | 7.45 / 8.27 | 4.64 / 5.14 | 7.11 / 7.91 |
| VDDP droop in the active window (%) | budget 3 | 5.5 | 4.7 | 5.9 | 4.7 | 6.0 |
| highest unselected word line over the pattern (mV, project row) | <= 100 | 28.3 | 24.4 | **36.3** | 27.8 | 31.1 |
| reset into an access: highest other word line (mV, project row) | <= 100 | 5.0 | 3.8 | **6.9** | 4.8 | 5.6 |
| reset into an access: address cleared after the word line is down (ns, project row) | > 0 | 1.06 | 1.37 | **0.92** | 1.18 | 1.01 |
| column: NBL depth, deepest / shallowest (mV, extracted) | -250 .. -100 | -145.5 / -142.9 | -138.9 / -134.4 | -148.6 / -144.0 | -135.5 / **-130.1** | -159.8 / -155.3 |
| column: bit errors in four reads (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| column: written bit-line while KICK is high (mV, project row) | <= 100 | 11.4 | 5.4 | **19.6** | 19.1 | 16.1 |
| column: CLKG to SO (ns) / split at SAE (mV) | - | 1.10 / 205 | 1.80 / 158 | 0.77 / 202 | 1.40 / 121 | 0.95 / 258 |

Bold figures are the worst corner of each row. The macro rows simulate all 16 columns
extracted from the drawn slice, with the row decoder, timers, header, output latches and
synthesised control logic from their netlists; signoff's own table calls them "met on
the schematic" because those blocks have no layout yet. The column rows come from
signoff/column.toml (kind analog), which passes DRC, LVS and its rows: SIGNOFF PASS in
run C. The macro configuration ends SIGNOFF OPEN: active power is missed (0.609 mW at
typ, three attempts in doc/design-notes.md, note 7) and the model and sequencer rows
are not built yet, all on signoff/pending. The read access meets the 4.0 ns row and
the 3.0 ns stretch at every corner; at slow it is 2.91 ns against the 2.6 ns target of
the design review (section 9).

## 3. Mismatch

The mismatch rows run with 50 samples in CI (run C) and with 300 samples outside it
(run MC). Figures are mean - k sigma with the sample sigma.

| Figure (mV) | Row | Corner | Run | n | mean | sigma | mean - 3 sigma | mean - 4.5 sigma | mean - 6 sigma |
|---|---|---|---|---|---|---|---|---|---|
| read SNM | mean - 3 sigma >= 60 at fast | fast | C | 50 | 183.33 | 10.28 | **152.49** | | |
| read SNM | | fast | MC | 300 | 182.45 | 10.11 | 152.12 | 136.96 | 121.80 |
| read SNM | | fs | MC | 300 | 189.68 | 10.02 | 159.63 | 144.60 | 129.58 |
| hold SNM | - | fast | MC | 300 | 449.80 | 8.81 | 423.37 | 410.16 | 396.95 |
| write margin, with assist | mean - 3 sigma >= 50 at slow | slow | C | 50 | 326.35 | 21.36 | **262.28** | | |
| write margin, with assist | | slow | MC | 300 | 321.35 | 19.48 | 262.92 | 233.70 | 204.49 |
| write margin, with assist | | sf | MC | 300 | 300.18 | 19.41 | 241.94 | 212.82 | 183.70 |
| write trip point, without assist | - | slow | MC | 300 | 302.77 | 20.44 | 241.44 | 210.77 | 180.11 |
| write trip point, without assist | - | sf | MC | 300 | 294.07 | 20.12 | 233.71 | 203.53 | 173.34 |
| sense margin | mean - 3 sigma >= 30 at slow (project row) | slow | C | 50 | 125.89 | 22.38 | **58.75** | 25.18 | |
| sense margin | | slow | MC | 300 | 128.40 | 24.17 | 55.90 | 19.65 | -16.60 |
| sense margin | | sf | MC | 299 | 91.88 | 22.01 | 25.85 | -7.16 | -40.17 |
| split at SAE | | slow | MC | 300 | 137.87 | 20.32 | 76.92 | 46.44 | 15.96 |
| split at SAE | | sf | MC | 299 | 105.11 | 17.71 | 51.97 | 25.40 | -1.17 |
| sense amplifier offset | | slow | MC | 300 | 9.47 | 14.57 |  |  |  |
| sense amplifier offset | | sf | MC | 299 | 13.24 | 14.29 |  |  |  |

The 300-sample write-margin runs (seeds 1 to 300) were made before the bench took the
extracted bit-line wire (8.7 fF in place of the 5 fF estimate) and before the
nbl_timer's replica was sized from the extracted column; the write trip point is read
with the bit-line forced and depends on neither, and the held depth adds only -6 to -19
mV on average. The 300-sample sense-margin run gives mean - 4.5 sigma of 19.65 mV at
slow and -7.16 mV at sf, against the design target of 0, and mean - 3 sigma of 25.85 mV
at sf, under the 30 mV of the slow row: the split at SAE at sf is too small
(signoff/pending). At sf, sample 27 stopped with "timestep too small" at the VDD node in
the offset search, so sf has 299 samples. The sense amplifier's mean offset of 10 mV is
the drawn amplifier's own (the sense nodes are not wired alike, design notes, note 29).

## 4. Crossings

Each block's shortest bench was run once at the crossing corners that the
specification's ranges allow (run X, no mismatch). Every row is met at every crossing.

The crossing corners are: slow and cold (ss, 1.08 V, -40 C), slow and hot (ss, 1.08 V,
85 C), fast and hot at low supply (ff, 1.08 V, 85 C), fast and cold at high supply (ff,
1.32 V, -40 C), and passives against transistors (worst-case resistors and capacitors
with ff, 1.32 V, 85 C; best-case with ss, 1.08 V, -40 C). Every other corner uses typical
passives.

| Figure | Limit | ss cold | ss hot | ff hot 1.08 V | ff cold 1.32 V | wcs passives, ff | bcs passives, ss |
|---|---|---|---|---|---|---|---|
| read SNM, nominal (mV) | mean - 3 sigma >= 60 | 249.8 | 224.5 | 173.1 | 239.0 | 193.3 | 249.8 |
| write margin, nominal (mV) | mean - 3 sigma >= 50 | 326.6 | 383.6 | 441.2 | 512.4 | 557.8 | 324.6 |
| write trip point without assist (mV) | - | 303.6 | 355.3 | 431.3 | 512.4 | 557.8 | 303.6 |
| sense margin: split / offset (mV) | margin mean - 3 sigma >= 30 | 139.9 / 9.4 | 142.8 / 9.3 | 155.7 / 9.2 | 222.6 / 11.1 | 200.4 / 10.0 | 139.9 / 9.4 |
| reset into an access: other word line (mV) | <= 100 | 3.8 | 4.1 | 5.3 | 6.2 | 6.9 | 3.8 |
| reset into an access: address after word line (ns) | > 0 | 1.37 | 1.62 | 1.19 | 0.72 | 0.92 | 1.37 |
| column NBL depth, deepest / shallowest (mV) | -250 .. -100 | -129.4 / -126.6 | -135.6 / -134.8 | -130.8 / -128.0 | -166.3 / -160.8 | -165.4 / -161.8 | -123.2 / -119.6 |
| column read, CLKG to SO (ns) | - | 1.80 | 1.79 | 1.10 | 0.71 | 0.77 | 1.80 |
| column split at SAE (mV) | - | 157.7 | 157.5 | 163.2 | 227.8 | 202.3 | 157.7 |
| column bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| written bit-line when KICK is high (mV) | <= 100 | 5.5 | 6.8 | 19.2 | 17.2 | 19.5 | 5.4 |

The sense-margin and column runs simulate the extracted column; the SNM, write-margin and
reset runs are schematic benches. A nominal run has no mismatch, so the sense margin's
offset here is the drawn amplifier's own (design notes, note 29); the mismatch rows are
judged on their 50- and 300-sample runs in section 3. No block stopped working and no
row was missed at a crossing, so no crossing was added as a row.

## 5. Layout

The column slice is drawn on a 4.80 um pitch (5.28 um with the NWell overhang) and is 55.97 um tall (295.5 um2, run C). It
holds 16 bitcells mirrored in pairs, the precharge, the write driver with its kit MIM
capacitor, and the sense amplifier, whose cross-coupled pairs are interdigitated with
a dummy at each end. doc/column_layout.png shows it.

The layout checks of run C are listed in the next table.

| Check | Result | Limit |
|---|---|---|
| kit DRC (KLayout deck), antennas aside | 0 errors | 0 |
| LVS (Magic extraction, netgen) | match | match |
| LU.b: farthest N+ outside a well from a substrate tie (layout/rules.py) | 10.02 um | 20 um |
| wide Metal1: space beside a line wider than 0.3 um (layout/rules.py) | 0.255 um | 0.22 um |
| wide Metal5: space beside a line wider than 0.39 um (layout/rules.py) | 0.25 um | 0.24 um |
| planted layout fault (a missing VDDP strap) | caught by LVS | caught |
| planted circuit fault (KICK driver inverted) | caught by kick_timing | caught |

The extracted column carries 127.0 fF of wiring capacitance (run C). Per slice, a
bit-line carries 8.7 fF of wire, a word line 2.1 fF and SAE 8.8 fF (scripts/net_caps.py),
so across the macro's 16 slices a word line has about 34 fF of wire and SAE about
140 fF.

## 6. Plots

- doc/read_timing_slow.png: CLKG, WLEN, the bit-lines and SAE in a read at slow
  (design review R16), from a macro run of the first 152 ns on the schematic column
  before the sense amplifier's last change (note 22 of doc/design-notes.md).
- doc/column_rw_slow.png: a write (bit-line, NBL, KICK) and a read (bit-lines, SAE,
  SO) of the extracted column at slow.
- doc/typ_write_end.png: the end of a write at typ on the extracted column: word line
  down, WLOFF, then precharge (design review R9).
- doc/butterfly_fast.png: the bitcell's read and hold butterflies at fast.
- doc/column_layout.png: the drawn column slice.
- doc/slow_e3.png: E2's forced precharge and the first read after a wake at slow, from
  the first cut (design review R8); not redrawn since.

## 7. Bench and CI cost

The macro bench runs 35 cycles of 10 ns. In run C it took 5134 accepted points at typ
(147 a cycle) and 16.7 CPU-minutes of ngspice analysis, 15.2 to 16.8 at the other
corners, with the five corners and the other benches sharing 8 cores. The deck runs at
reltol=2e-4: at the default tolerance the runs took about 75 points a cycle and 10
minutes, but stepped over the kick's 50 ps spike (the shallowest write read -89 mV at
slow, which misses the NBL row) and stopped at slow with "timestep too small" at the
VDD pin; nothing else removed that stop at every corner (doc/design-notes.md, notes 26,
31 and 32). The 2e-4 setting kept the NBL depth within 5.3 mV of a reltol=1e-4 run on a
152 ns excerpt at typ; it was not compared at the other corners.

Run C, `.ci/run` on a clean clone with an empty HOME, took 25.4 minutes wall on this
8-core machine and 165.9 core-minutes (9925.6 s user and 31.1 s system, /usr/bin/time),
ending SIGNOFF PASS for the column and SIGNOFF OPEN for the macro. On a 2-core machine
that is about 83 minutes of the 120. A first clean-clone run at the same design shared
the machine with the mismatch and march runs: its macro benches passed signoff's
30-minute limit and it failed, so the CI run must have the machine to itself.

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

- Read access at slow is 2.91 ns on the extracted column against the review's 2.6 ns
  target (the 4.0 ns row and the 3.0 ns stretch are met). At slow CLKG is at half supply
  0.59 ns after CLK, the word line at 1.73 ns and SAE at about 1.9 ns; SAE to Q takes
  about 0.9 ns, of which the output latch on VDD is about 0.5 ns (OR isolation, NAND
  latch, output inverter). A faster latch and a shorter WLEN safety delay are the
  levers left.
- Macro bench cost: 16.7 CPU-minutes and 147 points a cycle at typ, against the bar of
  12 minutes and the budget of about 80 points; the whole CI run is 165.9 core-minutes
  against 150. The cause is the tolerance that the kick and the wake need (section 7).
- Active power at typ is 0.609 mW against the 0.5 mW row (on signoff/pending) and the
  0.35 mW budget; the extracted column's wires added about 0.05 mW to the first cut's
  0.529 mW.
- VDDP droop is 4.7 to 6.0 % against 3 %.
- NBL depth: -116 to -147 mV in the macro and -130 to -160 mV in the column bench, inside
  the -100 to -250 mV row but short of the -150 to -190 mV budget at most corners,
  because the drawn bit-line carries 8.7 fF of wire.
- Split at SAE at sf is 121 mV in the column bench, under the budget's 156 mV (30 %
  over 120 mV), and the sense margin at sf is 25.85 mV mean - 3 sigma over 299 samples,
  under the 30 mV that the row asks at slow (signoff/pending). The SAE replica must be
  tuned for sf as well.
- Bench costs in CI against architecture.md "CI time": write_margin about 16 CPU-minutes
  for 50 samples against 15, sense_margin about 17 against 10.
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
