* ----------------------------------------------------------------------------
* sae_timer.sp: sense-enable replica timer, VDDP domain
* ----------------------------------------------------------------------------
.subckt sae_timer WLREQ RD SAE VDDP VSS
* ---- word-line replica ----
* The replica row's NAND2 takes RD with WLREQ, so it rises in reads only. WLREQ is the
* decoder's WLEN before the done latch, so SAE stays up for the whole high phase. Its
* driver is the row driver's 2.0/2.0 (the real rows have 3.0 um PMOS) onto 22 pass
* gates at bitcell size and 27 fF of wire. The load is the trim: with equal drivers, 26
* gates on 33 fF gave a split at SAE of 219 mV at slow with no mismatch, a sense margin
* of 135 mV (mean - 3 sigma, 50 samples) and read access 2.62 ns at slow, and 16 gates
* on 20 fF gave 134 mV.
XR3 R3 WLREQ RD VDDP VSS sg13g2_nand2_2
XRP RWL R3 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XRN RWL R3 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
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
* wire: a quarter of a word line (2.13 fF a slice, extracted)
CWL  RWL VSS 27f
* ---- enable ----
* SAN trips low, near 0.35 VDDP on the rising replica word line, so SAE starts before
* the replica is half up.
XSP SAN RWL VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XSN SAN RWL VSS  VSS  sg13_lv_nmos w=4.0u l=0.13u ng=4 ad=0.60p as=0.90p pd=5.2u ps=7.8u
* SAE driver onto the 16 amplifiers and the wire (about 390 fF): one inverter skewed for
* the rising edge, which sets how fast the amplifiers resolve. Its PMOS is a fifth wider
* than the two inv_16 it replaces; SAE's fall, at the end of the cycle, is not timed, so
* the NMOS is a sixth of theirs and SAN's load falls from 87 to about 65 fF.
XOP SAE SAN VDDP VDDP sg13_lv_pmos w=44u l=0.13u ng=22 ad=8.3p as=9.1p pd=58u ps=66u
XON SAE SAN VSS  VSS  sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.6p as=1.2p pd=5.2u ps=10.4u
.ends sae_timer
