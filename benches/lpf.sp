umber-pulse lpf testbench: preset, release, ripple, VTUNE step per pulse and in-lock skew

* SUPPLIES
* For the in-lock runs VREG starts at 2v while PRESET holds, so every filter node starts at v
* when VREG returns to 1 V at release.
.param vpre=1.0 trel=1008n tpfd=1200.45n extup=0 extdn=0
Vdd VDD 0 {vdd}
Vcc VCC 0 {vcc}
Vreg VREG 0 PWL(0 {vpre} {trel} {vpre} {trel+0.1n} 1.0)

* DEVICE UNDER TEST
Xdut UP UPB DN DNB P2 P2B P3 P3B PRESET VTUNE VREG VDD 0 lpf

* VTUNE LOAD
* The v2i is the whole load on VTUNE. No 100 fF pin cap is added, because the v2i
* gate is already counted in C2.
* The v2i sits at code 8, mid-range.
Iib VCC IB 50u
Xv2i VTUNE VDD 0 0 0 IB ITUNE VREG VCC VDD 0 v2i
XQring ITUNE ITUNE 0 0 npn13G2 Nx=1

* PFD OUTPUTS
* From 1.2 us on, UP and DN overlap for 0.35 ns every period as after a PFD reset.
* Eight windows from 1.41 us each add 0.5 ns of UP alone ahead of one overlap and
* 0.5 ns of DN alone ahead of another, 40 ns later. Each pair comes from kit
* inverters, so UP lags UPB by one gate as in the PFD. The in-lock runs lengthen
* UP or DN in every period instead.
Vup UPS UPM PULSE(0 {vdd} {tpfd-extup} 100p 100p {0.25n+extup} 10n)
Vdn DNS DNM PULSE(0 {vdd} {tpfd-extdn} 100p 100p {0.25n+extdn} 10n)
Vupx UPM 0 PWL(
+ 0n 0 1409.95n 0 1410.05n {vdd} 1410.45n {vdd} 1410.55n 0 1489.95n 0
+ 1490.05n {vdd} 1490.45n {vdd} 1490.55n 0 1569.95n 0 1570.05n {vdd} 1570.45n {vdd}
+ 1570.55n 0 1649.95n 0 1650.05n {vdd} 1650.45n {vdd} 1650.55n 0 1729.95n 0
+ 1730.05n {vdd} 1730.45n {vdd} 1730.55n 0 1809.95n 0 1810.05n {vdd} 1810.45n {vdd}
+ 1810.55n 0 1889.95n 0 1890.05n {vdd} 1890.45n {vdd} 1890.55n 0 1969.95n 0
+ 1970.05n {vdd} 1970.45n {vdd} 1970.55n 0
+ )
Vdnx DNM 0 PWL(
+ 0n 0 1449.95n 0 1450.05n {vdd} 1450.45n {vdd} 1450.55n 0 1529.95n 0
+ 1530.05n {vdd} 1530.45n {vdd} 1530.55n 0 1609.95n 0 1610.05n {vdd} 1610.45n {vdd}
+ 1610.55n 0 1689.95n 0 1690.05n {vdd} 1690.45n {vdd} 1690.55n 0 1769.95n 0
+ 1770.05n {vdd} 1770.45n {vdd} 1770.55n 0 1849.95n 0 1850.05n {vdd} 1850.45n {vdd}
+ 1850.55n 0 1929.95n 0 1930.05n {vdd} 1930.45n {vdd} 1930.55n 0 2009.95n 0
+ 2010.05n {vdd} 2010.45n {vdd} 2010.55n 0
+ )
Rup UPS UPR 50
Rdn DNS DNR 50
Xiu1 UPB UPR VDD 0 sg13g2_inv_2
Xiu2 UP UPB VDD 0 sg13g2_inv_2
Xid1 DNB DNR VDD 0 sg13g2_inv_2
Xid2 DN DNB VDD 0 sg13g2_inv_2

* TRANSFER PULSES
* P2 from 3 to 5 ns and P3 from 6 to 6.76 ns of every period. P3 lags P3B by one
* inverter, a harder case for charge injection than an aligned pair.
Vp2 P2S 0 PULSE(0 {vdd} 3n 30p 30p 1.97n 10n)
Vp3 P3S 0 PULSE(0 {vdd} 6n 30p 30p 0.73n 10n)
Rp2 P2S P2R 50
Rp3 P3S P3R 50
Xip1 P2B P2R VDD 0 sg13g2_inv_2
Xip2 P2 P2B VDD 0 sg13g2_inv_2
Xiq1 P3B P3R VDD 0 sg13g2_inv_4
Xiq2 P3 P3B VDD 0 sg13g2_inv_4

* PRESET
Vpr PRS 0 PWL(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
Rpr PRS PRESET 50

.control
set num_threads=1
option method=trap
* A 20 ps step limit stalls the v2i input mirror at the slow corner.
tran 10p 2.05u

* PRESET
let half = 0.5*v(vreg)
meas tran preset_v find v(vtune) at=0.95u
meas tran pre_n1 find v(xdut.n1) at=0.95u
meas tran pre_n3 find v(xdut.n3) at=0.95u
meas tran pre_half find half at=0.95u
let spread = 1000*max(abs(pre_n1-pre_half), max(abs(preset_v-pre_half), abs(pre_n3-pre_half)))
echo preset_spread_mv = $&spread

* RELEASE AND RIPPLE
meas tran rel_before avg v(vtune) from=0.99u to=1.0u
meas tran rel_after avg v(vtune) from=1.19u to=1.2u
let release = 1000*(rel_after - rel_before)
echo release_step_mv = $&release
meas tran quiet_pp pp v(vtune) from=1.18u to=1.19u
let quiet = 1000*quiet_pp
echo ripple_quiet_pp_mv = $&quiet
meas tran lock_pp pp v(vtune) from=1.35u to=1.36u
let lockpp = 1000*lock_pp
echo ripple_pp_mv = $&lockpp
meas tran lock_start find v(vtune) at=1.2702u
meas tran lock_end find v(vtune) at=1.3502u
let drift = 1e6*(lock_end - lock_start)/8
echo drift_uv_per_period = $&drift
meas tran vreg_avg avg i(vreg) from=1.27u to=1.36u
let ireg = -1e6*vreg_avg
echo vreg_current_ua = $&ireg

* STEP PER PULSE
* The VTUNE step after the first P2, less the same step one period earlier, is
* averaged over the UP pulse and the DN pulse 40 ns later with the sign of the DN
* step turned, which removes the slow drift. The eight windows are averaged.
let upw = 0.5
let total = 0
let window = 0
while window < 8
  let ts = 1.41u + window*80n
  let t0 = ts - 10n + 0.2n
  meas tran u0 find v(vtune) at=$&t0
  let t1 = ts - 10n + 5.8n
  meas tran u1 find v(vtune) at=$&t1
  let t2 = ts + 0.2n
  meas tran u2 find v(vtune) at=$&t2
  let t3 = ts + 5.8n
  meas tran u3 find v(vtune) at=$&t3
  let t0 = t0 + 40n
  meas tran d0 find v(vtune) at=$&t0
  let t1 = t1 + 40n
  meas tran d1 find v(vtune) at=$&t1
  let t2 = t2 + 40n
  meas tran d2 find v(vtune) at=$&t2
  let t3 = t3 + 40n
  meas tran d3 find v(vtune) at=$&t3
  let kup = (u3 - u2) - (u1 - u0)
  let kdn = (d3 - d2) - (d1 - d0)
  let total = total + 1000*(kup - kdn)/2/upw
  let window = window + 1
end
let kick = total / 8
echo dvtune_per_ns_mv = $&kick

* REFERENCE-RATE RIPPLE
* one period on the 10 ps grid, quiet (1.18 us) and with the overlap (1.35 us)
linearize v(vtune)
let window = time[118000,118999]
let vwin = v(vtune)[118000,118999]
let a1 = mean(vwin*cos(2*pi*1e8*window))
let b1 = mean(vwin*sin(2*pi*1e8*window))
let h1 = 2e6*sqrt(a1*a1+b1*b1)
echo ripple_quiet_h1_uv = $&h1
let window = time[135000,135999]
let vwin = v(vtune)[135000,135999]
let a1 = mean(vwin*cos(2*pi*1e8*window))
let b1 = mean(vwin*sin(2*pi*1e8*window))
let h1 = 2e6*sqrt(a1*a1+b1*b1)
echo ripple_h1_uv = $&h1
* IN-LOCK SKEW AND END CHARGE
* Every node starts at v = 0.3 or 0.7 and the overlap runs every period, once alone and
* once with UP (at 0.7) or DN (at 0.3) lengthened by 0.5 ns. Node 1 is read just before
* each P2, and the lengthening that holds it still is the in-lock skew. The change of node
* 1 between the end of the overlap and P2 is the charge that the resistor ends and switch
* drains return, counted against the 0.1 pF of C1.
set lock_runs = ( 70 30 )
foreach vpct $lock_runs
  foreach run 0 1
    let level = 2 * $vpct / 100
    let extension = 0.5e-9 * $run
    alterparam vpre = $&level
    alterparam trel = 300n
    alterparam tpfd = 320.45n
    if $vpct > 50
      alterparam extup = $&extension
      alterparam extdn = 0
    else
      alterparam extup = 0
      alterparam extdn = $&extension
    end
    reset
    tran 10p 392n
    meas tran n1a find v(xdut.n1) at=352.9n
    meas tran n1b find v(xdut.n1) at=382.9n
    meas tran open_n1 find v(xdut.n1) at=381.2n
    let step = (n1b - n1a) / 3
    let back = 1e15 * 0.1e-12 * (n1b - open_n1)
    let start = 1000 * n1a
    set step = "$&step"
    set back{$run} = "$&back"
    set start = "$&start"
    setplot const
    let drift{$run} = $step
  end
  let skew = 0.5 * drift0 / (drift0 - drift1)
  echo "lock_n1_v{$vpct}_mv = $start"
  echo "lock_skew_v{$vpct}_ns = $&skew"
  echo "end_charge_v{$vpct}_fc = $back0"
end
rusage time
.endc
.end
