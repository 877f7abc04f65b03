umber-pulse lpf testbench: preset, release, ripple and VTUNE step per GAIN code

* SUPPLIES
Vdd VDD 0 {vdd}
Vcc VCC 0 {vcc}
Vreg VREG 0 1.0

* DEVICE UNDER TEST
Xdut UP UPB DN DNB P2 P2B P3 P3B PRESET GAIN2 GAIN1 GAIN0 VTUNE VREG VDD 0 lpf

* VTUNE LOAD
* The v2i is the whole load on VTUNE. No 100 fF pin cap is added, because the v2i
* gate is already counted in C2.
Iib VCC IB 50u
Xv2i VTUNE IB ITUNE VCC 0 v2i
XQring ITUNE ITUNE 0 0 npn13G2 Nx=1

* PFD OUTPUTS
* From 1.7 us on, UP and DN overlap for 0.35 ns every period as after a PFD reset.
* The code windows add 0.5 ns of UP alone ahead of one overlap and 0.5 ns of DN
* alone ahead of another, 100 ns later. Each pair comes from kit inverters, so UP
* lags UPB by one gate as in the PFD.
Vup UPS UPM PULSE(0 {vdd} 1700.45n 100p 100p 0.25n 10n)
Vdn DNS DNM PULSE(0 {vdd} 1700.45n 100p 100p 0.25n 10n)
Vupx UPM 0 PWL(
+ 0n 0 2049.95n 0 2050.05n {vdd} 2050.45n {vdd} 2050.55n 0 2249.95n 0
+ 2250.05n {vdd} 2250.45n {vdd} 2250.55n 0 2449.95n 0 2450.05n {vdd} 2450.45n {vdd}
+ 2450.55n 0 2649.95n 0 2650.05n {vdd} 2650.45n {vdd} 2650.55n 0 2849.95n 0
+ 2850.05n {vdd} 2850.45n {vdd} 2850.55n 0 3049.95n 0 3050.05n {vdd} 3050.45n {vdd}
+ 3050.55n 0 3249.95n 0 3250.05n {vdd} 3250.45n {vdd} 3250.55n 0 3449.95n 0
+ 3450.05n {vdd} 3450.45n {vdd} 3450.55n 0
+ )
Vdnx DNM 0 PWL(
+ 0n 0 2149.95n 0 2150.05n {vdd} 2150.45n {vdd} 2150.55n 0 2349.95n 0
+ 2350.05n {vdd} 2350.45n {vdd} 2350.55n 0 2549.95n 0 2550.05n {vdd} 2550.45n {vdd}
+ 2550.55n 0 2749.95n 0 2750.05n {vdd} 2750.45n {vdd} 2750.55n 0 2949.95n 0
+ 2950.05n {vdd} 2950.45n {vdd} 2950.55n 0 3149.95n 0 3150.05n {vdd} 3150.45n {vdd}
+ 3150.55n 0 3349.95n 0 3350.05n {vdd} 3350.45n {vdd} 3350.55n 0 3549.95n 0
+ 3550.05n {vdd} 3550.45n {vdd} 3550.55n 0
+ )
Rup UPS UPR 50
Rdn DNS DNR 50
Xiu1 UPB UPR VDD 0 sg13g2_inv_2
Xiu2 UP UPB VDD 0 sg13g2_inv_2
Xid1 DNB DNR VDD 0 sg13g2_inv_2
Xid2 DN DNB VDD 0 sg13g2_inv_2

* TRANSFER PULSES
* P2 from 3 to 5 ns and P3 from 6 to 6.76 ns of every period. P3 lags P3B by one
* inverter, a harder case for charge injection than the pulse generator's aligned pair.
Vp2 P2S 0 PULSE(0 {vdd} 3n 30p 30p 1.97n 10n)
Vp3 P3S 0 PULSE(0 {vdd} 6n 30p 30p 0.73n 10n)
Rp2 P2S P2R 50
Rp3 P3S P3R 50
Xip1 P2B P2R VDD 0 sg13g2_inv_2
Xip2 P2 P2B VDD 0 sg13g2_inv_2
Xiq1 P3B P3R VDD 0 sg13g2_inv_4
Xiq2 P3 P3B VDD 0 sg13g2_inv_4

* PRESET AND GAIN
* Code 4 until 1.98 us, then codes 0 to 7 in windows of 200 ns
Vpr PRS 0 PWL(0 {vdd} 1508n {vdd} 1508.1n 0)
Rpr PRS PRESET 50
Vg2 GS2 0 PWL(
+ 0n {vdd} 1980n {vdd} 1980.1n 0 2180n 0 2180.1n 0 2380n 0
+ 2380.1n 0 2580n 0 2580.1n 0 2780n 0 2780.1n {vdd} 2980n {vdd}
+ 2980.1n {vdd} 3180n {vdd} 3180.1n {vdd} 3380n {vdd} 3380.1n {vdd}
+ )
Vg1 GS1 0 PWL(
+ 0n 0 1980n 0 1980.1n 0 2180n 0 2180.1n 0 2380n 0
+ 2380.1n {vdd} 2580n {vdd} 2580.1n {vdd} 2780n {vdd} 2780.1n 0 2980n 0
+ 2980.1n 0 3180n 0 3180.1n {vdd} 3380n {vdd} 3380.1n {vdd}
+ )
Vg0 GS0 0 PWL(
+ 0n 0 1980n 0 1980.1n 0 2180n 0 2180.1n {vdd} 2380n {vdd}
+ 2380.1n 0 2580n 0 2580.1n {vdd} 2780n {vdd} 2780.1n 0 2980n 0
+ 2980.1n {vdd} 3180n {vdd} 3180.1n 0 3380n 0 3380.1n {vdd}
+ )
Rg2 GS2 GAIN2 50
Rg1 GS1 GAIN1 50
Rg0 GS0 GAIN0 50

.control
set num_threads=1
option method=trap
tran 20p 3.6u

* PRESET
let half = 0.5*v(vreg)
meas tran preset_v find v(vtune) at=1.45u
meas tran pre_n1 find v(xdut.n1) at=1.45u
meas tran pre_n3 find v(xdut.n3) at=1.45u
meas tran pre_half find half at=1.45u
let spread = 1000*max(abs(pre_n1-pre_half), max(abs(preset_v-pre_half), abs(pre_n3-pre_half)))
echo preset_spread_mv = $&spread

* RELEASE AND RIPPLE
meas tran rel_before avg v(vtune) from=1.49u to=1.5u
meas tran rel_after avg v(vtune) from=1.69u to=1.7u
let release = 1000*(rel_after - rel_before)
echo release_step_mv = $&release
meas tran quiet_pp pp v(vtune) from=1.68u to=1.69u
let quiet = 1000*quiet_pp
echo ripple_quiet_pp_mv = $&quiet
meas tran lock_pp pp v(vtune) from=1.98u to=1.99u
let lockpp = 1000*lock_pp
echo ripple_pp_mv = $&lockpp
meas tran lock_drift find v(vtune) at=1.9802u
meas tran lock_start find v(vtune) at=1.9002u
let drift = 1e6*(lock_drift - lock_start)/8
echo drift_uv_per_period = $&drift
meas tran vreg_avg avg i(vreg) from=1.9u to=1.99u
let ireg = -1e6*vreg_avg
echo vreg_current_ua = $&ireg

* STEP PER GAIN CODE
* kick is the VTUNE step after the first P2, less the same step one period earlier;
* settled is the step nine periods later, when C1, C2 and C3 have shared the charge
let upw = 0.5
let code = 0
while code < 8
  let ts = 2.05u + code*0.2u
  let t0 = ts - 10n + 0.2n
  meas tran v0$&code find v(vtune) at=$&t0
  let t1 = ts - 10n + 5.8n
  meas tran v1$&code find v(vtune) at=$&t1
  let t2 = ts + 0.2n
  meas tran va$&code find v(vtune) at=$&t2
  let t3 = ts + 5.8n
  meas tran vb$&code find v(vtune) at=$&t3
  let t4 = ts + 90.2n
  meas tran vc$&code find v(vtune) at=$&t4
  let kick = 1000*((vb$&code - va$&code) - (v1$&code - v0$&code))/upw
  let settled = 1000*(vc$&code - va$&code)/upw
  echo dvtune_per_ns_mv_g$&code = $&kick
  echo dvsettled_per_ns_mv_g$&code = $&settled
  let code = code + 1
end

* REFERENCE-RATE RIPPLE
* one period on a 20 ps grid, quiet (1.68 us) and with the overlap (1.98 us)
linearize v(vtune)
let window = time[84000,84499]
let vwin = v(vtune)[84000,84499]
let a1 = mean(vwin*cos(2*pi*1e8*window))
let b1 = mean(vwin*sin(2*pi*1e8*window))
let h1 = 2e6*sqrt(a1*a1+b1*b1)
echo ripple_quiet_h1_uv = $&h1
let window = time[99000,99499]
let vwin = v(vtune)[99000,99499]
let a1 = mean(vwin*cos(2*pi*1e8*window))
let b1 = mean(vwin*sin(2*pi*1e8*window))
let h1 = 2e6*sqrt(a1*a1+b1*b1)
echo ripple_h1_uv = $&h1
.endc
.end
