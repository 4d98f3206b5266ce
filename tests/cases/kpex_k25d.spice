*** dor8_1 in part, as klayout-pex's 2.5D engine writes it
.SUBCKT dor8_1 Z CLK A0 VDD VSS
X$1 VSS \$3 Z VSS sg13_lv_nmos w=4.5e-07 l=1.3e-07 as=1.7325e-13 ad=1.46175e-13
+ ps=1.67e-06 pd=1.13e-06
X$2 \$3 A0 \$4 VSS sg13_lv_nmos w=5e-07 l=1.3e-07 as=1.483e-13 ad=1.175e-13
+ ps=1.13e-06 pd=9.7e-07
Cext_1 \$3 \$4 0.3f
Cext_2 \$3 A0 0.05f
Cext_3 \$3 CLK 0.15f
Cext_4 \$3 VSS 0.2f
Cext_5 \$3 VSS 0.25f
Cext_6 \$3 Z 0.2f
Cext_7 VDD Z 0.35f
Cext_8 VSS Z 0.05f
Cext_9 VSS VSS 0.1f
.ENDS dor8_1
