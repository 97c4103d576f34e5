# sevnblram

A 16-word x 16-bit single-port 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices), the
descriptor and flow-table buffer of an optical-link controller. It reads within 4 ns of
the clock edge, writes at 1.08 V under mismatch with a capacitively coupled negative
bit-line (NBL), and sleeps with its data kept: the array and the always-on logic stay on
VDD while the periphery sits behind a staged PMOS header. Supply 1.08 to 1.32 V,
-40 to 85 C, 100 MHz.

This is a first cut (issue "The whole macro, first cut, working at the typical corner"):
every block is transistors, nothing is drawn yet, and every figure below is from the
**schematic** with estimated wire loads.

## Block diagram

```
 CLK RST_N PD EN WE A[3:0] D[15:0]                               Q[15:0] READY
   |                                                                ^
 [ctrl, VDD: input registers, clock gates, wake-up sequencer]       |
   | A_q D_q RD WR CLKG | HDR1_N HDR2_N CLAMP PCH_FORCE ISO          |
   v                                                                |
 [header] VDD -> VDDP (+ VDDP decap)           [qlatch x16, VDD: isolated SR latch]
 [rowdec: WL timing, predecode, NAND-INV drivers | WL clamps]       ^ SO SO_N
   | WL[15:0]  WLEN  PCH_N  WLOFF                                   |
 [column x16: 16 bitcell | precharge | wdrv + NBL cap | senseamp] --+
   ^ KICK                          ^ SAE
 [nbl_timer: replica bit-line]    [sae_timer: inverter-chain replica]   (VDDP)
```

One block a file in cells/ (bitcell, rowdec, precharge, wdrv, nbl_timer, senseamp,
sae_timer, qlatch, header, column, sevnblram); the control logic is rtl/sevnblram_ctrl.sv,
mapped by Yosys onto kit cells and written as SPICE into build/ctrl/ for the decks.
Ports, protocol and timing: doc/datasheet.md.

## Results

All figures are from the schematic (no block is drawn), fixed seed 1, from these runs:
**M** = `signoff sim signoff/sevnblram.toml macro --corner typ,slow,fast,sf,fs -j 5`
(commit "Macro bench: reltol=1e-4 with itl4=100"), **S** = `signoff sim ... snm --corner
fast,fs --samples 50`, **W** = `signoff sim ... write_margin --corner slow,sf --samples 50`,
**R** = `signoff sim ... reset_access --corner typ,slow,fast,sf,fs -j 5`. Mismatch rows: the kit's mismatch
models, seeds 1..50.

| Row | Limit | typ | slow | fast | sf | fs | Run |
|---|---|---|---|---|---|---|---|
| bit_errors (every storage node and Q pin at every cycle end) | 0 | 0 | 0 | 0 | 0 | 0 | M |
| read access, CLK to last Q bit (ns) | <= 4.0 (stretch 3.0) | 2.03 | **3.29** | 1.42 | 2.56 | 1.76 | M |
| NBL depth, deepest / shallowest write (mV) | -250 .. -100 | -174 / -172 | -161 / -158 | -175 / -173 | -157 / -157 | -187 / -184 | M |
| wake, PD edge to first valid read (ns) | <= 50 at slow | 36.9 | **38.1** | 36.3 | 37.4 | 36.6 | M |
| standby current, asleep, clock running (uA) | <= 10 at fast | 6.35 | 5.57 | **9.37** | 5.59 | 7.51 | M |
| active power, write/read at 100 MHz (mW) | <= 0.5 at typ | **0.529 (missed)** | 0.407 | 0.715 | 0.421 | 0.666 | M |
| energy a read / a write cycle (pJ) | - | 4.93 / 5.66 | 3.80 / 4.34 | 6.64 / 7.67 | 3.92 / 4.50 | 6.20 / 7.12 | M |
| VDDP droop in the active window (%) | budget 3 | 5.3 | 4.6 | 5.8 | 4.6 | 5.8 | M |

| Mismatch row | Limit | Corner | mean | sigma | mean - 3 sigma | mean - 6 sigma | Run |
|---|---|---|---|---|---|---|---|
| read SNM (mV) | mean - 3 sigma >= 60 at fast | fast | 183.3 | 10.3 | **152.5** | 121.6 | S |
| read SNM (mV) | (design: mean - 6 sigma >= 90) | fs | 190.5 | 10.2 | 160.1 | 129.6 | S |
| hold SNM (mV) | - | fast | 450.0 | 9.5 | 421.5 | 393.0 | S |
| write margin, WTP + held NBL depth (mV) | mean - 3 sigma >= 50 at slow | slow | 320.3 | 21.3 | **256.3** | 192.3 | W |
| write margin (mV) | (design: the same at sf) | sf | 299.5 | 21.1 | 236.3 | 173.2 | W |
| write margin without assist, WTP (mV) | - | slow | 301.7 | 22.2 | 235.0 | 168.3 | W |
| NBL depth held 0.3 ns after the kick's peak (mV) | - | slow | -18.6 | 1.8 | | | W |

The project's own rows (second review of the plan, case 2): reset 4 ns into a read and a
write opens no other word line (3.8 to 6.8 mV over the five corners, limit 100 mV) and the
address clears 0.82 to 1.15 ns after the selected word line is down (limit above 0), run R.

Not met: active power at typ (0.529 mW against 0.5, three recorded attempts in
doc/design-notes.md, on signoff/pending) and the stretch read access (3.29 ns at slow
against 3.0; it gates nothing). The model, the sequencer's bench, reset test and flow,
and the drawn column are not built yet (signoff/pending). The CI time is recorded below.

Waves: doc/slow_e3.png (E2's forced precharge and the first read after wake at slow:
PCH_N rises 0.4 ns before the word line, design review R8) and doc/typ_write_end.png
(end of a write at typ: word line down, WLOFF, then precharge, design review R9).

## Set-up

Two commands: the main job, and the tests.

    make macro            # whole-macro bench at the typical corner (CORNER=slow|fast|sf|fs)
    make test             # builds everything, runs the unit tests, signoff run, prints signoff/pending

Other targets: `make tables` (sg13_lv gm/ID, current density and FO4 tables into sizing/),
`make sizing` (the per-block sizing scripts), `make mc` (read SNM and write margin under
kit mismatch, with and without the assist), `make ctrl` (the control netlist).
`make column` and `make model` are not built yet and say so.

Needs: the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Yosys (with read_slang), Icarus
Verilog, Python 3 with numpy, scipy, gdstk and pytest (.ci/run makes a venv), and
**`signoff`**, the sign-off tool installed on the machine. `make test` runs `signoff run`
on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Bench cost (design review R4)

Measured on the macro bench (51 cycles of 10 ns; roughly 3500 transistors in the blocks and
latches, an estimate from the block files, 1286 in the control logic, plus the bench's kit buffers
and load flops): the first whole run at typ with KLU and ngspice's default tolerances took
4297 accepted time points (84 a cycle) and 13 minutes, with one other run on the machine. The
tolerances that the corners needed to run through (reltol=1e-4, itl4=100, a 1 ns step
limit; doc/design-notes.md) raised that to 10849 points (213 a cycle) and 42.6 minutes
at typ, with 11 to 13 ngspice runs sharing 8 cores (run M; 41 to 43 minutes at each of
the five corners). That is over the 30 minutes a corner that the review allowed; the
bench keeps minutes = 60 as its guard. Cutting it (fewer idle cycles, a looser reltol
where the runs allow it) is open.

CI: `.ci/run` on a clean clone with an empty HOME on this 8-core machine took 36.5 minutes
wall and 213 core-minutes (user time), ending SIGNOFF OPEN with 11 of 18 spec items met and
the other 7 on signoff/pending; its figures equal run M. The core-minutes are over the
review's 190: on a 2-core machine the run would take about 110 minutes of its 120.

## Budgets not met

- Read access at slow is 3.29 ns against the budget's 2.2 ns (typ 2.03 against 1.4): the
  word-line path (WLEN delay chain, predecode, driver) and the output path (SA, qlatch,
  Q load) are both slower than budgeted; the 4.0 ns row is met, the 3.0 ns stretch is not.
- Active power at typ is 0.529 mW against the budget's 0.35 mW: about 5 pJ a cycle, of
  which about 1.6 pJ a read is the sense amplifiers, output latches and Q loads (the
  dead-read run without SAE drops a read to 3.3 pJ) and the 22 input registers' clock.
- VDDP droop is 4.6 to 5.8 % against 3 %, with 240 um of header and 1.4 pF of decap.
- Standby at fast is 9.37 uA against the budget's 3 uA (limit 10): the clock-gate latches
  and leakage at 85 C; little margin.
- Write margin: the cell writes without the assist (WTP mean - 6 sigma 168 mV at slow);
  the depth held after the kick is only about -19 mV because the written cell has
  already flipped and refills the bit-line (doc/design-notes.md, note 11).
- Bench time: see above.

## Files

cells/ (blocks), rtl/ (control logic), benches/ (ngspice decks and their measurement
scripts), sizing/ (tables, generated by sizing/tables.py, and sizing scripts), scripts/
(synthesis and netlist writer), signoff/ (configuration, copies of the locked limits,
pending), tests/ (unit tests; cases/ written here, faults/ planted bugs), doc/
(datasheet, design notes, review table, plots), doc/ (second review of the plan).
