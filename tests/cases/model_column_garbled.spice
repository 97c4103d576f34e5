* extracted column excerpt with a capacitor line cut short
.subckt column WL15 SAE VDD VSS
Cw1 WL15 VSS 1.5e-15
Cw2 WL15 bl
.ends column
