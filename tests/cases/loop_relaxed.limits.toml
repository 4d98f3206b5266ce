# A relaxed copy of the specification for a trial of the loop's drawing stages: both delay rows at 500 ps.
# The specification of the Fendo library: corners and the limits that every cell is held to.
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/fendo_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["lib/fendo_slow_1p08V_125C.lib"]

# dor8_1, at an input slew of 0.0966 ns, a load of 0.0234 pF, a 2 ns clock and a 0.15 V noise level
[[spec]]
name = "dor8_1_clk_z"
figure = "dor8_1_delay.clk_z_ps"
max = 500
unit = "ps"
about = "CLK rising to Z rising, slowest input"

[[spec]]
name = "dor8_1_in_z"
figure = "dor8_1_delay.in_z_ps"
max = 500
unit = "ps"
about = "slowest input rising during evaluation to Z rising"

[[spec]]
name = "dor8_1_margin"
figure = "dor8_1_margin.dyn_mv"
min = 300
unit = "mV"
about = "lowest dynamic node less the output inverter's threshold, all inputs at the noise level"

[[spec]]
name = "dor8_1_clk_power"
figure = "dor8_1_power.clk_uw"
max = 5
unit = "uW"
about = "average power from VDD and CLK over 20 cycles, all inputs low"

[[spec]]
name = "dor8_1_area"
figure = "dor8_1.area_um2"
max = 27.216
unit = "um2"
about = "15 sites"

[[spec]]
name = "dor8_1_clk_z_stretch"
figure = "dor8_1_delay.clk_z_ps"
max = 150
unit = "ps"
stretch = true
about = "half of the fastest kit path"

[[spec]]
name = "dor8_1_in_z_stretch"
figure = "dor8_1_delay.in_z_ps"
max = 150
unit = "ps"
stretch = true
about = "half of the fastest kit path"
