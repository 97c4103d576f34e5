* header: staged PMOS power switch VDD -> VDDP, with the VDDP decap.
* Ports HDR1_N HDR2_N VDD VDDP (active-low stage enables from ctrl, on VDD).
* Stage 1 (weak) turns on at E0 and limits the wake inrush; stage 2 (main) at E1
* holds the VDDP droop during an access (architecture, budgets "Wake", "Inrush, IR").
.subckt header HDR1_N HDR2_N VDD VDDP
* stage 1: 4 um gives about 2-3 mA into the empty VDDP rail at slow: inrush well under
* 20 mA, and VDDP at 95 % within the two-cycle settle (sizing/size_header.py)
XP1 VDDP HDR1_N VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.60p as=1.20p pd=4.6u ps=9.2u
* stage 2: 240 um in 10 fingers of 24 um, about 10 ohm on at slow (2.5 kohm um linear on-
* resistance, sizing/size_header.py); the first cut's 60 um let VDDP droop 10 % in the
* typ macro run. Stage 1 has VDDP at VDD before E1, so turning this on draws little.
* (40 fingers of 6 um stopped the sf macro run at the first wake with "timestep too small".)
XP2 VDDP HDR2_N VDD VDD sg13_lv_pmos w=240u l=0.13u ng=10 ad=36.0p as=43.2p pd=264u ps=317u
* The VDDP decap is not in this block: it sits from VDDP to VSS, and this block's ports
* (architecture, "Blocks") have no VSS. It is placed in the top, cells/sevnblram.sp; a first
* cut here, from VDDP to VDD, left the supply nodes with almost no capacitance to ground
* and stopped the macro bench with "timestep too small" (doc/design-notes.md)
.ends header
