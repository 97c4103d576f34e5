* ----------------------------------------------------------------------
*  header.sp     Staged PMOS power switch, VDD to VDDP
* ----------------------------------------------------------------------
* HDR1_N and HDR2_N are active low. The VDDP decap sits in the top level, from VDDP
* to VSS, because this block has no VSS port.
.subckt header HDR1_N HDR2_N VDD VDDP
* stage 1: 4 um, 2 to 3 mA into the empty rail at slow, VDDP at 95 % in two cycles
XP1 VDDP HDR1_N VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.60p as=1.20p pd=4.6u ps=9.2u
* stage 2: 240 um in 10 fingers, about 10 ohm on at slow, holds the droop in an access.
* Stage 1 has charged VDDP before E1, so turning it on draws little.
XP2 VDDP HDR2_N VDD VDD sg13_lv_pmos w=240u l=0.13u ng=10 ad=36.0p as=43.2p pd=264u ps=317u
.ends header
