* ----------------------------------------------------------------------
*  column.sp     One bit: 16 cells and their periphery
* ----------------------------------------------------------------------
* Row r is the cell on WLr. The array is on VDD, the periphery on VDDP. The bit-line
* wire comes with the extracted layout (layout/column.py).
.subckt column WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ PCH_N DIN WLEN WLOFF WR KICK SAE SO SO_N VDDP VDD VSS
XB0 BL BLB WL0 VDD VSS bitcell
XB1 BL BLB WL1 VDD VSS bitcell
XB2 BL BLB WL2 VDD VSS bitcell
XB3 BL BLB WL3 VDD VSS bitcell
XB4 BL BLB WL4 VDD VSS bitcell
XB5 BL BLB WL5 VDD VSS bitcell
XB6 BL BLB WL6 VDD VSS bitcell
XB7 BL BLB WL7 VDD VSS bitcell
XB8 BL BLB WL8 VDD VSS bitcell
XB9 BL BLB WL9 VDD VSS bitcell
XB10 BL BLB WL10 VDD VSS bitcell
XB11 BL BLB WL11 VDD VSS bitcell
XB12 BL BLB WL12 VDD VSS bitcell
XB13 BL BLB WL13 VDD VSS bitcell
XB14 BL BLB WL14 VDD VSS bitcell
XB15 BL BLB WL15 VDD VSS bitcell
XPC BL BLB PCH_N VDDP precharge
XWD BL BLB DIN WLEN WLOFF WR KICK VDDP VSS wdrv
XSA BL BLB SAE SO SO_N VDDP VSS senseamp
.ends column
