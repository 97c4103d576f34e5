* Hand-written stand-in for a kit cell file, for tests of scripts/kit_pins.py:
* a .subckt line continued with '+', parameters on it, and two devices.
.SUBCKT nokit_nand2_1 Y
+ A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
