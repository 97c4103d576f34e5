* ----------------------------------------------------------------------
*  sevnblram.sp    Macro top level, 16 words x 16 bits
* ----------------------------------------------------------------------
* ctrl (rtl/sevnblram_ctrl.sv placed and routed on kit cells) and the qlatches sit on
* VDD; header, row decoder, columns and timers on VDDP behind the header.
* Needs the column (extracted from its layout by signoff) and the generated
* build/ctrl/sevnblram_ctrl.sp.
* The 16 column and qlatch lines are regular; they were typed out by a shell loop when
* this file was first written and are kept by hand since.
.subckt sevnblram CLK RST_N PD EN WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ READY VDD VSS
XCTL CLK RST_N PD EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ RD WR ACC CLKG HDR1_N HDR2_N CLAMP PCH_FORCE ISO READY VDD VSS sevnblram_ctrl
XHDR HDR1_N HDR2_N VDD VDDP header
* VDDP decap, kit MIM 30 x 30 um (1.4 pF), the header's (see cells/header.sp), for the
* bit-line restore of an access. No MIM decap sits on VDD: the kit's cap_cmim carries a
* 55 mohm series resistor, and that femtosecond node on the pin-driven VDD rail stopped
* the macro bench with "timestep too small" (doc/design-notes.md)
XCDP VDDP VSS cap_cmim w=30u l=30u
XRD AQ3 AQ2 AQ1 AQ0 CLKG ACC CLAMP PCH_FORCE SAE
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ WLEN WLREQ WLOFF PCH_N VDDP VDD VSS rowdec
* nbl_timer's replica starts from WWLEN, as the write drivers' window does
XNT WWLEN WR KICK VDDP VSS nbl_timer
XST WLREQ RD SAE VDDP VSS sae_timer
* the write drivers' WLEN and WLOFF pins take the write-only copies
XWC WLEN WLOFF WR WWLEN WWLOFF VDDP VSS wctl
* Control-line runs from the timers beside the row decoder to column 0, one slice
* width (4.8 um) at the slice's own figure (WWLEN 1.45, KICK 1.50 fF extracted). Word
* lines get none, because the row drivers abut column 0 and every slice carries its
* own segment.
CWPCH PCH_N VSS 1.5f
CWWLE WWLEN  VSS 1.5f
CWWLO WWLOFF VSS 1.5f
CWWR  WR    VSS 1.5f
CWK   KICK  VSS 1.5f
CWSAE SAE   VSS 1.5f
XC0 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ0 WWLEN WWLOFF WR KICK SAE SO0 SON0 VDDP VDD VSS column
XC1 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ1 WWLEN WWLOFF WR KICK SAE SO1 SON1 VDDP VDD VSS column
XC2 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ2 WWLEN WWLOFF WR KICK SAE SO2 SON2 VDDP VDD VSS column
XC3 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ3 WWLEN WWLOFF WR KICK SAE SO3 SON3 VDDP VDD VSS column
XC4 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ4 WWLEN WWLOFF WR KICK SAE SO4 SON4 VDDP VDD VSS column
XC5 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ5 WWLEN WWLOFF WR KICK SAE SO5 SON5 VDDP VDD VSS column
XC6 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ6 WWLEN WWLOFF WR KICK SAE SO6 SON6 VDDP VDD VSS column
XC7 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ7 WWLEN WWLOFF WR KICK SAE SO7 SON7 VDDP VDD VSS column
XC8 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ8 WWLEN WWLOFF WR KICK SAE SO8 SON8 VDDP VDD VSS column
XC9 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ9 WWLEN WWLOFF WR KICK SAE SO9 SON9 VDDP VDD VSS column
XC10 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ10 WWLEN WWLOFF WR KICK SAE SO10 SON10 VDDP VDD VSS column
XC11 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ11 WWLEN WWLOFF WR KICK SAE SO11 SON11 VDDP VDD VSS column
XC12 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ12 WWLEN WWLOFF WR KICK SAE SO12 SON12 VDDP VDD VSS column
XC13 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ13 WWLEN WWLOFF WR KICK SAE SO13 SON13 VDDP VDD VSS column
XC14 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ14 WWLEN WWLOFF WR KICK SAE SO14 SON14 VDDP VDD VSS column
XC15 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 PCH_N DQ15 WWLEN WWLOFF WR KICK SAE SO15 SON15 VDDP VDD VSS column
XQ0 SO0 SON0 ISO Q0 VDD VSS qlatch
XQ1 SO1 SON1 ISO Q1 VDD VSS qlatch
XQ2 SO2 SON2 ISO Q2 VDD VSS qlatch
XQ3 SO3 SON3 ISO Q3 VDD VSS qlatch
XQ4 SO4 SON4 ISO Q4 VDD VSS qlatch
XQ5 SO5 SON5 ISO Q5 VDD VSS qlatch
XQ6 SO6 SON6 ISO Q6 VDD VSS qlatch
XQ7 SO7 SON7 ISO Q7 VDD VSS qlatch
XQ8 SO8 SON8 ISO Q8 VDD VSS qlatch
XQ9 SO9 SON9 ISO Q9 VDD VSS qlatch
XQ10 SO10 SON10 ISO Q10 VDD VSS qlatch
XQ11 SO11 SON11 ISO Q11 VDD VSS qlatch
XQ12 SO12 SON12 ISO Q12 VDD VSS qlatch
XQ13 SO13 SON13 ISO Q13 VDD VSS qlatch
XQ14 SO14 SON14 ISO Q14 VDD VSS qlatch
XQ15 SO15 SON15 ISO Q15 VDD VSS qlatch
.ends sevnblram
