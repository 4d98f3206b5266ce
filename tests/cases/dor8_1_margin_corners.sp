dor8_1 noise margin at one corner
* select the corner by uncommenting exactly one of the tt, ss and ff_hot blocks

* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25
.option temp=25

* ss
*.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
*.param vdd=1.08
*.temp 125
*.option temp=125

* ff_hot
*.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
*.param vdd=1.32
*.temp 125
*.option temp=125

.param vnoise=0.15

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

* output inverter alone
.subckt outinv in out VDD VSS
XMzn0 out in VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMzp0 out in VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ends

* supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 96.6p 96.6p 903.4p 2n)

* inputs
* A0 falls only after CLK is low, so the precharge also charges foot. The second
* evaluation grounds foot again, and the third evaluation (5 ns to 6 ns) is measured.
va0 a0 0 pwl(0 {vdd} 2.1n {vdd} 2.1966n {vnoise})
vnoise an 0 {vnoise}

* cell under test
x1 a0 an an an an an an an clk z vdd 0 dor8_1
cload z 0 23.4f

* threshold circuit
vin inv_in 0 0
x2 inv_in inv_out vdd 0 outinv

.control
set num_threads=1

* inverter threshold
dc vin 0 1.32 0.5m
meas dc vth when v(inv_out)=v(inv_in)

* measured evaluation
tran 1p 6.2n
meas tran dynmin min v(x1.dyn) from=5n to=6n
meas tran zmax max v(z) from=5n to=6n
meas tran footstart find v(x1.foot) at=4.99n

* summary
let vdd_mv = 1000*v(vdd)[0]
let vth_mv = 1000*dc1.vth
let dyn_mv = 1000*dynmin
let margin_mv = dyn_mv - vth_mv
let zmax_mv = 1000*zmax
let foot_mv = 1000*footstart
print vdd_mv vth_mv dyn_mv margin_mv zmax_mv foot_mv
if zmax < 0.1*v(vdd)[0]
  echo z stayed low: yes
else
  echo z stayed low: no
end
.endc

.end
