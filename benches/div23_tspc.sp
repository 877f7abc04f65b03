div23_tspc bench, one cell with its real loads
* SUPPLIES
* The supplies ramp up and every run starts with uic, because the operating point of the
* converter load does not converge at every corner.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vdut vdd vddut 0
vcc vcc 0 pwl(0 0 0.5n {vcc})
ib vcc ib pwl(0 0 0.5n 50u)

* CLOCK THROUGH 50 OHM, MI HELD ACTIVE
vck cks 0 pulse(0 {vdd} 0 50p 50p {0.5/1.15e9-50p} {1/1.15e9})
rck cks ck 50
vp p 0 0

* CELL, NEXT CELL AND CONVERTER
xdut ck vdd p mo o vddut 0 div23_tspc
xnext o vdd 0 mo4 o4 vdd 0 div23_tspc
xmi2 mo mi2p mi2n ib vcc vdd 0 cmos2cml
xinv o3b o vdd 0 sg13g2_inv_1
xco o 0 cap_cmim w=8.17u l=8.17u m=1
xcmo mo 0 cap_cmim w=8.17u l=8.17u m=1

.control
set num_threads=1
option method=trap

* P = 0 AT 1150 MHZ
tran 17.39p 23.68n uic
let vdd_now = v(vdd)[length(v(vdd))-1]
set vddv = "$&vdd_now"
let half_now = vdd_now/2
set half = "$&half_now"
meas tran tp0_a when v(o)=$half rise=3
meas tran tp0_b when v(o)=$half rise=7
let ratio_p0 = (tp0_b-tp0_a)*1.15e+09/4
echo "ratio_p0 = $&ratio_p0"

* P = 1 AT 1150 MHZ
alter vp dc=$vddv
alter @vck[pulse] = [ 0 $vddv 0 5e-11 5e-11 3.84783e-10 8.69565e-10 ]
tran 17.39p 23.68n uic
meas tran tp1_a when v(o)=$half rise=3
meas tran tp1_b when v(o)=$half rise=7
let ratio_p1 = (tp1_b-tp1_a)*1.15e+09/4
echo "ratio_p1 = $&ratio_p1"

* P = 1 AT 725 MHZ
alter vp dc=$vddv
alter @vck[pulse] = [ 0 $vddv 0 5e-11 5e-11 6.39655e-10 1.37931e-09 ]
tran 27.59p 36.93n uic
meas tran tp1_725m_a when v(o)=$half rise=3
meas tran tp1_725m_b when v(o)=$half rise=7
let ratio_p1_725m = (tp1_725m_b-tp1_725m_a)*7.25e+08/4
echo "ratio_p1_725m = $&ratio_p1_725m"
meas tran idut avg i(vdut) from=$&tp1_725m_a to=$&tp1_725m_b
let power_mw = idut*$vddv*1e3
echo "power_mw = $&power_mw"

* P = 0 AT 725 MHZ
alter vp dc=0
alter @vck[pulse] = [ 0 $vddv 0 5e-11 5e-11 6.39655e-10 1.37931e-09 ]
tran 27.59p 36.93n uic
meas tran tp0_725m_a when v(o)=$half rise=3
meas tran tp0_725m_b when v(o)=$half rise=7
let ratio_p0_725m = (tp0_725m_b-tp0_725m_a)*7.25e+08/4
echo "ratio_p0_725m = $&ratio_p0_725m"
.endc
.end
