* dor8_1 in part, as Magic's extraction writes it
.subckt dor8_1 A0 CLK Z VDD VSS
X0 dyn A0 foot VSS sg13_lv_nmos ad=0.1175p pd=0.97u as=0.1175p ps=0.97u w=0.5u l=0.13u pre_layout=0
X1 dyn CLK VDD VDD sg13_lv_pmos ad=0.1056p pd=0.97u as=0.1945p ps=1.37u w=0.5u l=0.13u pre_layout=0
X2 VSS dyn Z VSS sg13_lv_nmos ad=0.14617p pd=1.13u as=0.17325p ps=1.67u w=0.45u l=0.13u pre_layout=0
Cw0 A0 dyn 1e-16
Cw1 CLK dyn 2e-16
Cw2 VSS dyn 5e-16
Cw3 Z dyn 3e-16
Cw4 VDD Z 4e-16
Cw5 VSS Z 1e-16
Cw6 dyn foot 4e-16
.ends dor8_1
