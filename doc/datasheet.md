# sevnblram datasheet

## 1. Description

sevnblram is a 16-word by 16-bit single-port synchronous SRAM hard macro on IHP SG13G2,
built from sg13_lv devices around a 6T bitcell. It reads within 4 ns of the clock edge,
writes at 1.08 V under mismatch with a capacitively coupled negative bit-line, and
keeps its data in power-down. One supply, VDD = 1.08 to 1.32 V, serves the array, the
control logic and the output latches. The periphery runs on VDDP, an internal rail
behind a staged PMOS header that is switched off in power-down. The macro is specified
from -40 to 85 C at a 100 MHz clock.

The column slice (16 bitcells, precharge, write driver and sense amplifier) is drawn,
passes the kit's DRC and LVS, and is simulated from its extracted netlist. The row
decoder, timers, header and output latches are simulated from their schematics, and the
control logic from its routed netlist. Every figure below names the run that made it;
the runs are listed in section 13.

## 2. Block diagram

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

The blocks are listed in the next table.

| Block | Supply | Function |
|---|---|---|
| ctrl | VDD | pin clock gate, input registers, sleep and wake sequencer (routed kit cells) |
| header | VDD to VDDP | two-stage PMOS header with a 1.4 pF MIM decap on VDDP |
| rowdec | VDDP, clamps on VDD | word-line timing with a per-cycle done latch, 2+2 predecode, NAND-INV drivers, word-line clamps |
| wctl | VDDP | hands the write drivers WLEN and WLOFF in writes only |
| column | VDDP, cells on VDD | 16 bitcells, precharge and equalizer, write driver with NBL capacitor, sense amplifier |
| nbl_timer | VDDP | replica bit-line that fires KICK when the written bit-line is at its floor |
| sae_timer | VDDP | replica word line and pass gates that fire SAE, which also ends a read's word line |
| qlatch | VDD | output latch fed from SO and SO_N through isolation, drives Q |

## 3. Pins

The pins are listed in the next table.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 100 MHz, duty 40 to 60 %; every input is sampled on the rising edge |
| RST_N | input | asynchronous assert, synchronous release; forces power-down at once |
| PD | input | 1 = power down with data kept, 0 = run; sampled on the rising edge |
| EN | input | 1 = access, 0 = idle |
| WE | input | 1 = write, 0 = read (with EN = 1) |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, valid t_access after the rising edge and held until the next read, through power-down |
| READY | output | 1 during a cycle means that the access sampled at the next rising edge is performed |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

Every output is always driven (static CMOS from VDD). The SPICE view is cells/sevnblram.sp:
`sevnblram CLK RST_N PD EN WE A3 A2 A1 A0 D15 .. D0 Q15 .. Q0 READY VDD VSS`.

## 4. Operation

### 4.1 Read and write

An access is requested with EN = 1 and performed at the next rising edge of CLK if READY
was 1 in the cycle before it. At the edge the address and data are captured, precharge
is released, and the selected word line rises. In a read the sense amplifier is fired
by the replica timer, and the same SAE edge ends the word line, so the low bit-line
stops about 0.7 V below VDDP at typ and 0.6 V at slow instead of reaching ground (run I). A done latch in the row
decoder, set by SAE and cleared once SAE has fallen after the clock's falling edge,
allows one word-line pulse a cycle. The output latch takes the result, so Q changes
t_access after the edge and holds until the next read. In a write the word line stays
up for the high phase of CLK. The write driver pulls the 0-side bit-line to ground, the
NBL timer then drives the coupling capacitor and takes that bit-line below ground, and
the cell flips. At the end of the cycle the word line falls, a replica of the far word
line confirms it, the write driver releases, and both bit-lines are precharged to VDDP
at the falling edge of CLK. The address registers load only on accepted accesses and
the data registers only on accepted writes. An access sampled while READY was 0 is
ignored.

### 4.2 Power-down and wake

PD = 1 sampled at edge S0 starts a power-down. The access sampled at S0 is still
performed and READY falls from S0. At S1 the word-line clamps and the output isolation
are set, and at S2 the header is switched off, so VDDP collapses while the array and Q
keep their state on VDD. The pin gate then stops the clock inside the macro. ISO holds
every gate on VDD whose input comes from VDDP, so no latch draws current while VDDP
decays through mid-rail.

PD = 0 sampled at E0 starts a wake. The weak header stage is switched on at E0 and the
main stage at E1. At E2 the clamps and isolation are released, one precharge is forced
in the high phase of E2, and READY rises, so the first access is sampled at E3. PD = 1 at
any edge of a wake returns to power-down through the same S0 to S2 order.

### 4.3 Reset

RST_N low forces power-down at once: RD and WR clear, so no new word line rises, the
clamps and isolation are set and the header is switched off. The address and data
registers clear through three kit delay cells, after the word line of an access in
progress is down, so no second row opens. A write cut by reset leaves that word
undefined. The release is synchronised on the gated clock. Released with PD = 1, the
macro stays in power-down and the clock stops again.

### 4.4 Clock

CLK enters exactly one kit AND gate (the pin gate), ahead of the clock tree. Its enable
changes only while CLK is low: it is cleared at a falling edge in power-down and set by
the wake request through one gate that also takes CLK. In power-down no node behind the
pin gate toggles, and PD falling in either phase of CLK restarts the clock without a
runt pulse.

### 4.5 Timing diagram

Figure 1 shows writes and reads at 100 MHz, a power-down that starts with a write at
S0, and a wake with its first read at E3, simulated at typ (run I). EN, WE and A are the
bench's inputs, and the other traces are simulated nodes. WL (any) is the highest of
the 16 word lines.

![Figure 1: timing diagram](timing_typ.png)

## 5. Timing at the pins

The inputs are sampled at the rising edge of CLK. The setup and hold times in the next
table come from the sequencer's routed netlist, timed by OpenSTA at the kit's slow and
fast Liberty corners with a 5 % derate and a 1 ns allowance for the 40 to 60 % duty
cycle (seq_flow in run I). They apply to EN, WE, A and D. PD and the release of RST_N
are timed inside the flow's slack rows, but their setup and hold at the pins are not
printed. RST_N is asserted asynchronously.

| Parameter | slow (1.08 V, 125 C Liberty) | fast (1.32 V, -40 C Liberty) | Unit |
|---|---|---|---|
| Setup, EN, WE, A, D to CLK rising | 0.15 | 0.06 | ns |
| Hold, EN, WE, A, D after CLK rising | 0.66 | 0.28 | ns |
| Clock period | 10 | 10 | ns |
| Clock high or low time | 4 to 6 | 4 to 6 | ns |

The transistor benches change every input at the falling edge of CLK, 5 ns from either
rising edge, so they do not test these times.

## 6. Characteristics

The characteristics in the next table come from run K at the five corners of the
specification (its macro rows equal run PD2's): typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with worst-case
passives; fast is ff, 1.32 V, 85 C with best-case passives; sf and fs are the skewed
corners at 1.08 V, -40 C and 1.32 V, 85 C. The macro rows simulate all 16 columns from
the extracted slice and the control logic from its routed netlist with wire loads. The
row decoder, timers, header and output latches are schematic. The column rows simulate
one extracted slice alone. A bold figure is the worst corner of its row.

| Parameter | typ | slow | fast | sf | fs | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Read access, CLK to Q valid (ns) | 1.62 | **2.59** | 1.16 | 2.03 | 1.43 | 4.0 (stretch 3.0) | extracted column |
| Wrong bits, every node and Q at every cycle end | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| NBL depth, shallowest write (mV) | -130.1 | -133.3 | -138.4 | **-126.2** | -148.1 | -100 to -250 | extracted column |
| NBL depth, deepest write (mV) | -142.5 | -141.1 | -146.9 | -134.0 | -154.3 | -100 to -250 | extracted column |
| Wake-up, PD low to valid first read (ns), PD falling at the falling edge of CLK, 5 ns before E0; up to half a period more when PD falls earlier in the cycle | 36.6 | **37.6** | 36.1 | 37.0 | 36.4 | 50 at slow | extracted column |
| Standby current, clock running (uA) | 0.095 | 0.053 | **2.366** | 0.051 | 0.450 | 10 at fast | extracted column |
| Power-down entered after a read, highest 1 us mean over 5 us (uA) | 0.045 | 0.006 | **2.337** | 0.012 | 0.391 | 10 at fast | extracted column |
| Active power, write and read alternating (mW) | **0.559** | 0.434 | 0.723 | 0.446 | 0.691 | 0.5 at typ (missed) | extracted column |
| WLEN pulses wrong (cycles) | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| Highest unselected word line (mV) | 10.9 | 11.6 | **15.8** | 11.6 | 12.3 | 100 | extracted column |
| Reset into an access, highest other word line (mV) | 1.9 | 1.8 | **2.6** | 2.1 | 1.9 | 100 | routed control, schematic decoder |
| Reset into an access, address cleared after the word line is down (ns) | 0.96 | 1.17 | **0.81** | 1.03 | 0.90 | above 0 | routed control, schematic decoder |
| Column alone, CLKG to SO (ns) | 1.03 | 1.65 | 0.73 | 1.28 | 0.89 | - | extracted slice |
| Column alone, smallest split at SAE (mV) | 318 | 289 | 305 | 247 | 365 | - | extracted slice |
| Column alone, NBL depth, shallowest write (mV) | -124.8 | -133.9 | **-113.3** | -118.7 | -130.3 | -100 to -250 | extracted slice |
| VDDP droop during accesses (%) | 7.4 | 6.8 | 8.1 | 6.6 | 8.0 | budget 3 | extracted column |

## 7. Mismatch

The mismatch figures in the next table are mean - k sigma over fixed seeds. Runs G and
SM2 have 50 samples a row. Run MC has 300 samples outside CI and run SM 50 samples at
sf; runs MC and SM were made on the design of run G. The
read SNM and write margin are schematic bitcell benches; the sense margin is the split
at SAE on the extracted column less the amplifier's offset on the same sample.

| Figure (mV) | Corner | Run | Samples | Mean | Sigma | Mean - 3 sigma | Mean - 6 sigma | Limit |
|---|---|---|---|---|---|---|---|---|
| Read SNM | fast | G | 50 | 183.3 | 10.3 | **152.5** | | mean - 3 sigma >= 60 |
| Read SNM | fast | MC | 300 | 182.5 | 10.1 | 152.1 | 121.8 | |
| Read SNM | fs | MC | 300 | 189.7 | 10.0 | 159.6 | 129.6 | |
| Write margin, with assist | slow | G | 50 | 326.4 | 21.4 | **262.3** | | mean - 3 sigma >= 50 |
| Write margin, with assist | slow | MC | 300 | 321.4 | 19.5 | 262.9 | 204.5 | |
| Write margin, with assist | sf | MC | 300 | 300.2 | 19.4 | 241.9 | 183.7 | |
| Write trip point, without assist | slow | MC | 300 | 302.8 | 20.4 | 241.4 | 180.1 | |
| Sense margin | slow | SM2 | 50 | 264.7 | 33.6 | **163.7** | 62.8 | mean - 3 sigma >= 30 |
| Sense amplifier offset | slow | SM2 | 50 | -0.3 | 12.9 | | | |
| Sense margin, design of run G | slow | G | 50 | 215.1 | 29.4 | 127.0 | 38.9 | |
| Sense margin, design of run G | sf | SM | 50 | 198.7 | 27.5 | 116.3 | 33.9 | |

The 300-sample write-margin runs predate the extracted bit-line wire in that bench; the
write trip point does not depend on it. No 300-sample run of the sense margin was made
on the final read path.

## 8. Crossing corners

Each block's shortest bench was also run without mismatch at the crossings of the
supply, temperature and passive ranges, as listed in the next table (runs X and X2).
Every row holds at every crossing. The reset bench of run X2 used the synthesised
control netlist, before the flow, and runs X2 predate the self-timed read word line,
its decoder and timers; they were not repeated.

The crossings are ss at 1.08 V and -40 C (ss cold) and 85 C (ss hot), ff at 85 C and
1.08 V, ff at -40 C and 1.32 V, and each skew of the passives against the transistors
(worst-case passives with ff at 1.32 V and 85 C, best-case with ss at 1.08 V and -40 C).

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

## 9. Access time and failure probability against supply

The error model (model/) predicts the access time and the bit-failure probability from
block simulations at each supply: 64 bitcells for the read current, read SNM, write
trip point and leakage; the decoder, SAE timer, 16 sense amplifiers and output latches
for the read time; the sense amplifiers' offsets; an assisted write for the held NBL
depth; and the routed control logic for CLK to CLKG. The read current's tail for 256
cells is taken through an equivalent gate voltage (P. Royer, doctoral thesis on SRAM
design beyond 22 nm, section 4.2.3). The next table is `make model VDD=1.08 TEMP=-40`
(run MS: tt, -40 C, two samples of 64 cells a supply, on the design before the
self-timed read word line; not repeated). The access time is that of the
weakest of 256 cells. The macro failure probability is 1 - (1 - P_bit)^256.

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

Against the extracted column, the model's column read time (WLEN to Q) agrees within
4.2 % at every corner and sample of run K (limit 15 %).

The model's column read time is compared with the extracted column's in the next table
(run G, on the design before the self-timed read word line).

| Corner | Model error, samples 1 / 2 (%) | Model column read (ns) | Extracted column read (ns) |
|---|---|---|---|
| typ | 3.65 / 4.20 | 0.666 to 0.668 | 0.640 to 0.643 |
| slow | 4.15 / **5.93** | 1.098 to 1.107 | 1.045 to 1.054 |
| fast | 2.96 / 3.17 | 0.458 | 0.444 to 0.445 |
| sf | 3.64 / 4.76 | 0.838 to 0.844 | 0.806 to 0.809 |
| fs | 3.49 / 3.82 | 0.573 to 0.574 | 0.552 to 0.554 |

## 10. Standby and energy

The standby current in the next table is the mean VDD current asleep with the clock
running at the pin and VDDP already at 0 V, split into the part synchronous with the
clock and the leakage. The power-down row is the highest 1 us mean of the VDD current
from 0.5 us after S2 over a 5 us power-down entered right after a read, with the clock
stopped at the pin after S2 and VDDP decaying from VDD on its own leakage. At fast VDDP
falls through mid-rail 1.6 us after S2 and is at 0.03 V 5 us after it; at typ, slow, sf
and fs it is still at 0.94 to 1.17 V 5 us after S2. The energies are per cycle at 100
MHz over alternating writes and reads, and an idle cycle has EN = 0 with the clock
running. All come from run PD2. The energy of each block at typ is in the README (runs
EN0 and EN1).

| Parameter | typ | slow | fast | sf | fs | Unit |
|---|---|---|---|---|---|---|
| Standby current, total | 0.095 | 0.053 | 2.366 | 0.051 | 0.450 | uA |
| Standby, clock part | 0.040 | 0.039 | 0.043 | 0.031 | 0.042 | uA |
| Standby, leakage | 0.056 | 0.014 | 2.324 | 0.020 | 0.409 | uA |
| Power-down entered after a read, highest 1 us mean | 0.045 | 0.006 | 2.337 | 0.012 | 0.391 | uA |
| Energy a read cycle | 4.11 | 3.21 | 5.35 | 3.27 | 5.12 | pJ |
| Energy a write cycle | 7.06 | 5.45 | 9.10 | 5.64 | 8.68 | pJ |
| Energy an idle cycle | 0.86 | 0.66 | 1.16 | 0.69 | 1.06 | pJ |
| Active power, write and read alternating | 0.559 | 0.434 | 0.723 | 0.446 | 0.691 | mW |

The standby budget is 3 uA at fast. Of the 2.32 uA of leakage at fast (run PD2), the
model put 1.05 to 1.07 uA in the 256 cells, the 16 output latches and the switched-off
header (run G), which leaves about 1.3 uA to the routed control logic.

## 11. Layout and area

The column slice is drawn on a 4.80 um pitch (5.28 um with the NWell overhang) and is
55.97 um tall, 295.5 um2 a slice. It passes the kit's DRC and LVS (run I). The
sequencer's routed core is 9434.9 um2 (seq_flow, run I), with no routing
violation. The macro's other periphery blocks are not drawn.

![Figure 2: column slice](column_layout.png)

## 12. Rows not met

The rows in the next table are not met. They stay on signoff/pending with their best
figures, and their attempts are recorded in the design notes.

| Row | Condition | Best figure | Limit | Attempts |
|---|---|---|---|---|
| Active power, alternating write and read at 100 MHz | typ, 1.2 V, 27 C | 0.559 mW (run PD2; 0.558 in run I; 0.653 in run G) | 0.5 mW | design notes, note 7 (a) to (d), notes 58 to 64 |
| Active power, the project's design target | typ, 1.2 V, 27 C | 0.559 mW (run PD2) | 0.40 mW | as above |

## 13. Runs

The runs named above are listed in the next table.

| Run | What was run |
|---|---|
| K | `.ci/run` on a clean clone at the commit "Output latch: ISO holds its gate on SO_N; the macro bench's held power-down in paced steps": `signoff run` on signoff/column.toml and signoff/sevnblram.toml (SIGNOFF PASS on the column; SIGNOFF OPEN on the macro, with only the two active-power rows open) |
| I | `.ci/run` on a clean clone at the commit "Read-path decks: 1 pS to ground at every node and the supplies node-set at VDD in the sense-margin bench, after operating points that went to NaN": `signoff run` on signoff/column.toml and signoff/sevnblram.toml (SIGNOFF PASS on the column; SIGNOFF FAIL on the macro on the sense-margin row alone, fixed at the final commit, run SM2) |
| EN0, EN1 | `make energy` before this issue's changes and on the design of run I |
| SM2 | `signoff sim signoff/sevnblram.toml sense_margin --corner slow --samples 50` at the final commit, after the sense-margin bench's operating-point fix |
| DU | `make duty DUTY=0.4` and `DUTY=0.6` at slow and fast, on the design of run I |
| PD2 | `signoff sim signoff/sevnblram.toml macro --corner C` at the five corners on the final design, on the macro bench that ends in a 5 us power-down entered right after a read |
| G | `.ci/run` on a clean clone at the commit "Reset bench: step limit 0.1 ns in place of the print step's 10 ps; design note 57" (a9356aa), before the self-timed read word line and the clock-gated registers |
| MS | `make model VDD=1.08 TEMP=-40` at the commit "Model: CLK to CLKG through the routed control logic in make model's access time", on the design of run G |
| MC | `make mc SAMPLES=300` (seeds 1 to 300), before the read path's retiming; the sense-margin runs of MC were made on the earlier read path |
| SM | `signoff sim signoff/sevnblram.toml sense_margin --corner slow,sf --samples 50` on the final read path |
| X, X2 | `make crossings`: X for the bitcell benches, X2 for the reset, sense-margin and column benches |
