* dor8_1: footed domino OR, 8 inputs
* rendered by fendo.render from fendo/templates/domino_or.spice.j2 and cells/dor8_1/sizing.toml; do not edit
.subckt dor8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS
XMpre0 dyn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMkeep dyn Z VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XMfoot0 foot CLK VSS VSS sg13_lv_nmos w=0.66u l=0.13u
XMa0 dyn A0 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa1 dyn A1 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa2 dyn A2 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3 dyn A3 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4 dyn A4 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa5 dyn A5 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa6 dyn A6 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMa7 dyn A7 foot VSS sg13_lv_nmos w=0.5u l=0.13u
XMzn0 Z dyn VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMzp0 Z dyn VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends
