* ----------------------------------------------------------------------------
* sae_timer.sp: sense-enable replica timer, VDDP domain
* ----------------------------------------------------------------------------
.subckt sae_timer WLEN RD SAE VDDP VSS
* ---- word-line replica ----
* The replica row's NAND2 takes RD with WLEN, so it rises in reads only; the driver is
* a row driver (2.0/1.0) onto a row's 32 pass-gate loads (bitcell size) and the word
* line's wire, so RWL rises with the real word line at every corner.
XR3 R3 WLEN RD VDDP VSS sg13g2_nand2_2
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
* wire of a word line across 16 slices (2.13 fF a slice, extracted)
CWL  RWL VSS 34f
* ---- enable ----
* Two inverters tapering up to the 16 SA tails, isolation and detector-foot gates and
* the output NANDs plus the wire (about 230 fF): SAE rises in about 40 ps at slow. The
* inv_4 input on RWL (11 fF) is the split delay: SAE comes about 0.1 ns after the
* real word line, with about 200 mV on the bit-lines at slow (sense_margin row).
XB1 SAN RWL VDDP VSS sg13g2_inv_4
XO  SAE SAN VDDP VSS sg13g2_inv_16
.ends sae_timer
