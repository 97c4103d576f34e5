# sevnblram design notes

Each design failure met on the way in, with its cause and fix. Runs named here are
`signoff sim` runs of the benches in benches/ unless said otherwise; "dev" runs are
plain ngspice decks outside the project (a column with the row decoder and timers,
driven by kit buffers), which are not kept.

## Circuits

1. **WLOFF had the wrong sense** (dev column run, typ). The "word line down" detector
   was followed by an inverter, so WLOFF was high while the word line was up: precharge
   stayed off between accesses and the write driver's window opened at WR, before the
   word line. Fix: the detector's output drives the WLOFF buffer directly
   (cells/rowdec.sp).
2. **SAE too late** (dev column run, slow: 2.3 ns after the clock, with the whole bit-line
   discharged long before). Cause: four fan-out-of-4 stages after the word-line replica,
   and a NAND3_1 driving an INV_8. Fix: two stages, RD and WLEN combined ahead of the
   timed edge, a NAND2_2 into the INV_8 (cells/sae_timer.sp): 0.2 ns earlier at slow.
3. **NBL depth short of its target** (dev column run, typ: -123 mV on the bit-line with a
   1.2 x 1.2 um MIM). Fix: 1.4 x 1.4 um (3.2 fF): -150 mV at typ, -144 mV at slow.
4. **The write-margin bench's DC sweep started on the metastable point.** With the whole
   column on the bit-lines the sweep's operating point ignored the .nodeset (Q and QB at
   0.52/0.55 V at slow). Fix: a slow transient ramp of the bit-line (10 mV/ns) from a
   state set by .ic; the ramp and a DC sweep agreed within 1.3 mV on one sample when both
   worked (bitcell helper's check).
5. **"Timestep too small" in the write-margin bench**, 1 to 7 samples in 50 at slow, at
   the start of the ramp. Cause: the bit-lines forced through 1 mohm (a node with a
   femtosecond time constant) and coarse ramp steps. Fix: force through 100 ohm (the WTP
   is read at the bit-line node, so the drop does not matter), VDD through 1 ohm with the
   rail's capacitance (10 pF), and a 50 ps step limit on the ramp: 50 of 50 run.
   gear integration, tried first on the tool notes' advice, stopped more samples.
6. **Standby current 22 uA at typ** (first macro run). Cause: the standby window began
   one edge after reset release, while the sequencer's clock still ran to synchronise
   the release. Fix: one more cycle before the window (benches/macro_pattern.py). Next
   run: 6.4 uA at typ.
7. **Active power over the 0.5 mW row at typ**, three recorded attempts:
   (a) first macro run: 0.546 mW. One cause found: while SAE is low the sense nodes
   follow the bit-lines through the isolation PMOS down to |Vtp|, so in every write the
   0-side detector of all 16 sense amplifiers sat at its trip point for the whole high
   phase. Fix: the detectors' NMOS were footed by SAE: 0.538 mW (since note 22 the
   detectors take their supply from SAE instead).
   (b) with the final header, decap and bench settings (run M): 0.529 mW.
   (c) on a copy, the periphery's devices cut to what the sizing rules ask for with
   margin (write pull-downs 2 -> 1 um, footer 4 -> 2 um, precharge 1 -> 0.6 um,
   equalizer 0.5 -> 0.3 um, SA tail 2 -> 1 um, SA isolation 1 -> 0.6 um, the replica
   matched): 0.512 mW at typ, and the slow corner's operating point failed; not adopted.
   The dead-read run (SAE never fires) reads at 3.3 pJ against 4.9 pJ a read cycle, so
   about 1.6 pJ a read is the sense amplifiers, output latches and the Q pins' loads; the
   22 input registers' clock is most of the rest of the logic. Still open: clock-gating
   the data registers on reads, a self-timed word-line cut-off after SAE, and smaller
   periphery devices once the slow operating point is understood.
   (d) the self-timed read word line, the clock-gated registers, the write drivers held
   still in a read and the lighter WLEN delay and SAE driver (notes 58 to 64): 0.552 mW
   at typ (run I), with a read at 4.05 pJ and a write at 6.98 pJ. The row is still
   missed, by the write: the energy bench (run EN1) puts 2.5 pJ of a write in the 16
   drawn write drivers, whose window gates and footer and plate buffers shrink only with
   the column redrawn, and 1.85 pJ in the control logic when all 16 data bits change.
8. **VDDP droop 10 %** (first macro run, typ) with a 4 + 60 um header. The sizing
   script had asked for about 620 um at slow for 3 % at an 8 mA peak. Fix: stage 2 at
   240 um (40 fingers): 4.0 % at typ in the next run; the 3 % budget is not met yet.
9. **"Timestep too small" at the VDD pin in the macro bench.** Once the header's stage 2
   was 240 um, runs stopped at random-looking places, always naming the pin node vddm:
   in the first wake while VDDP rose from 0 V (fast, sf, fs), and at edges of active
   cycles (typ, slow). Tried one at a time on short runs and then on whole runs:
   gear instead of trap (stopped at E0 + 1.9 ns, and took 2.5 times the points of trap
   over the same window); the VDDP decap from VDDP to VDD (its MIM's 55 mohm series
   node on the pin) moved to VDDP-to-VSS, and a MIM on VDD removed again (it stopped the
   slow run at 17 ns); itl4=100 alone; a 1 ns step limit alone; 100 pF of plain
   decoupling at the pin; stage 2 in 10 fingers in place of 40. Each moved the failure
   but none removed it. KLU with itl4=100 and reltol=1e-4 ran the sf case that had
   stopped at 84 ns through, and the whole set (all of the above kept) is what the deck
   uses now; doc/design_review.rst and the README give the runs that completed.
10. **Replica loads sized for the first-cut cell.** The word-line replicas (row decoder,
    sae_timer) carried 16 pass gates of 0.26/0.15 um, and the NBL replica's fighting
    cell the first-cut sizes, after the cell had become 0.20/0.16 pass gates with two
    per row per column. Fix: 32 gates of the final size, fighting cell at the final
    pull-up and pass-gate sizes.
11. **The bitcell writes without the assist.** Sized for read SNM (mean - 6 sigma 122 mV
    at fast) and then for the highest write-trip point the read target allows, every size
    tried flips with the bit-line still above 190 mV at mean - 6 sigma (slow, sf). The
    architecture meant the assist to let the cell be sized beyond what it could write
    unassisted; here the read target is met with room, and the assist adds margin. The
    depth held 0.3 ns after the kick's peak is only about -20 mV, because the written
    cell has already flipped and its pull-down refills the floating bit-line.

## Benches and scripts

12. **A failed measure voids a signoff run.** The dead-read run (design review R6) gave no
    bit_errors at first, because the Q crossings it could not find voided the run before
    the post script. Fix: the macro bench lists tq and tclk as may_fail; the deck prints
    no t_access_ns when any is missing.
13. **Control-language names.** `$&v10` in a meas line was read as something else
    ("vexprint1"), and a node that was not saved gave the same error; the reset bench
    now saves v(vsup) and names its level `lowlvl`.
14. **Sample names.** ngspice's wrdata writes node names without v(...); the post script
    first looked for v(...) and found no storage node. It now takes both forms.
15. Bitcell benches: the SNM deck could not read `.param vdd` in .control (fix:
    `@VDD[dc]`); the SNM post first claimed a lost lobe gives a negative SNM, its test
    showed zero (fix: docstring and test say zero); the first-cut cell was oversized for
    read (pull-down 0.50 um gave mean - 6 sigma 164 mV against 90): resized to 0.36.
16. Control logic: Icarus would not compile an enum ternary (fix: if/else); the
    first RTL and gate tables differed at edge 1 because RST_N started low with no edge
    (fix: the quick bench asserts RST_N as an edge at 1 ns); one smoke run used a stale
    netlist (fix: rebuilt, hash checked).
17. Sizing: the header's droop rule asks for about 620 um of stage 2 at
    slow, and at that width switching stage 2 on with VDDP empty would draw 73 to 85 mA;
    in the macro stage 1 has charged VDDP before E1, so the wide stage 2 is used.
18. **The sense-margin bench's draw guard.** The bench reads the split, searches the
    offset by bisection on the same sample and reads the split again; signoff keeps a
    sample's mismatch across alter, alterparam and reset. Plain ngspice 45 keeps the draw
    across alter and tran as well, and draws again only on alterparam with reset and no
    fixed seed, so the bench's test plants a new draw by altering one cell's threshold
    (delvto) between the search and the second read, and the bench must stop.
19. **A series source moves the split a little.** The sense-margin test puts +-20 mV in
    series with the amplifier's BL input to give a known offset. The split, read on the
    bit-lines ahead of the source, moved by 2.9 mV between the two signs (the amplifier's
    side loads the bit-line through the isolation devices), so the test allows 8 mV of
    the 40 mV between the sources.

20. **"Timestep too small" about 0.3 ns after reset in the column bench** (fs extracted,
    fast schematic). The nbl_timer's 15 replica cells start at their metastable point
    after the operating point and resolve together. Fix: column_rw sets them with .ic,
    with the column's cells as a checkerboard.
21. **The extracted write depth is 50 to 70 mV shallower than the schematic's** (column_rw:
    -131 to -159 mV extracted against -186 to -226 mV on the schematic column, which has
    no bit-line wire). nbl_depth is judged on the extracted column and met at every
    corner, with 31 mV left at sf; the depth budget of -150 to -190 mV is missed at
    four corners of five.

22. **Sense amplifier outputs dipped at SAE's rise** (extracted column_rw). The footed
    detectors floated while SAE was low and kept their last value, so a stale high SX
    pulled the winning side's NAND down, and after a write both outputs dipped: at sf the
    wrong output fell to 0.47 V while the right one fell too, a set-reset race in the
    qlatch. Fix: the detector PMOS take their source from SAE and the NMOS lose their
    feet (cells/senseamp.sp, redrawn). SX is low at every SAE rise and draws no crowbar
    current in a write. The wrong output now stays at or above 0.997 VDDP at every
    corner. The kit or2_1 was tried on paper and swept: its trip point is 0.46 to 0.53
    VDDP, above the 0.45 ceiling.
23. **The fast read after a write was an artefact.** SAE to SO of 91 ps at typ came from
    the stale SX pointing the right way; the real detector path was the read after a
    read (234 ps). A CMOS detector's DC trip point is set by its NMOS threshold: 0.40 to
    0.49 VDDP for PMOS 0.15 to 0.3 um and NMOS 0.8 to 1.0 um, not the 0.35 VDDP the
    first comment claimed.
24. **Detectors supplied from SAE load SAE.** With an inv_8 driver SAE sagged to about
    0.97 V at slow while the 16 outputs charged, adding 54 to 107 ps to a read. A
    stiffer SAE driver removes it.

25. **A planted kick slip that the column bench first missed.** With the nbl_timer's
    KICK driver inverted (tests/faults/kick_polarity.patch), column_rw still wrote and
    read every bit at all five corners with nbl_mv of -128 to -152 mV, so a fault aimed
    at its bit_errors row was not caught (signoff run --only faults, 888 CPU-s). The
    cell writes without the assist at nominal, so function alone cannot see a kick that
    comes early. The bench now prints kick_bl_mv, the highest written bit-line voltage
    while KICK is high: 8.7 to 27.9 mV in the design, 1126 to 1247 mV with the slip, and
    the fault targets the kick_timing row (at most 100 mV).

26. **The slow macro run stopped at the first wake on the extracted column** (default
    reltol): at 66 ns, while VDDP rose through 0.63 V, "timestep too small" at the VDD
    pin. An ideal 1.4 pF in place of the VDDP MIM let the 0 to 80 ns excerpt pass (a
    diagnosis, never kept); a MOS decap of equal capacitance passed the excerpt but
    stopped whole runs at 143 ns (typ) and 58 ns (slow); abstol=1e-10 stopped at the same
    place; reltol=2e-4 runs through at all five corners and is the deck's setting. At
    the default tolerance the typ run also stepped over the kick (shallowest write
    -94 mV against -117.8 to -126.5 mV at 2e-4). The underlying cause is not found.
27. **Probes inside the included top were not renamed.** signoff writes a drawn cell's
    inner nets as x.y_n only where the deck places the cell itself; the macro's storage
    nodes sit inside the top, so the first extracted run stopped on an .ic line. Fix:
    benches/macro_pattern.py writes the extracted names. A --schematic run of the macro
    now fails at those lines.
28. **A replica copying the whole row fired SAE late on the extracted column**: 32 pass
    gates plus 34 fF gave 322 mV of split at typ and 274 mV at slow. The replica now
    carries 16 pass gates on the 34 fF wire: 146 mV at slow (sense_margin mean).
29. **The drawn sense amplifier had a systematic offset** of 11.3 mV at typ and 9.4 mV at
    slow with no mismatch, against 2.2 mV on the schematic. The tail's Metal1 gate bar ran
    0.27 um under the n-pair's S bar, so S saw 0.949 fF to SAE against 0.859 fF on SB and
    carried 0.17 fF more load; injected capacitors gave about 8 mV per 0.1 fF of SAE
    imbalance and 3 mV per 0.1 fF of load. Fix: the tail gates are joined in poly, and a
    Metal3 plate tied to SAE over SB's Metal2 column gives SB the same coupling
    (layout/periphery.py): 0.40 mV at typ and 0.03 mV at slow (sense_margin, no
    mismatch). Tried and dropped: wiring the S detector like the SB one (S to SAE rose to
    1.06 fF), and a plate over the SB join between the pairs (0.026 fF, and it failed
    M3.e).

30. **The stale detector also failed the macro at sf**: 320 wrong bits, and 3.01 ns access
    at slow (read of row 0 in cycle 14), on the schematic before note 22's fix. A write
    on one side left that detector's output high, so the next read of the other data
    fired a reset before the set.
31. **The kick's negative spike is about 50 ps wide at its lowest point**, and the
    default reltol took 60 to 100 ps steps across it (macro excerpt at typ, first 152 ns:
    NBL -112.5 mV in one write against -168 mV at reltol=1e-4). reltol=2e-4 kept all
    three writes within 5.3 mV of the tight run (1842 points against 2474); it was
    compared on that excerpt at typ only.
32. **A buf_2 on the sequencer's clock stopped the slow macro excerpt** at 57.63 ns,
    0.5 ns after PD fell ("timestep too small" at the VDD pin): the steps grew from 50 to
    160 ps while the stop flop cleared and PD, CLK and the wake request rang from point
    to point by 10 to 50 mV (trapezoidal ringing). KLU off, gmin=1e-10 and vntol=1e-4
    each stopped at the same time; gear and xmu=0.3 only moved the stop. The buffer was
    removed.
33. **Tried and reverted on the read path**: a four-stage SAE taper (inv_1, inv_4,
    inv_16, two inv_16) gave sharp edges but fired 0.1 ns later (550 mV of split at typ),
    and an output latch of two o21ai_1 gates was no faster at slow (Q0 at 2.787 against
    2.776 ns).

## Layout

34. Periphery layout: the kit's cap_cmim PCell at 1.4 um drew a TopMetal1 plate
    under TM1.a's minimum width (fix: the plate widened in the drawing); an Activ width
    step broke Act.c (fix: one width per strip); pSD.i and pSD.j spacing at the
    precharge's tap (fix: the implant merged); Metal1 area and spacing at pin stubs;
    the sense node S came out as two nets in LVS (fix: a Metal2 column joins the
    latch's halves).
35. **The column's supplies were several nets.** The first whole-column LVS found 97
    nets against 94: the kit cells' VDDP rails, and the NWells under them, were separate
    pieces, and the VSS pieces met only through the substrate. Fix: Metal5 straps join
    the periphery's VSS and VDDP rail pieces, so each supply is one net on metal.
36. **The first straps failed DRC**: Metal2 minimum area (M2.d) on pads with no jog, Via4
    end enclosure (M5.c1) at the top of the VSS line, and a Metal5 notch (M5.b) where a
    pad met a corner. Fix: 0.72 um bar or 0.40 um square Metal2 pads, a Metal5 pad at the
    top of the VSS line, and horizontal runs as tall as the pads.
37. **Shorted dummies carry the sense nodes' diffusion in Magic's extraction.** One dummy
    of each interdigitated pair gets the whole node's diffusion (S 2.90 pm2 and 28.2 um,
    SB 2.69 pm2 and 25.2 um), about 2.5 fF more on each sense node at typ than is drawn.
    The error only slows the extracted amplifier and is within 0.17 fF between the two
    sides, so it adds little offset. Tying the dummies to a rail would need both pair
    rows redrawn (no free Metal1 or Metal2 track at their outer diffusions), so the
    drawing keeps them shorted.
    With the dummies' drawn junction areas the offset left would be 5.2 mV at typ and
    3.2 mV at slow, and the split 10 to 14 mV larger.
38. Two floating GatPoly pieces in the kit's sg13g2_fill_2 cells appear as Rfloat
    resistors in the extracted netlist; they carry no current.

## Sizes

39. **Bitcell.** Sized by the butterfly read SNM (1.32 V, ff and fs, 85 C) and the write
    trip point with the word line at VDD (1.08 V, ss and sf, -40 C), on the schematic
    with the kit's mismatch. Targets: read SNM mean - 6 sigma at least 90 mV at fast and
    fs, write trip point mean - 6 sigma at least -100 mV at slow and sf (the negative
    bit-line adds 150 to 190 mV), and the write trip point as high as the read target
    allows. The per-device figures are 20-sample sweeps of one size at a time.
    Pull-down: with the pass gate 0.20/0.15 and the pull-up 0.15/0.17, 0.30 gave fast
    read SNM 169 / 10.4 mV (mean - 6 sigma 107 mV, too near 90 for a 20-sample sigma
    and the drawn cell), 0.36 gave 186 / 9.6 mV (128 mV) for 9 mV less sf write trip
    point. Pass gate: width 0.18 to 0.22 moved fast read SNM from 191 to 179 mV and sf
    write trip point from 284 to 293 mV, so 0.20 sits between; L 0.13 to 0.15 raised both
    (read 3 mV, sf write 16 mV, with PD 0.30), and 0.16 with the 0.18 pull-up gave 301 mV
    for 2 mV less read SNM. Pull-up: with PD 0.30 and PG 0.20/0.13, L 0.13, 0.15, 0.17
    and 0.20 gave sf write trip points of 235, 262, 279 and 295 mV and fast read SNM of
    192, 177, 167 and 155 mV; 0.20 took read SNM mean - 6 sigma to 89 mV. Final sizes,
    50 samples a corner (mean / sigma, mean - 6 sigma): read SNM fast 183.3 / 10.3 mV
    (121.6), fs 190.5 / 10.2 mV (129.6); write trip point slow 311.7 / 18.8 mV (198.9),
    sf 302.1 / 18.4 mV (191.5). The 300-sample runs are in the README.

## Read timing

40. **Read access 2.91 ns at slow on the extracted column** (run C), against the 2.6 ns
    target of design review R16. column_rw at slow, from CLKG: precharge off at 0.48 ns,
    WLEN 0.78, word line 1.08, SAE 1.30, SO 1.80, Q 2.13 to 2.20. Three links were slow:
    the output latch took 0.33 ns from SO and 0.43 ns from SO_N (OR isolation in two
    stages, a NAND latch, five stages for data 1); the low predecode's kit nand3_1
    (three 0.74 um NMOS in series, WLEN at the bottom) into an inv_4 took 0.33 ns; the
    and2_2 WLEN gate into the five NAND3 enables took 0.18 ns. Fix: the output latch
    drives its storage node up from SO and down from SO_N's inverse, with ISO in series
    and a weak keeper (cells/qlatch.sp); a NAND3 of 2.2 um NMOS with WLEN next to the
    output; a NAND2 and an inv_4 for the WLEN gate. The word line then rose 0.16 ns
    sooner, and the SAE replica was trimmed from 16 pass gates on 34 fF to 8 on 10 fF,
    which keeps SAE 0.26 ns after the word line at slow. column_rw at slow: Q at 1.85 ns
    from CLKG, split at SAE 210 to 258 mV (157 to 212 before); at sf 196 to 238 mV (121 to
    157 before). Macro at slow on the extracted column: t_access_ns 2.49 at reltol=2e-4
    (dev run) and 2.52 with the final step control (run E of the README).
41. **Lighter WLEN delay loads were tried and dropped.** Without the four load inverters
    on D2 and D3, WLEN came 0.05 ns sooner at slow, but D4 then rose 0.28 ns after CLKG,
    while ACC was still falling (0.25 ns) in an idle cycle after an access, so WLEN
    could pulse. The loads stay.
42. **One sf sense-margin sample stopped at the VDD node** (sample 27 of 300, "timestep
    too small" 10 ps after SAE, while the latch regenerated). The bench's 100 pF pin
    decoupling had no series resistance. Fix: 0.1 ohm in series, a real capacitor's
    value (0.055 to 1 ohm all remove the stop, 20 mohm does not); every figure of the
    sample is the same to 1 uV with it.
43. **The sense-margin bench's default tolerance read the split 5 to 10 mV high** (sf
    sample 1: 101.2 mV, against 90.9 at reltol=1e-4 and 92.3 at 2e-5), because SAE's
    crossing was found about 13 ps late. The bench runs at reltol=1e-4 without KLU, with
    which one offset search's operating point failed (slow sample 13). The offset search
    forces static inputs, so it runs at the default tolerance: on samples 1 to 10 at slow
    every offset stayed within one search step (1.6 mV) of the tight search, the splits
    were equal, and a sample took 22 CPU-seconds against 31.

44. **"Timestep too small" at vddm was never about vddm** (macro excerpts, typ and
    slow). vddm is the first node that no ideal source sets, and the convergence test
    stops at the first failing node. At the default tolerance the error control on the
    kit's MOS charges hardly bounds the step: a ring of five kit inv_1 with no wire load
    switched in about 75 ps steps (35 ps with gear, 12 ps at reltol=1e-4), and in the
    macro an unloaded gate swung rail to rail in one 70 to 150 ps step (WLEN at 93.29 ns
    at typ), after which no step converged. The step sequence depends only on trtol x
    reltol. Ideal MIMs, no rshunt and the default itl4 left the stop where it was; gear
    and xmu=0.4 moved it. trtol=2.8 at the default reltol bounds the step as reltol=4e-4
    would and removed the stop at all five corners; trtol=3.5 stopped at slow.
45. **The NBL depth depends on the steps before the kick, not only at its spike.** A
    7 ps step limit keyed to the NBL node resolved the 50 ps spike, but the writes still
    scattered by up to 41 mV from a reltol=1e-4 run (fs), because the footer and plate
    edges before the kick were taken in long steps. Keying the limit to those edges as
    well brought the depth within 1.6 mV of the tight run at typ and 7 mV at slow on a
    152 ns excerpt, for 34 and 55 % more points there.
46. **Run C's NBL figures (reltol=2e-4) read 15 to 20 mV shallower than a reltol=1e-4
    run** at typ and slow (tight: -149 mV at typ, -137 mV at slow on the 152 ns
    excerpt), so they erred towards the -100 mV limit. The earlier "within 5.3 mV" of
    note 31 came from one excerpt at typ only.
47. **The reset bench's word lines still carried the 5 fF wire estimate**, after the
    drawn slice gave 2.07 fF a slice (33.1 fF across 16). They now carry the extracted
    wire, and each row's 32 pass-gate gates are one 32-finger device (512 devices
    became 16). On the old wire the lumped loads moved the typ figures by 0.13 mV and
    5 ps. With the extracted wire the address is cleared 0.89 ns after the word line is
    down at fast, against 0.94 ns.
48. **PCH_FORCE pulsed on a reset between E2's falling edge and E3.** Both PCH_FORCE
    flops are 1 there, and a reset cleared both at once, so the AND of set and not-cut
    pulsed whenever the cut flop cleared first (6 pulses in the gate-level run of
    seq_tb). No word line is up in that window, but PCH_N moved. The cut flop now
    resets to 1, so a reset drives both inputs of the AND towards 0; it samples 0 again
    at the first falling edge after the release, before any E0.
49. **CTS skipped the CLKG net**, because the flow's output-port buffer on CLKG counted
    as a clock buffer already there (CTS-0105), and output-port buffers added 0.15 ns to
    the decoder's inputs. The CLKG net is kept untouched until the clock tree is built,
    and only inputs get port buffers.
50. **CTS never takes the CLKG port as a sink**, so CLKG stayed on the root net, ahead
    of the registers that it must follow. After the tree is built the port is moved
    onto the leaf net that clocks A_q[0] (flow/clkg_leaf.tcl). The first move left a
    second net named CLKG, and the written Verilog drove the port from two cells; the
    old root net is renamed first, and scripts/routed2spice.py stops on two drivers.
51. **The first routed netlist read 1.818 ns at typ** (1.56 ns with the synthesised
    one). CTS gave the access clock gate a root and a leaf buffer of its own, and the
    RTL's buf_16 sat ahead of the CLKG root, so CLK passed seven stages to CLKG. Those
    two buffers are bypassed after the tree is built and the RTL buffer is removed:
    four stages and 1.607 ns.
52. **Timing-driven global placement removed the reset delay chain** (the three kit
    delay cells that keep the address until the word line is down, second review case
    2), and a dont_touch on them blocked the buffering of RST_N. Global placement runs
    without timing, and the flow's timing step fails when the chain is missing.
53. **The model's t_SA was about 80 ps short at typ** (14.8 % access error in its first
    run). The schematic amplifier carries none of the drawn amplifier's wire, about
    4.3 fF on each sense node with the coupling between them and 3 fF on its detector
    nodes. The model now puts the extracted wire capacitance of the amplifier's own
    nets on the schematic amplifier's nodes, summed a node pair: 2.8 %.
54. **The model's split at SAE was 378 mV against the extracted column's 254 mV at
    typ**, because t_SAE taken as the split time counts the whole word-line rise. The
    split time is now weighted by the cell current's share as the word line rises,
    g(V_WL(t)) / g(V_WL at SAE): 258 mV.
55. **The model's standby read 3.6 uA at slow and 90 to 166 uA at fs** on one sample:
    the operating point left output latches metastable. Each latch's state is set by
    nodesets, and slow reads 0.58 nA.
56. **A command bench's own ngspice run has none of what signoff gives a deck**: the
    kit's compiled device models are not loaded, and $SIGNOFF_NETLIST carries only the
    kit cells that the listed blocks use. The model writes a .spiceinit with the kit's
    OSDI files from $PDK_ROOT and takes the flop that loads Q from the kit's cell
    SPICE. The extracted column is flat (xb15_q, not xb15.q), which the model reads
    from the netlist.
57. **The reset bench took 8 CPU-minutes a corner** on the routed control netlist
    (40 in CI), because `tran 10p 150n` bounds the step by the print step: 10 ps, at
    least 15000 points. A step limit of 0.1 ns cut it to about 1.6 minutes a corner.
    Against the 10 ps runs of run F, wl_other_mv read up to 0.7 mV lower (sf: 2.96
    against 3.66 mV) and order_ns up to 32 ps longer (fast: 0.901 against 0.872 ns) at
    the five corners. A 0.5 ns limit stopped at fs with "timestep too small" during the
    reset in the write.

## Energy

58. **The write drivers' window toggled in every read** (run EN0: 0.53 pJ a read for the
    16 drivers). Their WLEN inverter, window NAND and footer latch followed WLEN and
    WLOFF whatever WR was. The drawn driver was kept: a small block beside the timers
    (cells/wctl.sp) hands the drivers WWLEN = WLEN and WR and WWLOFF = WLOFF or not WR,
    so their inputs stay still in a read (0.055 pJ a read in run EN1). The first cut
    fed nbl_timer the plain WLEN, and the kick came before the written bit-line was down
    (column_rw at typ: 1214 mV on the written line while KICK was high, two wrong bits),
    because the window now opens one gate later. nbl_timer takes WWLEN too, which
    restores the old order.
59. **The first self-timed read fired SAE with 2 to 30 mV on the bit-lines** (column_rw,
    typ). sae_timer took WLREQ from a bare AND2, two stages sooner than the old WLEN
    buffer, and the skewed SAE driver is faster than the two inv_16 it replaced. A delay
    cell on WLREQ and a heavier replica restored the split: 16 pass gates on 20 fF gave
    134 mV at slow with no mismatch and a sense margin of 79 mV over 20 samples; 26 on 33
    fF gave 219 mV and 135.0 mV over 50 samples, but 2.62 ns of read access at slow, and
    24 on 30 fF with a wider predecode NOR still 2.61 ns. The real row drivers then got
    a 3.0 um PMOS against the replica's 2.0 um, so the bit-lines split sooner against
    the same SAE, the replica came down to 22 gates on 27 fF and the SAE driver's PMOS
    went from 36 to 44 um: 270 mV at slow with no mismatch, and 2.58 ns (macro at slow,
    a run before run I).
60. **The word line fell 0.36 ns after SAE through the done latch** (column_rw, typ:
    SAE, its inverter, the latch, the WLEN gate, the low predecode, the row NAND and the
    driver), and the bit-line still went down to 0.15 V. SAE now also enters the four low
    predecode drivers (a NOR2 in place of the inv_4), and the row driver's NMOS is 2.0
    um: the word line fell about 0.1 ns after SAE, and a read at typ ended with the low
    bit-line near 0.76 V (column_rw, typ, with the trim of the first cut of note 59). The done latch still ends WLEN, so the row stays shut once SAE
    falls at the end of the cycle.
61. **The WLEN delay cell must not be the shortest.** A dlygate4sd1_1 gives 0.25 ns from
    CLKG at slow, as short as the inverter chain without its loads (note 41). The sd2
    cell gives 0.32 ns unloaded, against the old chain's 0.38 ns; no idle cycle has a
    WLEN pulse at any corner (wlen_pulses row, run I).
62. **The write drivers' window lines were slow from single kit gates** (macro at typ on
    a debug copy stopped at 296 ns): WWLOFF from a nand2b_2 fell in 0.8 ns across the 16
    drivers, and the footer latch, held while WWLOFF was high, kicked late. A NAND2 or
    NOR2B into an inv_4 drives each line now (cells/wctl.sp). The first macro run with
    the slow lines had stopped at 295 ns with "timestep too small" at vddm in a quiet
    part of the write sampled at S0; the debug copy, with another stop time, ran through
    it, and no run since has stopped.
63. **The control logic clocked every register every cycle** (run EN0: 2.17 pJ a write,
    1.76 a read, 1.44 an idle cycle). The address and data registers now sit behind kit
    clock gates (sg13g2_lgcp_1) that load on accepted accesses and writes only, the
    sequencer's rising-edge flops clock only when the state moves, the flow's port
    buffers are left out and its tree builder bypassed, because the clock nets are
    written in the RTL with at most eight loads each. Run EN1: 1.85, 0.85 and 0.49 pJ.
    D_q needs four gates of four: two of eight clocked it 0.14 ns later at slow by the
    Liberty, with 0.05 ns left in its 0.40 ns window. A generated clock on the access
    AND's output had hidden that gate's enable from OpenSTA's clock-gating check; CLKG is
    now generated from the CLK pin, and the pin gate's check is written in the SDC.
64. **The model's offset deck took two kit inv_16 that no block brings any more**
    ("unknown subckt" at typ); it drives SAE with sae_timer's skewed pair instead. Under
    mismatch one of its three smallest splits (30 to 43 mV) can resolve against its
    amplifier's offset (typ, sample 2: SO never fell), which stopped the run; such an
    amplifier is now left out of the t_SA fit and counted (sa_against).
65. **The sense-margin bench's operating points went to NaN** on some mismatch samples
    at slow once the read path changed (run I: 4 of 50; sample 28 in an earlier run),
    and on the typ test copy's second offset step; the model's read deck did the same
    at sf (sample 1) in the run before. The plain Newton start diverged to NaN at every
    node, and gmin and source stepping failed after it. Every operating point of the
    bench had needed gmin stepping anyway, and swapping the done latch, the skewed SAE
    driver or the delay cells back on a copy did not remove that, so no one block was
    found to cause it. The model's read-path decks take 1 pS from every node to ground;
    the sense-margin bench takes it too, node-sets the supplies at VDD and starts every
    operating point in gmin stepping (noopiter). All 50 slow samples then ran (run
    SM2), and a sample took about 35 CPU-seconds instead of about 90.


## Power-down

66. **A power-down entered from an access drew up to 530 uA at fast** (macro bench with
    the held power-down, at fast, run PD0: highest 1 us mean 529.8 uA, 1.1 us after S2,
    with VDDP at 0.83 V; standby in the clock-running window 2.40 uA). With SAE low, each
    sense amplifier's SO and SO_N, NAND outputs on VDDP, follow VDDP down as it leaks
    away after S2. The output latch on VDD took SO_N into a plain inverter, which
    conducted for the microseconds that VDDP spent near mid-rail. On the latch alone (a
    dev deck), SO_N at half VDD drew 45.3 uA a latch at fast, 26.5 at fs, 13.6 at typ
    and 1.2 at slow. No bench had seen it: the standby window starts with VDDP at 0 V
    from an initial condition, the bench's other power-down lasts one cycle, and the
    model's standby deck ties SO and SO_N to 0 V. Fix (cells/qlatch.sp): a kit NOR2 of
    SO_N and ISO in place of the inverter, so ISO holds S low in power-down; the clear
    stack's own ISO device went, since S low cuts it already, and its one 1.0 um device
    makes up for the NOR2's series PMOS. On the latch alone, SO_N at half VDD now draws
    0.02 uA at fast, and SO_N to Q at slow is 283 ps against 279 (a nor2_2 gave 254 ps
    but doubles the load on SO_N). The macro bench at the five corners (run PD1): 2.34
    uA at fast; read access 1.62 / 2.59 / 1.16 / 2.03 / 1.43 ns at typ / slow / fast /
    sf / fs (run I: 1.62 / 2.58 / 1.16 / 2.04 / 1.42); active power 0.558 mW at typ.
67. **A hard 1 ns step limit made the held power-down cost 5 to 7 CPU-minutes a corner**
    (run PD1: 5086 of the run's 10063 points after S2 at fast; slow took 29.8 minutes
    of the bench's 30). The tran's limit is 20 ns now, and a source that no node sees
    oscillates at 7.5e8 rad/s until 50 ns after the clock stops; its 1 pF's truncation
    error keeps the clocked part's steps at 1.3 ns at most, 0.75 ns on average over
    those longer than 0.5 ns (run PD2). The held power-down then takes 255 points. Against PD1, on the same
    circuit, PD2 moved the read access by at most 1 ps, the NBL depth by up to 5.9 mV
    (typ, shallowest write), the energies by up to 0.2 % and active power at typ from
    0.5584 to 0.5592 mW; standby and i_pd_held_ua agree within 0.0003 uA. In the held
    power-down the 20 ns steps across the pin's 1 ohm and 100 pF (0.1 ns) make the
    trapezoidal current ring from point to point (0.03 to 0.06 uA at typ, -0.01 to 0.02
    at slow), which the 1 us means average out. A first try with the 20 ns limit on the old latch stopped at
    242 ns at fast with "timestep too small" (PD0b) after singular-matrix warnings at a
    flop's internal PSP node: the floor on the step is 1e-11 of the tran's limit, 2e-19 s
    there against 1e-20 s at 1 ns. The final design runs at all five corners (PD2).
