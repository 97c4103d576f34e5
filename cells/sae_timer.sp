* sae_timer: sense-enable timing, on VDDP. Ports WLEN RD SAE VDDP VSS.
* An inverter-chain replica of the word-line rise (the decoder's NAND-INV path onto a
* word-line load) and of the bit-line split time (fan-out-loaded inverters), from
* WLEN. SAE = WLEN and RD and the delayed WLEN, so it rises after the replica delay
* and falls with WLEN at once.
.subckt sae_timer WLEN RD SAE VDDP VSS
* word-line rise replica: same gates as the decoder path (NAND3-INV predecode,
* NAND2, WL driver) onto a row's 32 pass-gate loads (bitcell size) plus the 5 fF wire
XR1 R1 WLEN VDDP VDDP VDDP VSS sg13g2_nand3_1
XR2 R2 R1 VDDP VSS sg13g2_inv_2
XR3 R3 R2 VDDP VDDP VSS sg13g2_nand2_2
XRP RWL R3 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XRN RWL R3 VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XL0 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL1 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL2 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL3 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL4 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL5 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL6 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL7 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL8 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL9 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL10 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL11 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL12 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL13 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL14 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL15 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL16 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL17 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL18 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL19 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL20 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL21 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL22 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL23 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL24 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL25 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL26 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL27 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL28 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL29 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL30 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XL31 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
CWL  RWL VSS 5f
* split replica: the time for the read current to open 120 mV on 10 fF (about 0.1 ns at
* slow for a nominal cell), as two fan-out-of-4 stages (FO4 about 45 ps at typ, 75 ps at
* slow; sizing/size_sae_timer.py); the word-line replica above carries most of the delay
XS1 S1 RWL VDDP VSS sg13g2_inv_1
XS2 S2 S1  VDDP VSS sg13g2_inv_1
XF1 FA1 S1 VDDP VSS sg13g2_inv_1
XF2 FA2 S1 VDDP VSS sg13g2_inv_1
XF3 FA3 S1 VDDP VSS sg13g2_inv_1
XF4 FB1 S2 VDDP VSS sg13g2_inv_1
XF5 FB2 S2 VDDP VSS sg13g2_inv_1
XF6 FB3 S2 VDDP VSS sg13g2_inv_1
* enable: SAE = RD and WLEN and the replica. RD and WLEN are combined ahead of the
* replica edge, so only a NAND2 and the final inverter are in the timed path; the
* inverter drives 16 SA tails (2 um gates) and isolation PMOS (1 um pairs) plus the
* wire, about 100 fF
XRW RW RD WLEN VDDP VSS sg13g2_and2_1
XG  SAEB S2 RW VDDP VSS sg13g2_nand2_2
XO  SAE  SAEB VDDP VSS sg13g2_inv_8
.ends sae_timer
