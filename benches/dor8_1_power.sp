dor8_1 clock power: all inputs low
* rendered by fendo.bench from benches/templates/power.sp.j2 and benches/conditions.toml; do not edit
.param slew=0.0966n load=0.0234p period=2n
.param ramp={slew/0.6}

* supply and a free-running clock, every input low
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} {ramp} {ramp} {period/2-ramp} {period})

x1 0 0 0 0 0 0 0 0 clk z vdd 0 dor8_1
c1 z 0 {load}

* The clock source is charged with the charge that it delivers times VDD, as a CMOS driver
* would draw from its own supply. An ideal source gets back on the falling edge what it gave
* on the rising one, so its own average power is close to zero.
.control
set num_threads=1
tran 1p 40n
let supply = -v(vdd)*i(vdd)
let delivered = -i(vclk)
let charging = delivered*(delivered gt 0)
meas tran supply_w avg supply from=0 to=40n
meas tran clock_a avg charging from=0 to=40n
let clk_uw = 1e6*(supply_w + v(vdd)[0]*clock_a)
print clk_uw
.endc

.end
