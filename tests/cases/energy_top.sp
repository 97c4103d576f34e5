* ----------------------------------------------------------------------
*  energy_top.sp    Small top for the energy bench's metering tests
* ----------------------------------------------------------------------
.subckt tiny CLK D Q VDD VSS
XCTL CLK D DQ EN VDD VSS ctrl
XHDR EN VDD VDDP hdr
XCDP VDDP VSS cap_cmim w=30u l=30u
XNEW DQ WLX VDDP VSS
+ gadget
XC0 WLX DQ SO0 VDDP VDD VSS column
XC1 WLX DQ SO1 VDDP VDD VSS column
XQ0 SO0 Q VDD VSS qlatch
CW WLX VSS 1.5f
.ends tiny
