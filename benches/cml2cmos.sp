cml2cmos bench, a 1.1 GHz clock and a 0.5 ns pulse through 50 ohm
.param fclk=1.1e9 mode=0
.param tedge=30p

* SUPPLIES AND BIAS
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdutc vcc vccd 0
Vdutd vdd vddd 0
Ibias vcc ibd 50u

* INPUT
* The divider outputs swing from VCC down to VCC - 0.4 V. Mode 0 is the clock, mode 1 one 0.5 ns pulse every 10 ns.
Vinp inps 0 PULSE({vcc-0.4} {vcc} 1n {tedge} {tedge} {mode ? 0.5n-tedge : 0.5/fclk-tedge} {mode ? 10n : 1/fclk})
Vinn inns 0 PULSE({vcc} {vcc-0.4} 1n {tedge} {tedge} {mode ? 0.5n-tedge : 0.5/fclk-tedge} {mode ? 10n : 1/fclk})
Rinp inps inp 50
Rinn inns inn 50

* DUT AND LOAD
* A kit inverter stands in for the TSPC clock input.
Xdut inp inn out ibd vccd vddd 0 cml2cmos
XC1 out 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
x1 load out vdd 0 sg13g2_inv_1
XC2 load 0 cap_cmim w=4e-6 l=4e-6 m=1

.control
set num_threads=1
option method=trap

* CLOCK
tran 4.5p 12n 0 4.5p
let din = v(inp)-v(inn)
let half = vdd/2
meas tran vddv avg v(vdd) from=0 to=1n
let th = vddv/2
meas tran tin_r when din=0 rise=6
meas tran tin_f when din=0 fall=6
meas tran tout_r when v(out)=$&th rise=6
meas tran tout_f when v(out)=$&th fall=6
let delay_rise_ps = (tout_r-tin_r)*1e12
let delay_fall_ps = (tout_f-tin_f)*1e12
print delay_rise_ps
print delay_fall_ps
meas tran tout_r2 when v(out)=$&th rise=7
meas tran thigh trig v(out) val=$&th rise=6 targ v(out) val=$&th fall=6
let duty_pct = 100*thigh/(tout_r2-tout_r)
print duty_pct
let v20 = 0.2*vddv
let v80 = 0.8*vddv
meas tran tr trig v(out) val=$&v20 rise=6 targ v(out) val=$&v80 rise=6
meas tran tf trig v(out) val=$&v80 fall=6 targ v(out) val=$&v20 fall=6
let rise_ps = tr*1e12
let fall_ps = tf*1e12
print rise_ps
print fall_ps
let pw = i(Vdutc)*v(vcc)+i(Vdutd)*v(vdd)+50e-6*v(vcc)
meas tran pavg avg pw from=4n to=12n
let power_mw = pavg*1e3
print power_mw
meas tran ibmin min v(ibd) from=4n to=12n
let ib_pin_v = ibmin
print ib_pin_v
let vce_max_v = 0
let x = vecmax(v(xdut.nb)-v(xdut.eb0))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vccd)-v(xdut.ip1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vddd)-v(xdut.ip2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vccd)-v(xdut.in1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vddd)-v(xdut.in2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.pb)-v(xdut.rpb))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
print vce_max_v

* PULSE
alterparam mode=1
reset
tran 10p 24n 0 5p
let din = v(inp)-v(inn)
meas tran vddv avg v(vdd) from=0 to=1n
let th = vddv/2
meas tran win trig din val=0 rise=2 targ din val=0 fall=2
meas tran wout trig v(out) val=$&th rise=2 targ v(out) val=$&th fall=2
let width_error_ps = (wout-win)*1e12
print width_error_ps
.endc
.end
