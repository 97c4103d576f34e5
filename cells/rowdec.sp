* ----------------------------------------------------------------------------
* rowdec.sp: word-line timing, predecode and row drivers
* ----------------------------------------------------------------------------
* The 16 driver rows and the 32 replica loads are regular; they were typed out by a shell
* loop when this file was first written and are kept by hand since.
.subckt rowdec A3 A2 A1 A0 CLKG ACC CLAMP PCH_FORCE SAE
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ WLEN WLREQ WLOFF PCH_N VDDP VDD VSS
* ---- timing ----
XET  ET   CLKG VDDP VSS sg13g2_buf_2
* WLEN delay: one kit delay cell after the early tap, in place of four loaded inverters.
* WLEN = D4 and ACC, so D4 must rise after ACC has fallen in an idle cycle after an
* access, and WLEN after the address has reached the low predecode (design review R17).
* The sd2 cell gives 0.32 ns from CLKG at slow unloaded, against 0.38 ns for the old
* chain; the sd1 cell's 0.25 ns is as short as the chain without its loads (design notes).
XDLY D4   ET VDDP VSS sg13g2_dlygate4sd2_1
* ---- done latch: one word-line pulse a cycle ----
* Set by SAE's rising edge; while D4 is low it follows SAE, so it clears only once the
* cycle's SAE has fallen. A reset forces CLKG and so D4 low. A latch cleared by D4 alone
* would let WLEN rise again while SAE was still up.
XDSI SAEB SAE   VDDP VSS sg13g2_inv_1
XDL1 DONE SAEB  DONEB VDDP VSS sg13g2_nand2_1
XDL2 DONEB D4   DONE  VDDP VSS sg13g2_nand2_1
* WLEN = D4 and ACC and not DONE. D4 comes last on the rising edge, so it takes the
* device next to the output; DONEB ends a read from the bottom of the stack.
XWEN WLENN D4 ACC DONEB VDDP VSS pdec3
XWEI WLENI WLENN VDDP VSS sg13g2_inv_4
* WLEN to the two timers' write gates, beside the decoder
XWBF WLEN WLENI VDDP VSS sg13g2_buf_2
* WLREQ, not cut by the done latch, keeps sae_timer's replica and SAE up to the end of
* the high phase. The buffer puts its edge where the old WLEN buffer's was, which the
* replica's trim assumes.
XWRQ WLRQI D4 ACC VDDP VSS sg13g2_and2_1
XWRB WLREQ WLRQI VDDP VSS sg13g2_dlygate4sd1_1
* ---- address inversion and predecode ----
XIA0 A0B A0 VDDP VSS sg13g2_inv_1
XIA1 A1B A1 VDDP VSS sg13g2_inv_1
XIA2 A2B A2 VDDP VSS sg13g2_inv_1
XIA3 A3B A3 VDDP VSS sg13g2_inv_1
* low group: A1 A0 with WLEN (each line drives 4 NAND2 plus the wire)
XL0N L0N WLENI A0B A1B VDDP VSS pdec3
XL1N L1N WLENI A0  A1B VDDP VSS pdec3
XL2N L2N WLENI A0B A1  VDDP VSS pdec3
XL3N L3N WLENI A0  A1  VDDP VSS pdec3
* SAE itself ends a read's word line here, two stages before the word-line driver, where
* the path through the done latch and WLEN took 0.36 ns at typ and the bit-line fell to
* 0.15 V. SAE stays up until D4 has fallen, and by then the done latch holds the low
* predecode lines high, so the row cannot open again.
XL0  LO0 L0N SAE VDDP VSS lonor
XL1  LO1 L1N SAE VDDP VSS lonor
XL2  LO2 L2N SAE VDDP VSS lonor
XL3  LO3 L3N SAE VDDP VSS lonor
* high group: A3 A2, not gated
XH0N H0N A2B A3B VDDP VSS sg13g2_nand2_1
XH1N H1N A2  A3B VDDP VSS sg13g2_nand2_1
XH2N H2N A2B A3  VDDP VSS sg13g2_nand2_1
XH3N H3N A2  A3  VDDP VSS sg13g2_nand2_1
XH0  HI0 H0N VDDP VSS sg13g2_inv_2
XH1  HI1 H1N VDDP VSS sg13g2_inv_2
XH2  HI2 H2N VDDP VSS sg13g2_inv_2
XH3  HI3 H3N VDDP VSS sg13g2_inv_2
* ---- clamp enable, always-on rail: holds the clamps while VDDP is down ----
XCB  CLMP CLAMP VDD VSS sg13g2_buf_2
* ---- word-line drivers: NAND2 (kit) and an inverter of 3.0/2.0 um, which drives the 32
* pass gates of a row (0.20/0.16) plus the wire in about 50 ps at typ (sizing/size_rowdec.py
* sized 2.0/1.0). The PMOS is wider than sae_timer's replica driver, so the bit-lines
* split sooner against SAE, and the NMOS is 2.0 um because a read's word line ends on
* its fall.
* Clamp: 0.5/0.13 NMOS, only a holder against leakage in sleep.
XW0N WN0 LO0 HI0 VDDP VSS sg13g2_nand2_2
XW0P WL0 WN0 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW0D WL0 WN0 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW0C WL0 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW1N WN1 LO1 HI0 VDDP VSS sg13g2_nand2_2
XW1P WL1 WN1 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW1D WL1 WN1 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW1C WL1 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW2N WN2 LO2 HI0 VDDP VSS sg13g2_nand2_2
XW2P WL2 WN2 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW2D WL2 WN2 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW2C WL2 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW3N WN3 LO3 HI0 VDDP VSS sg13g2_nand2_2
XW3P WL3 WN3 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW3D WL3 WN3 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW3C WL3 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW4N WN4 LO0 HI1 VDDP VSS sg13g2_nand2_2
XW4P WL4 WN4 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW4D WL4 WN4 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW4C WL4 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW5N WN5 LO1 HI1 VDDP VSS sg13g2_nand2_2
XW5P WL5 WN5 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW5D WL5 WN5 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW5C WL5 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW6N WN6 LO2 HI1 VDDP VSS sg13g2_nand2_2
XW6P WL6 WN6 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW6D WL6 WN6 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW6C WL6 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW7N WN7 LO3 HI1 VDDP VSS sg13g2_nand2_2
XW7P WL7 WN7 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW7D WL7 WN7 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW7C WL7 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW8N WN8 LO0 HI2 VDDP VSS sg13g2_nand2_2
XW8P WL8 WN8 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW8D WL8 WN8 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW8C WL8 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW9N WN9 LO1 HI2 VDDP VSS sg13g2_nand2_2
XW9P WL9 WN9 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW9D WL9 WN9 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW9C WL9 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW10N WN10 LO2 HI2 VDDP VSS sg13g2_nand2_2
XW10P WL10 WN10 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW10D WL10 WN10 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW10C WL10 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW11N WN11 LO3 HI2 VDDP VSS sg13g2_nand2_2
XW11P WL11 WN11 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW11D WL11 WN11 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW11C WL11 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW12N WN12 LO0 HI3 VDDP VSS sg13g2_nand2_2
XW12P WL12 WN12 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW12D WL12 WN12 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW12C WL12 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW13N WN13 LO1 HI3 VDDP VSS sg13g2_nand2_2
XW13P WL13 WN13 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW13D WL13 WN13 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW13C WL13 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW14N WN14 LO2 HI3 VDDP VSS sg13g2_nand2_2
XW14P WL14 WN14 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW14D WL14 WN14 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW14C WL14 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XW15N WN15 LO3 HI3 VDDP VSS sg13g2_nand2_2
XW15P WL15 WN15 VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u ng=3 ad=0.45p as=0.90p pd=3.9u ps=7.8u
XW15D WL15 WN15 VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XW15C WL15 CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* ---- WLOFF: replica of one row's path (low-group NAND3-INV, NAND2, driver) onto a
* replica far word line with the same load as a real one (the 32 pass gates of a row,
* bitcell size 0.20/0.16, plus wire) ----
XRLN RLN WLENI VDDP VDDP VDDP VSS pdec3
XRL  RLO RLN VDDP VSS sg13g2_inv_2
XRWN RWN RLO VDDP VDDP VSS sg13g2_nand2_2
XRWP RWL RWN VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XRWD RWL RWN VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XRWC RWL CLMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XRG0 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG1 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG2 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG3 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG4 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG5 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG6 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG7 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG8 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG9 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG10 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG11 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG12 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG13 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG14 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG15 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG16 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG17 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG18 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG19 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG20 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG21 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG22 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG23 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG24 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG25 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG26 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG27 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG28 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG29 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG30 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
XRG31 VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
* far word line's wire across 16 slices (2.13 fF a slice, extracted)
CRW  RWL VSS 34f
* "word line down" detector: weak PMOS, strong NMOS (trip near 0.3 VDDP), so its output
* WDN rises only once the replica word line is well down
XOP  WDN RWL VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XON  WDN RWL VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3.0u ps=3.0u
* WLOFF = 1 while the word lines are down; it drives the precharge delay and wctl
XOB  WLOFF WDN VDDP VSS sg13g2_buf_1
* ---- precharge control: PCH_N = (ET or word line up, seen two gates late) and not PCH_FORCE
XPD1 WUP1 WLOFF VDDP VSS sg13g2_inv_1
XPD2 WUP2 WUP1 VDDP VSS sg13g2_inv_1
XPD3 WUP  WUP2 VDDP VSS sg13g2_inv_1
XPN1 PX   ET WUP VDDP VSS sg13g2_nor2_1
XPN2 PCHI PX PCH_FORCE VDDP VSS sg13g2_nor2_1
* PCH_N drives 16 x 2.5 um of PMOS gates plus the wire, about 70 fF
XPBF PCH_N PCHI VDDP VSS sg13g2_buf_8
.ends rowdec

* ---- low predecode NAND3 ----
* WLEN arrives last, so it takes the device next to the output, where the stack below
* is already discharged. NMOS 3 x 2.2 um (the kit nand3_1 has 0.74) pull the inv_4
* input down in about half the time at slow.
.subckt pdec3 Y EN A B VDDP VSS
XPE Y  EN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
XPA Y  A  VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
XPB Y  B  VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
XNE Y  EN N1   VSS  sg13_lv_nmos w=2.2u  l=0.13u ng=2 ad=0.42p as=0.75p pd=2.98u ps=5.96u
XNA N1 A  N2   VSS  sg13_lv_nmos w=2.2u  l=0.13u ng=2 ad=0.42p as=0.42p pd=2.98u ps=2.98u
XNB N2 B  VSS  VSS  sg13_lv_nmos w=2.2u  l=0.13u ng=2 ad=0.42p as=0.75p pd=2.98u ps=5.96u
.ends pdec3

* ---- low predecode driver: NOR2 of the predecode line and SAE ----
* Series PMOS of 8.0 um each give the rising edge about the drive of an inv_4 into four
* NAND2 inputs and the wire, on the read access path. The SAE NMOS is doubled, because
* its edge ends the read.
.subckt lonor Y A E VDDP VSS
XPE N1 E    VDDP VDDP sg13_lv_pmos w=8.0u l=0.13u ng=4 ad=1.20p as=1.60p pd=10.4u ps=13.9u
XPA Y  A    N1   VDDP sg13_lv_pmos w=8.0u l=0.13u ng=4 ad=1.20p as=1.60p pd=10.4u ps=13.9u
XNA Y  A    VSS  VSS  sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.22p as=0.44p pd=2.1u ps=4.2u
XNE Y  E    VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u ng=2 ad=0.45p as=0.90p pd=3.6u ps=7.2u
.ends lonor
