* extracted column excerpt for the model's capacitance reader
.subckt column WL15 SAE VDD VSS
X0 VSS xb15_qb xb15_q VSS sg13_lv_nmos w=0.36u l=0.13u
Cw1 WL15 VSS 1.5e-15
Cw2 WL15 bl 0.25f
Cw3 SAE VSS 3e-15
Cw4 bl VSS 8e-15
.ends column
.subckt sae_timer WLEN RD SAE VDDP VSS
CWL RWL VSS 10f
.ends sae_timer
