* ----------------------------------------------------------------------
*  wdrv.sp       Negative bit-line write driver, on VDDP
* ----------------------------------------------------------------------
* The kicked plate pushes NBL and the 0-side bit-line below VSS by about
* VDDP * C_B / (C_B + C_BL + C_NBL). The pull-down window stays open until WLOFF
* reports the word line down; then the footer closes first and the plate rises
* before precharge is released.
.subckt wdrv BL BLB DIN WLEN WLOFF WR KICK VDDP VSS
* ---- window: WR and (WLEN or word line not yet seen down) ----
XIW  WLENB WLEN VDDP VSS sg13g2_inv_1
XNW  WIN   WLENB WLOFF VDDP VSS sg13g2_nand2_1
XID  DINB  DIN  VDDP VSS sg13g2_inv_1
XAL  ENL   WR WIN DINB VDDP VSS sg13g2_and3_2
XAR  ENR   WR WIN DIN  VDDP VSS sg13g2_and3_2
* pull-downs: 2.0/0.13 discharges 10 fF of bit-line to 10 % of VDD in 0.3 ns at slow, in
* series with the footer (sizing/size_wdrv.py)
XNPL BL  ENL NBL VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.38p as=0.38p pd=2.76u ps=2.76u
XNPR BLB ENR NBL VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.38p as=0.38p pd=2.76u ps=2.76u
* ---- footer control: set-reset latch, set by KICK, reset (dominant) while WLOFF = 1 ----
XIK  KICKB  KICK  VDDP VSS sg13g2_inv_1
XIO  WLOFFB WLOFF VDDP VSS sg13g2_inv_1
XL1  FOFF KICKB FON  VDDP VSS sg13g2_nand2_1
XL2  FON  WLOFFB FOFF VDDP VSS sg13g2_nand2_1
* footer gate buffer, then the plate one stage later: footer opens before the plate
* falls, and closes before the plate rises
XBF  FG  FON VDDP VSS sg13g2_buf_2
XBP  PL  FG  VDDP VSS sg13g2_buf_2
* footer: 4.0/0.13, twice the pull-down, so the series pair stays pull-down limited; drawn
* as four 1.0 um fingers between the pull-downs
XNF  NBL FG VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
* coupling capacitor: kit MIM 1.4 x 1.4 um = 3.2 fF with fringe; top plate on NBL, bottom
* plate (the larger parasitic) on the driven plate node; sets about -170 mV at typ with
* C_BL about 10 fF and C_NBL about 4 fF (sizing/size_wdrv.py)
XCB  NBL PL cap_cmim w=1.4u l=1.4u
.ends wdrv
