dor8_1 delay: CLK to Z and input to Z, slowest input
* rendered by fendo.bench from benches/templates/delay.sp.j2 and benches/conditions.toml; do not edit
.param slew=0.0966n load=0.0234p period=2n
.param ramp={slew/0.6}

* supply, clock rising at half a period, one input rising a quarter period later
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {period/2} 0 {period/2+ramp} {vdd})
vin in 0 pwl(0 0 {3*period/4} 0 {3*period/4+ramp} {vdd})

* CLK to Z with one input high since precharge
xclk0 vdd 0 0 0 0 0 0 0 clk zclk0 vdd 0 dor8_1
cclk0 zclk0 0 {load}
xclk1 0 vdd 0 0 0 0 0 0 clk zclk1 vdd 0 dor8_1
cclk1 zclk1 0 {load}
xclk2 0 0 vdd 0 0 0 0 0 clk zclk2 vdd 0 dor8_1
cclk2 zclk2 0 {load}
xclk3 0 0 0 vdd 0 0 0 0 clk zclk3 vdd 0 dor8_1
cclk3 zclk3 0 {load}
xclk4 0 0 0 0 vdd 0 0 0 clk zclk4 vdd 0 dor8_1
cclk4 zclk4 0 {load}
xclk5 0 0 0 0 0 vdd 0 0 clk zclk5 vdd 0 dor8_1
cclk5 zclk5 0 {load}
xclk6 0 0 0 0 0 0 vdd 0 clk zclk6 vdd 0 dor8_1
cclk6 zclk6 0 {load}
xclk7 0 0 0 0 0 0 0 vdd clk zclk7 vdd 0 dor8_1
cclk7 zclk7 0 {load}

* input to Z during evaluation, other inputs low
xin0 in 0 0 0 0 0 0 0 clk zin0 vdd 0 dor8_1
cin0 zin0 0 {load}
xin1 0 in 0 0 0 0 0 0 clk zin1 vdd 0 dor8_1
cin1 zin1 0 {load}
xin2 0 0 in 0 0 0 0 0 clk zin2 vdd 0 dor8_1
cin2 zin2 0 {load}
xin3 0 0 0 in 0 0 0 0 clk zin3 vdd 0 dor8_1
cin3 zin3 0 {load}
xin4 0 0 0 0 in 0 0 0 clk zin4 vdd 0 dor8_1
cin4 zin4 0 {load}
xin5 0 0 0 0 0 in 0 0 clk zin5 vdd 0 dor8_1
cin5 zin5 0 {load}
xin6 0 0 0 0 0 0 in 0 clk zin6 vdd 0 dor8_1
cin6 zin6 0 {load}
xin7 0 0 0 0 0 0 0 in clk zin7 vdd 0 dor8_1
cin7 zin7 0 {load}

.control
set num_threads=1
tran 1p 2n
let half = 0.5*v(vdd)[0]
meas tran clk_z0 trig v(clk) val=$&half rise=1 targ v(zclk0) val=$&half rise=1
meas tran in_z0 trig v(in) val=$&half rise=1 targ v(zin0) val=$&half rise=1
meas tran clk_z1 trig v(clk) val=$&half rise=1 targ v(zclk1) val=$&half rise=1
meas tran in_z1 trig v(in) val=$&half rise=1 targ v(zin1) val=$&half rise=1
meas tran clk_z2 trig v(clk) val=$&half rise=1 targ v(zclk2) val=$&half rise=1
meas tran in_z2 trig v(in) val=$&half rise=1 targ v(zin2) val=$&half rise=1
meas tran clk_z3 trig v(clk) val=$&half rise=1 targ v(zclk3) val=$&half rise=1
meas tran in_z3 trig v(in) val=$&half rise=1 targ v(zin3) val=$&half rise=1
meas tran clk_z4 trig v(clk) val=$&half rise=1 targ v(zclk4) val=$&half rise=1
meas tran in_z4 trig v(in) val=$&half rise=1 targ v(zin4) val=$&half rise=1
meas tran clk_z5 trig v(clk) val=$&half rise=1 targ v(zclk5) val=$&half rise=1
meas tran in_z5 trig v(in) val=$&half rise=1 targ v(zin5) val=$&half rise=1
meas tran clk_z6 trig v(clk) val=$&half rise=1 targ v(zclk6) val=$&half rise=1
meas tran in_z6 trig v(in) val=$&half rise=1 targ v(zin6) val=$&half rise=1
meas tran clk_z7 trig v(clk) val=$&half rise=1 targ v(zclk7) val=$&half rise=1
meas tran in_z7 trig v(in) val=$&half rise=1 targ v(zin7) val=$&half rise=1
compose clk_z values $&clk_z0 $&clk_z1 $&clk_z2 $&clk_z3 $&clk_z4 $&clk_z5 $&clk_z6 $&clk_z7
compose in_z values $&in_z0 $&in_z1 $&in_z2 $&in_z3 $&in_z4 $&in_z5 $&in_z6 $&in_z7
let clk_z_ps = 1e12*vecmax(clk_z)
let in_z_ps = 1e12*vecmax(in_z)
print clk_z_ps in_z_ps
.endc

.end
