* ----------------------------------------------------------------------------
* sae_timer.sp: sense-enable replica timer, VDDP domain
* ----------------------------------------------------------------------------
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
* ---- split and enable ----
* SAE = RD and WLEN and the replica word line seen up. RD and WLEN are combined
* ahead of the timed edge, so the timed path is the replica's detector, one NOR2 and
* two inverters tapering up to the 16 SA tails and isolation gates plus the wire
* (about 100 fF): a 20 to 60 ps edge. The detector's fan-out loads set the split
* at SAE (sense_margin row).
XRW  RWB RD WLEN VDDP VSS sg13g2_nand2_1
XS1  S1  RWL VDDP VSS sg13g2_inv_1
XF1  FA1 S1  VDDP VSS sg13g2_inv_1
XF2  FA2 S1  VDDP VSS sg13g2_inv_1
XG   SAP S1  RWB VDDP VSS sg13g2_nor2_2
XB1  SAN SAP VDDP VSS sg13g2_inv_4
XO   SAE SAN VDDP VSS sg13g2_inv_16
.ends sae_timer
