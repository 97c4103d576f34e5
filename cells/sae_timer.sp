* ----------------------------------------------------------------------------
* sae_timer.sp: sense-enable replica timer, VDDP domain
* ----------------------------------------------------------------------------
.subckt sae_timer WLEN RD SAE VDDP VSS
* ---- word-line replica ----
* The replica row's NAND2 takes RD with WLEN, so it rises in reads only. Its driver is
* a row driver (2.0/1.0) onto 8 pass gates at bitcell size and 10 fF of wire, a quarter
* of a row. The load is the trim: with the whole row's 32 gates and 34 fF, SAE came with
* 340 mV on the bit-lines at slow, where the sense margin needs about 150 to 250 mV.
* This trim fires SAE about 0.26 ns after the real word line at slow.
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
* wire: a quarter of a word line (2.13 fF a slice, extracted)
CWL  RWL VSS 10f
* ---- enable ----
* SAN trips low, near 0.35 VDDP on the rising replica word line, so SAE starts before
* the replica is half up; its 4.0 um NMOS pulls the two inv_16 inputs (87 fF) down
* sharply. The two inv_16 drive the 16 SA tails, isolation and detector-foot gates and
* output NANDs plus the wire (about 350 fF). A four-stage taper from an inv_1 had sharper
* edges but came 0.1 ns later.
XSP SAN RWL VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XSN SAN RWL VSS  VSS  sg13_lv_nmos w=4.0u l=0.13u ng=4 ad=0.60p as=0.90p pd=5.2u ps=7.8u
XO1 SAE SAN VDDP VSS sg13g2_inv_16
XO2 SAE SAN VDDP VSS sg13g2_inv_16
.ends sae_timer
