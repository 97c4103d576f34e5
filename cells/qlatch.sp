* ----------------------------------------------------------------------
*  qlatch.sp     Output latch with isolation, on VDD
* ----------------------------------------------------------------------
* SO low = read data 0, SO_N low = read data 1; both sit high while SAE is low.
* ISO = 1 holds Q through sleep while SO and SO_N collapse with VDDP.
.subckt qlatch SO SO_N ISO Q VDD VSS
* isolation: OR gates on VDD; with ISO = 1 their outputs sit high whatever SO/SO_N do
XOR_R R_N SO   ISO VDD VSS sg13g2_or2_1
XOR_S S_N SO_N ISO VDD VSS sg13g2_or2_1
* NAND set-reset latch: S_N low sets QI (data 1), R_N low resets it (data 0)
XNS QI  S_N QIB VDD VSS sg13g2_nand2_1
XNR QIB R_N QI  VDD VSS sg13g2_nand2_1
* output stage: inverter from QIB drives the Q pin, so the pin load never touches the latch
XOUT Q QIB VDD VSS sg13g2_inv_2
.ends qlatch
