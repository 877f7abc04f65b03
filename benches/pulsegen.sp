pulsegen bench, divider chain and pulse generator in lock
.include $ROOT/spice/mmd.spice

* SUPPLIES AND BIAS
* The supplies ramp up because the latch loops have no DC operating point that ngspice
* can find, so every run starts from zero with uic.
vcc vcc 0 pwl(0 0 0.5n {vcc})
vdd vdd 0 pwl(0 0 0.5n {vdd})
vreg vreg 0 1.0
ib0 vcc ib0 pwl(0 0 0.5n 50u)
ib1 vcc ib1 pwl(0 0 0.5n 50u)
ib2 vcc ib2 pwl(0 0 0.5n 50u)
ib3 vcc ib3 pwl(0 0 0.5n 50u)
ib4 vcc ib4 pwl(0 0 0.5n 50u)

* CLOCK AT CMLBUF LEVELS THROUGH 50 OHM
vckp ckps 0 pulse({vcc-0.375} {vcc-0.025} 0 35p 35p {0.5/2.9e9-35p} {1/2.9e9})
vckn ckns 0 pulse({vcc-0.025} {vcc-0.375} 0 35p 35p {0.5/2.9e9-35p} {1/2.9e9})
rckp ckps ckp 50
rckn ckns ckn 50

* PROGRAM BITS
vp3 p3 0 {vdd}
vp2 p2 0 {vdd}
vp1 p1 0 0
vp0 p0 0 {vdd}

* DIVIDER, PULSE GENERATOR AND FILTER AS ITS LOAD
xmmd ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd
xdut mo2 mo3 mo4 r2on r2onb r3on r3onb vdd 0 pulsegen
xlpf 0 vdd 0 vdd r2on r2onb r3on r3onb 0 vtune vreg vdd 0 lpf
xcdiv div 0 cap_cmim w=8.17u l=8.17u m=1
xcr2 r2on 0 cap_cmim w=8.17u l=8.17u m=1
xcr2b r2onb 0 cap_cmim w=8.17u l=8.17u m=1
xcr3 r3on 0 cap_cmim w=8.17u l=8.17u m=1
xcr3b r3onb 0 cap_cmim w=8.17u l=8.17u m=1

* The PFD works from 0.7 ns before to 1.2 ns after the DIV edge in lock.
.control
set num_threads=1
option method=trap
set gapv = 1

* N = 29 AT 2.9 GHZ
tran 6.9p 42n uic
let vdd_now = v(vdd)[length(v(vdd))-1]
let vcc_now = v(vcc)[length(v(vcc))-1]
set vddv = "$&vdd_now"
let hi_now = vcc_now-0.025
let lo_now = vcc_now-0.375
set hi = "$&hi_now"
set lo = "$&lo_now"
let half_now = vdd_now/2
set half = "$&half_now"
meas tran div29_a when v(div)=$half rise=3
meas tran div29_b when v(div)=$half rise=4
meas tran p229_r when v(r2on)=$half rise=1 td=$&div29_a
meas tran p229_f when v(r2on)=$half fall=1 td=$&p229_r
meas tran p329_r when v(r3on)=$half rise=1 td=$&p229_f
meas tran p329_f when v(r3on)=$half fall=1 td=$&p329_r
meas tran p3b29_f when v(r3onb)=$half fall=1 td=$&p229_f
meas tran p2b29_f when v(r2onb)=$half fall=1 td=$&div29_a
let p2_start_ns_29 = (p229_r-div29_a)*1e9
echo "p2_start_ns_29 = $&p2_start_ns_29"
let p2_width_ns_29 = (p229_f-p229_r)*1e9
echo "p2_width_ns_29 = $&p2_width_ns_29"
let p3_start_ns_29 = (p329_r-div29_a)*1e9
echo "p3_start_ns_29 = $&p3_start_ns_29"
let p3_width_ns_29 = (p329_f-p329_r)*1e9
echo "p3_width_ns_29 = $&p3_width_ns_29"
let p2_skew_ps_29 = abs(p2b29_f-p229_r)*1e12
echo "p2_skew_ps_29 = $&p2_skew_ps_29"
let p3_skew_ps_29 = abs(p3b29_f-p329_r)*1e12
echo "p3_skew_ps_29 = $&p3_skew_ps_29"
let gap_a = p229_r-div29_a-1.2e-9
let gap_b = p329_r-p229_f
let gap_c = div29_b-0.7e-9-p329_f
let gaps = vector(4)
let gaps[0] = gap_a
let gaps[1] = gap_b
let gaps[2] = gap_c
let gaps[3] = $gapv
let gap_now = vecmin(gaps)
set gapv = "$&gap_now"

* N = 24 AT 2.4 GHZ
alter vp3 dc=$vddv
alter vp2 dc=0
alter vp1 dc=0
alter vp0 dc=0
alter @vckp[pulse] = [ $lo $hi 0 3.5e-11 3.5e-11 1.73333e-10 4.16667e-10 ]
alter @vckn[pulse] = [ $hi $lo 0 3.5e-11 3.5e-11 1.73333e-10 4.16667e-10 ]
tran 8.33p 50.07n uic
meas tran div24_a when v(div)=$half rise=3
meas tran div24_b when v(div)=$half rise=4
meas tran p224_r when v(r2on)=$half rise=1 td=$&div24_a
meas tran p224_f when v(r2on)=$half fall=1 td=$&p224_r
meas tran p324_r when v(r3on)=$half rise=1 td=$&p224_f
meas tran p324_f when v(r3on)=$half fall=1 td=$&p324_r
meas tran p3b24_f when v(r3onb)=$half fall=1 td=$&p224_f
meas tran p2b24_f when v(r2onb)=$half fall=1 td=$&div24_a
let p2_start_ns_24 = (p224_r-div24_a)*1e9
echo "p2_start_ns_24 = $&p2_start_ns_24"
let p2_width_ns_24 = (p224_f-p224_r)*1e9
echo "p2_width_ns_24 = $&p2_width_ns_24"
let p3_start_ns_24 = (p324_r-div24_a)*1e9
echo "p3_start_ns_24 = $&p3_start_ns_24"
let p3_width_ns_24 = (p324_f-p324_r)*1e9
echo "p3_width_ns_24 = $&p3_width_ns_24"
let p2_skew_ps_24 = abs(p2b24_f-p224_r)*1e12
echo "p2_skew_ps_24 = $&p2_skew_ps_24"
let p3_skew_ps_24 = abs(p3b24_f-p324_r)*1e12
echo "p3_skew_ps_24 = $&p3_skew_ps_24"
let gap_a = p224_r-div24_a-1.2e-9
let gap_b = p324_r-p224_f
let gap_c = div24_b-0.7e-9-p324_f
let gaps = vector(4)
let gaps[0] = gap_a
let gaps[1] = gap_b
let gaps[2] = gap_c
let gaps[3] = $gapv
let gap_now = vecmin(gaps)
set gapv = "$&gap_now"
let gap_min_ps = $gapv*1e12
echo "gap_min_ps = $&gap_min_ps"
.endc
.end
