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
 [ctrl, VDD: pin clock gate, input registers, wake-up sequencer]    |
   | A_q D_q ACC WR CLKG | HDR1_N HDR2_N CLAMP PCH_FORCE ISO        |
   v                                                                |
 [header] VDD -> VDDP (+ VDDP decap)           [qlatch x16, VDD: isolated latch]
 [rowdec: WL timing, predecode, NAND-INV drivers | WL clamps]       ^ SO SO_N
   | WL[15:0]  WLEN  PCH_N  WLOFF                                   |
 [column x16 (drawn): 16 bitcell | precharge | wdrv + NBL cap | senseamp]
   ^ KICK                          ^ SAE
 [nbl_timer: replica bit-line]    [sae_timer: replica row driver]   (VDDP)
```

The blocks are listed in the next table.

| Block | Supply | Function |
|---|---|---|
| ctrl | VDD | pin clock gate, input registers, sleep and wake sequencer (routed kit cells) |
| header | VDD to VDDP | two-stage PMOS header with a 1.4 pF MIM decap on VDDP |
| rowdec | VDDP, clamps on VDD | word-line timing, 2+2 predecode, NAND-INV drivers, word-line clamps |
| column | VDDP, cells on VDD | 16 bitcells, precharge and equalizer, write driver with NBL capacitor, sense amplifier |
| nbl_timer | VDDP | replica bit-line that fires KICK when the written bit-line is at its floor |
| sae_timer | VDDP | replica word line and pass gates that fire SAE |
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
is released, and the selected word line rises for the high phase of CLK. In a read the
sense amplifier is fired by the replica timer and the output latch takes the result, so
Q changes t_access after the edge and holds until the next read. In a write the write
driver pulls the 0-side bit-line to ground, the NBL timer then drives the coupling
capacitor and takes that bit-line below ground, and the cell flips. At the end of the
cycle the word line falls, a replica of the far word line confirms it, the write driver
releases, and both bit-lines are precharged to VDDP. An access sampled while READY was 0
is ignored.

### 4.2 Power-down and wake

PD = 1 sampled at edge S0 starts a power-down. The access sampled at S0 is still
performed and READY falls from S0. At S1 the word-line clamps and the output isolation
are set, and at S2 the header is switched off, so VDDP collapses while the array and Q
keep their state on VDD. The pin gate then stops the clock inside the macro.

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
S0, and a wake with its first read at E3, simulated at typ (run F). EN, WE and A are the
bench's inputs, and the other traces are simulated nodes. WL (any) is the highest of
the 16 word lines.

![Figure 1: timing diagram](timing_typ.png)

## 5. Timing at the pins

## 6. Characteristics

## 7. Mismatch

## 8. Corners beyond the specification's

## 9. Access time and failure probability against supply

## 10. Standby and energy

## 11. Layout and area

## 12. Rows not met

## 13. Runs
