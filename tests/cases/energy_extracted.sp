* column, extracted by Magic
.subckt column WL DIN SO VDDP VDD VSS
X0 VDD xb0_qb xb0_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.18u
X1 xb1_q xb1_qb VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.18u
X2 VSS xb0_qb xb0_q VSS sg13_lv_nmos w=0.36u l=0.13u
X3 bl WL xb0_q VSS sg13_lv_nmos w=0.2u l=0.16u
X4 VSS xb1_qb xb1_q VSS sg13_lv_nmos w=0.36u l=0.13u
X5 xb1_q WL bl VSS sg13_lv_nmos w=0.2u l=0.16u
X6 VDDP VSS bl VDDP sg13_lv_pmos w=1u l=0.13u
X7 xwd_dinb DIN VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
X8 xwd_dinb DIN xwd_xi_net1 VSS sg13_lv_nmos w=0.74u l=0.13u
X9 bl xwd_dinb VSS VSS sg13_lv_nmos w=2u l=0.13u
X10 SO bl VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u
X11 SO bl xsa_xo_net1 VSS sg13_lv_nmos w=0.74u l=0.13u
X12 xsa_s xsa_s xsa_s VDDP sg13_lv_pmos w=0.25u l=0.13u
X13 VDDP VDDP VDDP VDDP sg13_lv_pmos w=0.25u l=0.13u
R0 xwd_xi_net1 VSS 1
R1 xsa_xo_net1 VSS 1
Cw0 bl VSS 2e-15
Cw1 bl xwd_dinb 0.5e-15
Cw2 xb1_q VDD 0.25e-15
Rfloat0 net_1_2_3 0 1e15
.ends column
