# sevnblram datasheet

16 words x 16 bits, single port, synchronous, 6T bitcell, IHP SG13G2 sg13_lv devices.
One supply, VDD = 1.08 to 1.32 V, -40 to 85 C, 100 MHz. Array, control logic and output
latches on VDD; periphery on VDDP, an internal rail behind a staged PMOS header. Write
assist: capacitively coupled negative bit-line. The column slice is drawn and its
extracted netlist is simulated in the macro; the other blocks are simulated from their
schematics. Every figure names the run that made it (README, section 2).

## Ports

| Port | Dir | Meaning |
|---|---|---|
| CLK | in | Clock, 100 MHz, 50 % +/- 10 % duty; everything is sampled on the rising edge |
| RST_N | in | Asynchronous assert, synchronous release. Forces sleep at once: RD/WR cleared (no new word line), CLAMP = 1, ISO = 1, header off; the address and data registers clear about 1.7 ns later (typ), after the word line is down. A write cut by reset leaves that word undefined |
| PD | in | Synchronous. 1 = power down with data kept, 0 = run |
| EN, WE | in | EN = 1, WE = 1 write; EN = 1, WE = 0 read; EN = 0 idle |
| A[3:0], D[15:0] | in | Address and write data |
| Q[15:0] | out | Read data, valid t_access after the rising edge, held until the next read, through sleep. Always driven (static CMOS from the always-on latches) |
| READY | out | 1 during a cycle: the access sampled at the next rising edge is performed; an access sampled while READY was 0 is ignored |
| VDD, VSS | supply | VDDP is internal |

Subcircuit (cells/sevnblram.sp): `sevnblram CLK RST_N PD EN WE A3 A2 A1 A0 D15 .. D0 Q15 .. Q0 READY VDD VSS`.

## Protocol

- Access: inputs set up at least 5 ns before the rising edge and held 5 ns after it (the
  benches change them at the falling edge).
- Sleep: PD = 1 sampled at edge S0; the access sampled at S0 is still performed;
  READY = 0 from S0; S1: clamps and output isolation on; S2: header off.
- Wake: PD = 0 sampled at E0: header stage 1 on; E1: stage 2 on; E2: clamps and
  isolation off, one forced precharge in E2's high phase, READY = 1; the first access is
  sampled at E3. PD = 1 during a wake returns to sleep by the same S0..S2 order.
- Clocks: CLK enters one kit AND gate whose enable changes only while CLK is low. The
  enable is cleared by a falling-edge flop in SLEEP with PD = 1 and no reset release
  pending, and set by the wake request, so in sleep no internal node toggles with the
  clock. PD falling at either phase of CLK restarts the clock without a runt pulse.

## Characteristics

The characteristics below come from run E of the README (the clean-clone CI run), with
the column extracted from its layout and fixed seeds. Corners: typ = tt 1.2 V 27 C,
slow = ss 1.08 V -40 C, fast = ff 1.32 V 85 C, sf and fs = skews at 1.08 V -40 C and
1.32 V 85 C.

| Parameter | Condition | Value | Limit |
|---|---|---|---|
| Read access, CLK to Q valid | slow / typ / fast | 2.52 / 1.56 / 1.12 ns | 4.0 ns |
| Wake-up, PD low to first valid read data | slow, VDDP from 0 V | 37.5 ns (first access at E3) | 50 ns |
| Standby current, clock running | fast / typ | 2.03 / 0.08 uA | 10 uA |
| Active power, write and read alternating, 100 MHz | typ | 0.605 mW (not met) | 0.5 mW |
| Energy per read / write cycle | typ | 5.52 / 6.58 pJ | - |
| Negative bit-line depth in the macro | all corners | -133 to -161 mV | -100 to -250 mV |
| Read SNM, mean - 3 sigma, 50 samples | fast, 85 C | 152.5 mV | 60 mV |
| Write margin, mean - 3 sigma, 50 samples | slow, -40 C | 262.3 mV | 50 mV |
| Sense margin, mean - 3 sigma, 50 samples | slow, -40 C | 127.0 mV | 30 mV |
| Input setup / hold to CLK rising | all (bench) | 5 / 5 ns | - |
| Output load characterised | each Q, READY | kit dlygate4sd1_1 input (1.49 fF, as a flop D pin) + 10 fF | - |

Not characterised yet: Liberty and timing views, setup and hold from the flow, and the
model's bit-failure probability against supply.
