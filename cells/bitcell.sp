* bitcell: 6T SRAM cell, symmetric. Ports BL BLB WL VDD VSS.
* Storage nodes Q (BL side) and QB (BLB side).
* Sizes set by the butterfly read SNM (benches/snm.sp; 1.32 V, ff and fs, 85 C) and the
* write trip point WTP (benches/write_margin.sp, WL at VDD; 1.08 V, ss and sf, -40 C) on
* the schematic with kit mismatch. Design targets: read SNM mean - 6 sigma >= 90 mV at
* fast and fs; WTP mean - 6 sigma >= -100 mV at slow and sf (the negative bit-line adds
* its 150-190 mV on top), and the WTP as high as the read target leaves room for.
* Final sizes, signoff sim, 50 samples a corner (mean / sigma -> mean - 6 sigma):
*   read SNM  fast 183.3 / 10.3 mV -> 121.6 mV     fs   190.5 / 10.2 mV -> 129.6 mV
*   WTP       slow 311.7 / 18.8 mV -> 198.9 mV     sf   302.1 / 18.4 mV -> 191.5 mV
* The per-device figures below are from 20-sample sweeps of one size at a time.
* Junction areas as drawn by layout/column.py and extracted in the array: a diffusion
* shared with the mirrored neighbour or with the other device of the column counts half.
.subckt bitcell BL BLB WL VDD VSS
* pull-down 0.36/0.13: read SNM. With the pass gate 0.20/0.15 and pull-up 0.15/0.17, PD
* 0.30 gave fast read SNM 169 / 10.4 mV (mean - 6 sigma 107 mV: too near 90 for a
* 20-sample sigma and the drawn cell), 0.36 gave 186 / 9.6 mV (128 mV) for -9 mV of sf
* WTP. Beta = (0.36/0.13)/(0.20/0.16) = 2.2.
XPDL Q  QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.068p as=0.068p pd=0.77u ps=0.74u
XPDR QB Q  VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.068p as=0.068p pd=0.77u ps=0.74u
* pass-gate 0.20/0.16: width 0.18 -> 0.22 moved fast read SNM 191 -> 179 mV and sf WTP
* 284 -> 293 mV, so 0.20 sits between. L 0.13 -> 0.15 raised both (read +3 mV, sf WTP
* +16 mV, PD 0.30); 0.16 with the 0.18 pull-up gave sf WTP 301 mV for -2 mV of read SNM.
XPGL BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.059p as=0.068p pd=0.74u ps=0.77u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.059p as=0.068p pd=0.74u ps=0.77u
* pull-up 0.15/0.18: minimum width, lengthened so the pass gate pulls Q under the trip
* point at a higher bit-line. PD 0.30, PG 0.20/0.13: L 0.13 / 0.15 / 0.17 / 0.20 gave
* sf WTP 235 / 262 / 279 / 295 mV and fast read SNM 192 / 177 / 167 / 155 mV; 0.20 took
* read SNM mean - 6 sigma to 89 mV, under the target.
XPUL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.101p as=0.056p pd=1.34u ps=0.74u
XPUR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.101p as=0.056p pd=1.34u ps=0.74u
.ends bitcell
