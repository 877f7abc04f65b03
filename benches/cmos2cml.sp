cmos2cml bench, a 1.1 GHz square through 50 ohm into the MI input of a divider cell
.param fclk=1.1e9
.param tedge=50p

* SUPPLIES AND BIAS
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdutc vcc vccd 0
Vdutd vdd vddd 0
Ibias vcc ibd 50u
Ibias2 vcc ibl 50u

* INPUT
Vin ins 0 PULSE(0 {vdd} 1n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rin ins in 50

* DUT AND LOAD
* The divider cell is held with its clock high, so the pins see its MI input as in the chain.
Xdut in outp outn ibd vccd vddd 0 cmos2cml
Vckp ckp 0 {vcc-0.025}
Vckn ckn 0 {vcc-0.375}
Xload ckp ckn outp outn 0 mop mon op on ibl vcc 0 div23_cml
XC1 outp 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2 outn 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1

.control
set num_threads=1
option method=trap
tran 4.5p 12n 0 4.5p
let dout = v(outp)-v(outn)
meas tran vddv avg v(vdd) from=0 to=1n
let th = vddv/2
meas tran tin_r when v(in)=$&th rise=6
meas tran tin_f when v(in)=$&th fall=6
meas tran tout_r when dout=0 rise=6
meas tran tout_f when dout=0 fall=6
let delay_rise_ps = (tout_r-tin_r)*1e12
let delay_fall_ps = (tout_f-tin_f)*1e12
print delay_rise_ps
print delay_fall_ps
meas tran vhigh max v(outp) from=6n to=12n
meas tran vlow min v(outp) from=6n to=12n
meas tran vccv avg v(vcc) from=0 to=1n
let swing_v = vhigh-vlow
let high_below_vcc_v = vccv-vhigh
print swing_v
print high_below_vcc_v
let pw = i(Vdutc)*v(vcc)+i(Vdutd)*v(vdd)+50e-6*v(vcc)
meas tran pavg avg pw from=4n to=12n
let power_mw = pavg*1e3
print power_mw
meas tran ibmin min v(ibd) from=4n to=12n
let ib_pin_v = ibmin
print ib_pin_v

* The converter holds no npn, so the largest VCE is taken over the divider cell that it drives.
let vce_max_v = 0
let x = vecmax(v(xload.nb)-v(xload.eb0))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vcc)-v(xload.ckpl))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vcc)-v(xload.ckpl2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q1p)-v(xload.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q1p)-v(xload.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q1n)-v(xload.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q1n)-v(xload.e1h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q1p)-v(xload.e1h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e1t)-v(xload.t1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e1h)-v(xload.t1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.t1)-v(xload.r1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q2n)-v(xload.e2t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q2p)-v(xload.e2t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q2n)-v(xload.e2h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q2p)-v(xload.e2h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e2t)-v(xload.t2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e2h)-v(xload.t2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.t2)-v(xload.r2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q3p)-v(xload.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q3p)-v(xload.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q3n)-v(xload.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q3n)-v(xload.e3h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.q3p)-v(xload.e3h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e3t)-v(xload.t3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e3h)-v(xload.t3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.t3)-v(xload.r3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.sp)-v(xload.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.sp)-v(xload.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.sn)-v(xload.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.sn)-v(xload.e4h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.sp)-v(xload.e4h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e4t)-v(xload.t4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.e4h)-v(xload.t4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.t4)-v(xload.r4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(on)-v(xload.eo))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(op)-v(xload.eo))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.co)-v(xload.ro))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(mon)-v(xload.em))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(mop)-v(xload.em))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xload.cm)-v(xload.rm))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
print vce_max_v
.endc
.end
