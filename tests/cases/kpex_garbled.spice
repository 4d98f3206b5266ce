* dor8_1 in part, with a capacitance that cannot be read
.subckt dor8_1 A0 CLK Z VDD VSS
X0 dyn A0 foot VSS sg13_lv_nmos ad=0.1175p pd=0.97u as=0.1175p ps=0.97u w=0.5u l=0.13u pre_layout=0
Cw0 A0 dyn 1e-16
Cw1 CLK dyn 2.0e-1x6
Cw2 VDD Z 4e-16
.ends dor8_1
