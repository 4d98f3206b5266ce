dor8_1 noise margin: lowest dynamic node less the output inverter's threshold
* rendered by fendo.bench from benches/templates/margin.sp.j2 and benches/conditions.toml; do not edit
.param slew=0.0966n load=0.0234p period=2n noise=0.15
.param ramp={slew/0.6}

* A0 discharges the dynamic node and the foot in the first evaluation and falls to the noise
* level once CLK is low, while the other inputs sit there throughout. The precharge then also
* charges the foot through A0, so the second evaluation grounds it again and the third one,
* which starts with the foot discharged, is measured.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} {ramp} {ramp} {period/2-ramp} {period})
va0 a0 0 pwl(0 {vdd} {period+period/20} {vdd} {period+period/20+ramp} {noise})
vnoise noise 0 {noise}

x1 a0 noise noise noise noise noise noise noise clk z vdd 0 dor8_1
c1 z 0 {load}

* output inverter alone, for its switching threshold
vsweep sweep 0 0
xinverter sweep sweep_out vdd 0 dor8_1_inverter
.subckt dor8_1_inverter in out VDD VSS
XMn0 out in VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMp0 out in VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends

.control
set num_threads=1
dc vsweep 0 1.5 0.5m
meas dc threshold when v(sweep_out)=v(sweep)
tran 1p 6.2n
meas tran lowest min v(x1.dyn) from=5.0n to=6n
let dyn_mv = 1000*(lowest - dc1.threshold)
print dyn_mv
.endc

.end
