model bench, divider stage pulses and filter gates at the lock frequency
.include $ROOT/spice/mmd.spice

* SUPPLIES AND BIAS
* The supplies ramp up because the latch loops have no DC operating point that ngspice
* can find, so the run starts from zero with uic.
vcc vcc 0 pwl(0 0 0.5n {vcc})
vdd vdd 0 pwl(0 0 0.5n {vdd})
vreg vreg 0 1.0
ib0 vcc ib0 pwl(0 0 0.5n 50u)
ib1 vcc ib1 pwl(0 0 0.5n 50u)
ib2 vcc ib2 pwl(0 0 0.5n 50u)
ib3 vcc ib3 pwl(0 0 0.5n 50u)
ib4 vcc ib4 pwl(0 0 0.5n 50u)

* CLOCK AT CMLBUF LEVELS THROUGH 50 OHM
* The levels hang from VCC. With them fixed while VCC ramped, an npn13G2 of MO2 reached a NaN
* temperature at 8 ps on slow devices at -40 C.
vckp vcc ckps pulse(0.375 0.025 0 35p 35p {0.5/fvco-35p} {1/fvco})
vckn vcc ckns pulse(0.025 0.375 0 35p 35p {0.5/fvco-35p} {1/fvco})
rckp ckps ckp 50
rckn ckns ckn 50

* PROGRAM BITS
vp3 p3 0 {vdd*pbit3}
vp2 p2 0 {vdd*pbit2}
vp1 p1 0 {vdd*pbit1}
vp0 p0 0 {vdd*pbit0}

* DIVIDER, PULSE GENERATOR AND FILTER AS THEIR LOADS
xmmd ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd
xpulsegen mo2 mo3 mo4 r2on r2onb r3on r3onb vdd 0 pulsegen
xlpf 0 vdd 0 vdd r2on r2onb r3on r3onb 0 vtune vreg vdd 0 lpf
xcdiv div 0 cap_cmim w=8.17u l=8.17u m=1

.save v(vdd) v(div) v(mo2) v(mo3) v(mo4) v(r2on) v(r3on)

.control
set num_threads=1
option method=trap
tran 8p 33n uic
let half = v(vdd)[length(v(vdd))-1]/2

* Every edge is taken against the second DIV rise, and a pulse that is high there is taken
* from its next rise.
meas tran div_a when v(div)=$&half rise=2
meas tran div_b when v(div)=$&half rise=3
let period_ns = (div_b-div_a)*1e9
echo "div_period_ns = $&period_ns"
meas tran mo2_r when v(mo2)=$&half rise=1 td=$&div_a
meas tran mo2_f when v(mo2)=$&half fall=1 td=$&mo2_r
let start = (mo2_r-div_a)*1e9
let width = (mo2_f-mo2_r)*1e9
echo "mo2_start_ns = $&start"
echo "mo2_width_ns = $&width"
meas tran mo3_r when v(mo3)=$&half rise=1 td=$&div_a
meas tran mo3_f when v(mo3)=$&half fall=1 td=$&mo3_r
let start = (mo3_r-div_a)*1e9
let width = (mo3_f-mo3_r)*1e9
echo "mo3_start_ns = $&start"
echo "mo3_width_ns = $&width"
meas tran mo4_r when v(mo4)=$&half rise=1 td=$&div_a
meas tran mo4_f when v(mo4)=$&half fall=1 td=$&mo4_r
let start = (mo4_r-div_a)*1e9
let width = (mo4_f-mo4_r)*1e9
echo "mo4_start_ns = $&start"
echo "mo4_width_ns = $&width"
meas tran r2on_r when v(r2on)=$&half rise=1 td=$&div_a
meas tran r2on_f when v(r2on)=$&half fall=1 td=$&r2on_r
let start = (r2on_r-div_a)*1e9
let width = (r2on_f-r2on_r)*1e9
echo "r2on_start_ns = $&start"
echo "r2on_width_ns = $&width"
meas tran r3on_r when v(r3on)=$&half rise=1 td=$&div_a
meas tran r3on_f when v(r3on)=$&half fall=1 td=$&r3on_r
let start = (r3on_r-div_a)*1e9
let width = (r3on_f-r3on_r)*1e9
echo "r3on_start_ns = $&start"
echo "r3on_width_ns = $&width"
.endc
.end
