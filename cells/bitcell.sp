* ----------------------------------------------------------------------
*  bitcell.sp    6T SRAM cell, symmetric
* ----------------------------------------------------------------------
* Junction areas as drawn: a diffusion shared with the mirrored neighbour or with the
* other device of the column counts half.
.subckt bitcell BL BLB WL VDD VSS

* ---- pull-down ----
* 0.36/0.13 sets read SNM at fast and fs; beta = (0.36/0.13)/(0.20/0.16) = 2.2
XPDL Q  QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.068p as=0.068p pd=0.77u ps=0.74u
XPDR QB Q  VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.068p as=0.068p pd=0.77u ps=0.74u

* ---- pass gate ----
* 0.20/0.16 sits between read SNM at fast and write trip point at sf
XPGL BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.059p as=0.068p pd=0.74u ps=0.77u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.059p as=0.068p pd=0.74u ps=0.77u

* ---- pull-up ----
* minimum width, lengthened to 0.18 so the cell flips at a higher bit-line
XPUL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.101p as=0.056p pd=1.34u ps=0.74u
XPUR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.101p as=0.056p pd=1.34u ps=0.74u
.ends bitcell
