* ----------------------------------------------------------------------
*  energy_column.sp    Small column and leaves for the split tests
* ----------------------------------------------------------------------
.subckt column WL DIN SO VDDP VDD VSS
XB0 BL BLB WL VDD VSS cell
XB1 BL BLB WL VDD VSS cell
XPC BL BLB VDDP pre
XWD BL DIN VDDP VSS drv
XSA BL BLB SO VDDP VSS sa
.ends column

.subckt cell BL BLB WL VDD VSS
XPU Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPD Q QB VSS VSS sg13_lv_nmos w = 0.36u l = 0.13u
XPG BL WL Q VSS sg13_lv_nmos w=0.2u l=0.16u
.ends cell

.subckt pre BL BLB VDDP
XP BL 0 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
.ends pre

.subckt drv BL DIN VDDP VSS
XI DINB DIN VDDP VSS inv
XN BL DINB VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends drv

.subckt inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
RS net1 VSS 1
.ends inv

.subckt sa BL BLB SO VDDP VSS
XO SO BL VDDP VSS inv
.ends sa
