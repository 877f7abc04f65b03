mmd bench, whole divider from a CML clock
.include $ROOT/spice/mmd.spice

* SUPPLIES AND BIAS
* The supplies ramp up because the latch loops have no DC operating point that ngspice
* can find, so every run starts from zero with uic.
vcc vcc 0 pwl(0 0 0.5n {vcc})
vdd vdd 0 pwl(0 0 0.5n {vdd})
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

* DIVIDER AND ITS LOADS
xmmd ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd
xpg mo2 mo3 mo4 r2on r2onb r3on r3onb vdd 0 pulsegen
xcdiv div 0 cap_cmim w=8.17u l=8.17u m=1
xcmo2 mo2 0 cap_cmim w=8.17u l=8.17u m=1
xcmo3 mo3 0 cap_cmim w=8.17u l=8.17u m=1
xcmo4 mo4 0 cap_cmim w=8.17u l=8.17u m=1
xcr2 r2on 0 cap_cmim w=8.17u l=8.17u m=1
xcr2b r2onb 0 cap_cmim w=8.17u l=8.17u m=1
xcr3 r3on 0 cap_cmim w=8.17u l=8.17u m=1
xcr3b r3onb 0 cap_cmim w=8.17u l=8.17u m=1

* HIGHEST CHECKED VCO FREQUENCY
* The ring saturates at 3.53, 4.70 and 6.00 GHz at the slow, typical and fast corners (ring
* bench, f_sat_ghz), so the clock runs 5% above that, picked by the corner's supply. A run
* at a crossing sets fclock_max to 5% above the ring's f_sat_ghz there.
.param fclock_max={vdd < 1.17 ? 3.71e9 : vdd > 1.23 ? 6.3e9 : 4.93e9}
.csparam fclock_max_hz={fclock_max}

.control
set num_threads=1
option method=trap
set errv = 0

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
meas tran t29_a when v(div)=$half rise=2
meas tran t29_b when v(div)=$half rise=3
meas tran t29_c when v(div)=$half rise=4
let n_a = (t29_b-t29_a)*2.9e+09
let n_b = (t29_c-t29_b)*2.9e+09
let errors = $errv
if abs(n_a-29) > 0.25 or abs(n_b-29) > 0.25
  let errors = errors + 1
end
set errv = "$&errors"
let n_meas_29 = (n_a+n_b)/2
echo "n_meas_29 = $&n_meas_29"
meas tran icc avg i(vcc) from=$&t29_a to=$&t29_c
meas tran idd avg i(vdd) from=$&t29_a to=$&t29_c
let power_mw = -(icc*vcc_now + idd*vdd_now)*1e3
echo "power_mw = $&power_mw"

* LARGEST HBT COLLECTOR-EMITTER VOLTAGE
* The vce_all lines are written by tools/vce_lines.tcl from spice/mmd.spice and the cell netlists.
let late = time gt 5e-9
let vce_all = vector(92)
let vce_all[0] = vecmax(v(xmmd.xc1.nb,xmmd.xc1.eb0)*late) $ c1_b0
let vce_all[1] = vecmax(v(vcc,xmmd.xc1.ckpl)*late) $ c1_ep
let vce_all[2] = vecmax(v(vcc,xmmd.xc1.ckpl2)*late) $ c1_en
let vce_all[3] = vecmax(v(xmmd.xc1.q1p,xmmd.xc1.e1t)*late) $ c1_1a
let vce_all[4] = vecmax(v(xmmd.xc1.q1p,xmmd.xc1.e1t)*late) $ c1_1b
let vce_all[5] = vecmax(v(xmmd.xc1.q1n,xmmd.xc1.e1t)*late) $ c1_1r
let vce_all[6] = vecmax(v(xmmd.xc1.q1n,xmmd.xc1.e1h)*late) $ c1_1c
let vce_all[7] = vecmax(v(xmmd.xc1.q1p,xmmd.xc1.e1h)*late) $ c1_1d
let vce_all[8] = vecmax(v(xmmd.xc1.e1t,xmmd.xc1.t1)*late) $ c1_1e
let vce_all[9] = vecmax(v(xmmd.xc1.e1h,xmmd.xc1.t1)*late) $ c1_1f
let vce_all[10] = vecmax(v(xmmd.xc1.t1,xmmd.xc1.r1)*late) $ c1_1t
let vce_all[11] = vecmax(v(xmmd.xc1.q2n,xmmd.xc1.e2t)*late) $ c1_2a
let vce_all[12] = vecmax(v(xmmd.xc1.q2p,xmmd.xc1.e2t)*late) $ c1_2b
let vce_all[13] = vecmax(v(xmmd.xc1.q2n,xmmd.xc1.e2h)*late) $ c1_2c
let vce_all[14] = vecmax(v(xmmd.xc1.q2p,xmmd.xc1.e2h)*late) $ c1_2d
let vce_all[15] = vecmax(v(xmmd.xc1.e2t,xmmd.xc1.t2)*late) $ c1_2e
let vce_all[16] = vecmax(v(xmmd.xc1.e2h,xmmd.xc1.t2)*late) $ c1_2f
let vce_all[17] = vecmax(v(xmmd.xc1.t2,xmmd.xc1.r2)*late) $ c1_2t
let vce_all[18] = vecmax(v(xmmd.xc1.q3p,xmmd.xc1.e3t)*late) $ c1_3a
let vce_all[19] = vecmax(v(xmmd.xc1.q3p,xmmd.xc1.e3t)*late) $ c1_3b
let vce_all[20] = vecmax(v(xmmd.xc1.q3n,xmmd.xc1.e3t)*late) $ c1_3r
let vce_all[21] = vecmax(v(xmmd.xc1.q3n,xmmd.xc1.e3h)*late) $ c1_3c
let vce_all[22] = vecmax(v(xmmd.xc1.q3p,xmmd.xc1.e3h)*late) $ c1_3d
let vce_all[23] = vecmax(v(xmmd.xc1.e3t,xmmd.xc1.t3)*late) $ c1_3e
let vce_all[24] = vecmax(v(xmmd.xc1.e3h,xmmd.xc1.t3)*late) $ c1_3f
let vce_all[25] = vecmax(v(xmmd.xc1.t3,xmmd.xc1.r3)*late) $ c1_3t
let vce_all[26] = vecmax(v(xmmd.xc1.sp,xmmd.xc1.e4t)*late) $ c1_4a
let vce_all[27] = vecmax(v(xmmd.xc1.sp,xmmd.xc1.e4t)*late) $ c1_4b
let vce_all[28] = vecmax(v(xmmd.xc1.sn,xmmd.xc1.e4t)*late) $ c1_4r
let vce_all[29] = vecmax(v(xmmd.xc1.sn,xmmd.xc1.e4h)*late) $ c1_4c
let vce_all[30] = vecmax(v(xmmd.xc1.sp,xmmd.xc1.e4h)*late) $ c1_4d
let vce_all[31] = vecmax(v(xmmd.xc1.e4t,xmmd.xc1.t4)*late) $ c1_4e
let vce_all[32] = vecmax(v(xmmd.xc1.e4h,xmmd.xc1.t4)*late) $ c1_4f
let vce_all[33] = vecmax(v(xmmd.xc1.t4,xmmd.xc1.r4)*late) $ c1_4t
let vce_all[34] = vecmax(v(xmmd.o1n,xmmd.xc1.eo)*late) $ c1_oa
let vce_all[35] = vecmax(v(xmmd.o1p,xmmd.xc1.eo)*late) $ c1_ob
let vce_all[36] = vecmax(v(xmmd.xc1.co,xmmd.xc1.ro)*late) $ c1_ot
let vce_all[37] = vecmax(v(xmmd.mo1n,xmmd.xc1.em)*late) $ c1_ma
let vce_all[38] = vecmax(v(xmmd.mo1p,xmmd.xc1.em)*late) $ c1_mb
let vce_all[39] = vecmax(v(xmmd.xc1.cm,xmmd.xc1.rm)*late) $ c1_mt
let vce_all[40] = vecmax(v(xmmd.xc2.nb,xmmd.xc2.eb0)*late) $ c2_b0
let vce_all[41] = vecmax(v(vcc,xmmd.xc2.ckpl)*late) $ c2_ep
let vce_all[42] = vecmax(v(vcc,xmmd.xc2.ckpl2)*late) $ c2_en
let vce_all[43] = vecmax(v(xmmd.xc2.q1p,xmmd.xc2.e1t)*late) $ c2_1a
let vce_all[44] = vecmax(v(xmmd.xc2.q1p,xmmd.xc2.e1t)*late) $ c2_1b
let vce_all[45] = vecmax(v(xmmd.xc2.q1n,xmmd.xc2.e1t)*late) $ c2_1r
let vce_all[46] = vecmax(v(xmmd.xc2.q1n,xmmd.xc2.e1h)*late) $ c2_1c
let vce_all[47] = vecmax(v(xmmd.xc2.q1p,xmmd.xc2.e1h)*late) $ c2_1d
let vce_all[48] = vecmax(v(xmmd.xc2.e1t,xmmd.xc2.t1)*late) $ c2_1e
let vce_all[49] = vecmax(v(xmmd.xc2.e1h,xmmd.xc2.t1)*late) $ c2_1f
let vce_all[50] = vecmax(v(xmmd.xc2.t1,xmmd.xc2.r1)*late) $ c2_1t
let vce_all[51] = vecmax(v(xmmd.xc2.q2n,xmmd.xc2.e2t)*late) $ c2_2a
let vce_all[52] = vecmax(v(xmmd.xc2.q2p,xmmd.xc2.e2t)*late) $ c2_2b
let vce_all[53] = vecmax(v(xmmd.xc2.q2n,xmmd.xc2.e2h)*late) $ c2_2c
let vce_all[54] = vecmax(v(xmmd.xc2.q2p,xmmd.xc2.e2h)*late) $ c2_2d
let vce_all[55] = vecmax(v(xmmd.xc2.e2t,xmmd.xc2.t2)*late) $ c2_2e
let vce_all[56] = vecmax(v(xmmd.xc2.e2h,xmmd.xc2.t2)*late) $ c2_2f
let vce_all[57] = vecmax(v(xmmd.xc2.t2,xmmd.xc2.r2)*late) $ c2_2t
let vce_all[58] = vecmax(v(xmmd.xc2.q3p,xmmd.xc2.e3t)*late) $ c2_3a
let vce_all[59] = vecmax(v(xmmd.xc2.q3p,xmmd.xc2.e3t)*late) $ c2_3b
let vce_all[60] = vecmax(v(xmmd.xc2.q3n,xmmd.xc2.e3t)*late) $ c2_3r
let vce_all[61] = vecmax(v(xmmd.xc2.q3n,xmmd.xc2.e3h)*late) $ c2_3c
let vce_all[62] = vecmax(v(xmmd.xc2.q3p,xmmd.xc2.e3h)*late) $ c2_3d
let vce_all[63] = vecmax(v(xmmd.xc2.e3t,xmmd.xc2.t3)*late) $ c2_3e
let vce_all[64] = vecmax(v(xmmd.xc2.e3h,xmmd.xc2.t3)*late) $ c2_3f
let vce_all[65] = vecmax(v(xmmd.xc2.t3,xmmd.xc2.r3)*late) $ c2_3t
let vce_all[66] = vecmax(v(xmmd.xc2.sp,xmmd.xc2.e4t)*late) $ c2_4a
let vce_all[67] = vecmax(v(xmmd.xc2.sp,xmmd.xc2.e4t)*late) $ c2_4b
let vce_all[68] = vecmax(v(xmmd.xc2.sn,xmmd.xc2.e4t)*late) $ c2_4r
let vce_all[69] = vecmax(v(xmmd.xc2.sn,xmmd.xc2.e4h)*late) $ c2_4c
let vce_all[70] = vecmax(v(xmmd.xc2.sp,xmmd.xc2.e4h)*late) $ c2_4d
let vce_all[71] = vecmax(v(xmmd.xc2.e4t,xmmd.xc2.t4)*late) $ c2_4e
let vce_all[72] = vecmax(v(xmmd.xc2.e4h,xmmd.xc2.t4)*late) $ c2_4f
let vce_all[73] = vecmax(v(xmmd.xc2.t4,xmmd.xc2.r4)*late) $ c2_4t
let vce_all[74] = vecmax(v(xmmd.o2n,xmmd.xc2.eo)*late) $ c2_oa
let vce_all[75] = vecmax(v(xmmd.o2p,xmmd.xc2.eo)*late) $ c2_ob
let vce_all[76] = vecmax(v(xmmd.xc2.co,xmmd.xc2.ro)*late) $ c2_ot
let vce_all[77] = vecmax(v(xmmd.mi1n,xmmd.xc2.em)*late) $ c2_ma
let vce_all[78] = vecmax(v(xmmd.mi1p,xmmd.xc2.em)*late) $ c2_mb
let vce_all[79] = vecmax(v(xmmd.xc2.cm,xmmd.xc2.rm)*late) $ c2_mt
let vce_all[80] = vecmax(v(xmmd.xck3.nb,xmmd.xck3.eb0)*late) $ ck3_b0
let vce_all[81] = vecmax(v(vcc,xmmd.xck3.ip1)*late) $ ck3_fp1
let vce_all[82] = vecmax(v(vdd,xmmd.xck3.ip2)*late) $ ck3_fp2
let vce_all[83] = vecmax(v(vcc,xmmd.xck3.in1)*late) $ ck3_fn1
let vce_all[84] = vecmax(v(vdd,xmmd.xck3.in2)*late) $ ck3_fn2
let vce_all[85] = vecmax(v(xmmd.xck3.pb,xmmd.xck3.rpb)*late) $ ck3_pb
let vce_all[86] = vecmax(v(xmmd.xmo2.nb,xmmd.xmo2.eb0)*late) $ mo2_b0
let vce_all[87] = vecmax(v(vcc,xmmd.xmo2.ip1)*late) $ mo2_fp1
let vce_all[88] = vecmax(v(vdd,xmmd.xmo2.ip2)*late) $ mo2_fp2
let vce_all[89] = vecmax(v(vcc,xmmd.xmo2.in1)*late) $ mo2_fn1
let vce_all[90] = vecmax(v(vdd,xmmd.xmo2.in2)*late) $ mo2_fn2
let vce_all[91] = vecmax(v(xmmd.xmo2.pb,xmmd.xmo2.rpb)*late) $ mo2_pb
let vce_max_v = vecmax(vce_all)
echo "vce_max_v = $&vce_max_v"

* N = 24 AT 2.9 GHZ
alter vp3 dc=$vddv
alter vp2 dc=0
alter vp1 dc=0
alter vp0 dc=0
alter @vckp[pulse] = [ $lo $hi 0 3.5e-11 3.5e-11 1.37414e-10 3.44828e-10 ]
alter @vckn[pulse] = [ $hi $lo 0 3.5e-11 3.5e-11 1.37414e-10 3.44828e-10 ]
tran 6.9p 42n uic
meas tran t24_a when v(div)=$half rise=2
meas tran t24_b when v(div)=$half rise=3
meas tran t24_c when v(div)=$half rise=4
let n_a = (t24_b-t24_a)*2.9e+09
let n_b = (t24_c-t24_b)*2.9e+09
let errors = $errv
if abs(n_a-24) > 0.25 or abs(n_b-24) > 0.25
  let errors = errors + 1
end
set errv = "$&errors"
let n_meas_24 = (n_a+n_b)/2
echo "n_meas_24 = $&n_meas_24"

* HIGHEST CHECKED VCO FREQUENCY
let fmax = fclock_max_hz
let fmax_ghz = fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
let half_period = 0.5/fmax-25e-12
let period = 1/fmax
set hp = "$&half_period"
set pp = "$&period"
set fmaxv = "$&fmax"

* N = 29 AT FMAX
* The clock starts 1 ns late, after the supply ramp. An edge during the ramp stalled the
* time step in a cml2cmos bias npn at 4.5 GHz (typical) and 6.3 GHz (fast).
alter vp3 dc=$vddv
alter vp2 dc=$vddv
alter vp1 dc=0
alter vp0 dc=$vddv
alter @vckp[pulse] = [ $lo $hi 1n 25p 25p $hp $pp ]
alter @vckn[pulse] = [ $hi $lo 1n 25p 25p $hp $pp ]
tran 4p 36.07n uic
meas tran t29_fmax_a when v(div)=$half rise=2
meas tran t29_fmax_b when v(div)=$half rise=3
meas tran t29_fmax_c when v(div)=$half rise=4
let n_a = (t29_fmax_b-t29_fmax_a)*$fmaxv
let n_b = (t29_fmax_c-t29_fmax_b)*$fmaxv
let errors = $errv
if abs(n_a-29) > 0.25 or abs(n_b-29) > 0.25
  let errors = errors + 1
end
set errv = "$&errors"
let n_meas_29_fmax = (n_a+n_b)/2
echo "n_meas_29_fmax = $&n_meas_29_fmax"

* N = 24 AT FMAX
alter vp3 dc=$vddv
alter vp2 dc=0
alter vp1 dc=0
alter vp0 dc=0
alter @vckp[pulse] = [ $lo $hi 1n 25p 25p $hp $pp ]
alter @vckn[pulse] = [ $hi $lo 1n 25p 25p $hp $pp ]
tran 4p 36.07n uic
meas tran t24_fmax_a when v(div)=$half rise=2
meas tran t24_fmax_b when v(div)=$half rise=3
meas tran t24_fmax_c when v(div)=$half rise=4
let n_a = (t24_fmax_b-t24_fmax_a)*$fmaxv
let n_b = (t24_fmax_c-t24_fmax_b)*$fmaxv
let errors = $errv
if abs(n_a-24) > 0.25 or abs(n_b-24) > 0.25
  let errors = errors + 1
end
set errv = "$&errors"
let n_meas_24_fmax = (n_a+n_b)/2
echo "n_meas_24_fmax = $&n_meas_24_fmax"
echo "count_errors = $errv"
.endc
.end
