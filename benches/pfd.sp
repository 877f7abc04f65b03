pfd testbench
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0
.param e12=0 e13=0 e14=0 e15=0 e16=0 e17=0 e18=0 e19=0 e20=0 e21=0 e22=0 e23=0
.param enoff=1 preset_level=1 start_n1=0.5
.options method=trap

* SUPPLIES
VDDP VDDP 0 {vdd}
VDD VDD 0 {vdd}
VREG VREG 0 1.0

* REFERENCE AND DIVIDER
* Cycle j has its REF edge at 5 ns + 10 ns j and its DIV edge e_j later.
VREF REFS 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RREF REFS REF 50
VDIV DIVS 0 PWL(0 0
+ {5n+e0} 0 {5.1n+e0} {vdd} {6.1n+e0} {vdd} {6.2n+e0} 0
+ {15n+e1} 0 {15.1n+e1} {vdd} {16.1n+e1} {vdd} {16.2n+e1} 0
+ {25n+e2} 0 {25.1n+e2} {vdd} {26.1n+e2} {vdd} {26.2n+e2} 0
+ {35n+e3} 0 {35.1n+e3} {vdd} {36.1n+e3} {vdd} {36.2n+e3} 0
+ {45n+e4} 0 {45.1n+e4} {vdd} {46.1n+e4} {vdd} {46.2n+e4} 0
+ {55n+e5} 0 {55.1n+e5} {vdd} {56.1n+e5} {vdd} {56.2n+e5} 0
+ {65n+e6} 0 {65.1n+e6} {vdd} {66.1n+e6} {vdd} {66.2n+e6} 0
+ {75n+e7} 0 {75.1n+e7} {vdd} {76.1n+e7} {vdd} {76.2n+e7} 0
+ {85n+e8} 0 {85.1n+e8} {vdd} {86.1n+e8} {vdd} {86.2n+e8} 0
+ {95n+e9} 0 {95.1n+e9} {vdd} {96.1n+e9} {vdd} {96.2n+e9} 0
+ {105n+e10} 0 {105.1n+e10} {vdd} {106.1n+e10} {vdd} {106.2n+e10} 0
+ {115n+e11} 0 {115.1n+e11} {vdd} {116.1n+e11} {vdd} {116.2n+e11} 0
+ {125n+e12} 0 {125.1n+e12} {vdd} {126.1n+e12} {vdd} {126.2n+e12} 0
+ {135n+e13} 0 {135.1n+e13} {vdd} {136.1n+e13} {vdd} {136.2n+e13} 0
+ {145n+e14} 0 {145.1n+e14} {vdd} {146.1n+e14} {vdd} {146.2n+e14} 0
+ {155n+e15} 0 {155.1n+e15} {vdd} {156.1n+e15} {vdd} {156.2n+e15} 0
+ {165n+e16} 0 {165.1n+e16} {vdd} {166.1n+e16} {vdd} {166.2n+e16} 0
+ {175n+e17} 0 {175.1n+e17} {vdd} {176.1n+e17} {vdd} {176.2n+e17} 0
+ {185n+e18} 0 {185.1n+e18} {vdd} {186.1n+e18} {vdd} {186.2n+e18} 0
+ {195n+e19} 0 {195.1n+e19} {vdd} {196.1n+e19} {vdd} {196.2n+e19} 0
+ {205n+e20} 0 {205.1n+e20} {vdd} {206.1n+e20} {vdd} {206.2n+e20} 0
+ {215n+e21} 0 {215.1n+e21} {vdd} {216.1n+e21} {vdd} {216.2n+e21} 0
+ {225n+e22} 0 {225.1n+e22} {vdd} {226.1n+e22} {vdd} {226.2n+e22} 0
+ {235n+e23} 0 {235.1n+e23} {vdd} {236.1n+e23} {vdd} {236.2n+e23} 0
+ )
RDIV DIVS DIV 50

* CONTROLS
* The window code follows the cycle (code = j mod 4) and changes half a period before REF.
VEN EN 0 PWL(0 0 2n 0 2.1n {vdd} {enoff} {vdd} {enoff+0.1n} 0)
VW0 WIN0 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VW1 WIN1 0 PULSE(0 {vdd} 20n 100p 100p 19.9n 40n)
VPRE PRESET 0 PWL(0 {preset_level*vdd} 2n {preset_level*vdd} 2.1n 0)
VP2 P2B 0 {vdd}
VP3 P3B 0 {vdd}

* DEVICE UNDER TEST
xdut REF DIV EN WIN1 WIN0 UP UPB DN DNB WIDE VDDP 0 pfd

* LOADS
* The filter is held with P2, P3 and PRESET off, and every pin has its 100 fF.
xlpf UP UPB DN DNB 0 P2B 0 P3B PRESET VTUNE VREG VDD 0 lpf
xc1 UP 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1
xc2 UPB 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1
xc3 DN 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1
xc4 DNB 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1
xc5 WIDE 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1
.ic v(xlpf.n1)={start_n1}

.save v(VDDP) v(REF) v(DIV) v(EN) v(UP) v(UPB) v(DN) v(DNB) v(WIDE) v(xdut.act) v(xdut.actd) i(VDDP)
.save v(xlpf.n1)

.control
set num_threads=1
let vh = 0
let tr = 0
let line = vector(4)
let lo = vector(8)
let hi = vector(8)
let fig = vector(12)
let inlock_fails = 0
let miss_fails = 0

* RESET DELAY, WIDTHS, LINE DELAYS, EN AND POWER
* Cycles 0-3 at zero error, 4-7 far beyond every window, 8 and 9 at +-200 ps, 10 and 11 with EN low.
alterparam e4 = 2.5n
alterparam e5 = 2.5n
alterparam e6 = 2.5n
alterparam e7 = 2.5n
alterparam e8 = 0.2n
alterparam e9 = -0.2n
alterparam enoff = 103n
reset
tran 10p 125n 0 20p
* Every run prints its own CPU time ("Total analysis time"), because ngspice restarts its
* counters at each reset and keeps them out of reach of vectors.
rusage time

meas tran supply find v(VDDP) at=1n > /dev/null
let vh[0] = supply/2
meas tran t_ur when v(UP)=vh rise=1 td=14n > /dev/null
meas tran t_dr when v(DN)=vh rise=1 td=14n > /dev/null
meas tran t_uf when v(UP)=vh fall=1 td=14n > /dev/null
meas tran t_df when v(DN)=vh fall=1 td=14n > /dev/null
let first_fall = (t_uf + t_df - abs(t_uf - t_df))/2
let last_rise = (t_ur + t_dr + abs(t_ur - t_dr))/2
let tr[0] = first_fall - last_rise

let c = 0
while c < 4
  let tref = 44n + 10n*c
  let tsample = tref + 10.9n
  meas tran t_act when v(xdut.act)=vh rise=1 td=$&tref > /dev/null
  meas tran t_actd when v(xdut.actd)=vh rise=1 td=$&tref > /dev/null
  let line[c] = t_actd - t_act
  meas tran w_far find v(WIDE) at=$&tsample > /dev/null
  if w_far < vh
    let miss_fails[0] = miss_fails + 1
  end
  let c = c + 1
end

meas tran t_ref4 when v(REF)=vh rise=1 td=44n > /dev/null
meas tran t_wide4 when v(WIDE)=vh rise=1 td=44n > /dev/null
let fig[0] = t_wide4 - t_ref4

meas tran up_lag trig v(UP) val=vh rise=1 td=84n targ v(UP) val=vh fall=1 td=84n > /dev/null
meas tran dn_lag trig v(DN) val=vh rise=1 td=84n targ v(DN) val=vh fall=1 td=84n > /dev/null
meas tran up_lead trig v(UP) val=vh rise=1 td=94n targ v(UP) val=vh fall=1 td=94n > /dev/null
meas tran dn_lead trig v(DN) val=vh rise=1 td=94n targ v(DN) val=vh fall=1 td=94n > /dev/null
let fig[1] = up_lag
let fig[2] = dn_lag
let fig[3] = up_lead
let fig[4] = dn_lead

meas tran sk1 trig v(UP) val=vh rise=1 td=84n targ v(UPB) val=vh fall=1 td=84n > /dev/null
meas tran sk2 trig v(UP) val=vh fall=1 td=84n targ v(UPB) val=vh rise=1 td=84n > /dev/null
meas tran sk3 trig v(DN) val=vh rise=1 td=94n targ v(DNB) val=vh fall=1 td=94n > /dev/null
meas tran sk4 trig v(DN) val=vh fall=1 td=94n targ v(DNB) val=vh rise=1 td=94n > /dev/null
let skew = abs(sk1)
if abs(sk2) > skew
  let skew = abs(sk2)
end
if abs(sk3) > skew
  let skew = abs(sk3)
end
if abs(sk4) > skew
  let skew = abs(sk4)
end
let fig[5] = skew

meas tran en_up max v(UP) from=104n to=125n > /dev/null
meas tran en_dn max v(DN) from=104n to=125n > /dev/null
meas tran en_wide max v(WIDE) from=104n to=125n > /dev/null
let fig[6] = (en_up gt vh) + (en_dn gt vh) + (en_wide gt vh)

meas tran i_pfd avg i(VDDP) from=5n to=45n > /dev/null
let fig[7] = -i_pfd*supply
destroy all

* WINDOW SEARCH
* Cycles 0-3 lag and 4-7 lead, codes 0-3 each. Bisection on the phase error that sets WIDE,
* starting 0.4 ns either side of the line delay.
let k = 0
while k < 8
  let lo[k] = line[k % 4] - 0.4n
  let hi[k] = line[k % 4] + 0.4n
  let k = k + 1
end
alterparam enoff = 1
let step = 0
while step < 6
  let k = 0
  while k < 8
    let mid = (lo[k] + hi[k])/2
    if k > 3
      let mid = -mid
    end
    set jj = "$&k"
    alterparam e$jj = $&mid
    let k = k + 1
  end
  reset
  tran 10p 85n 0 20p
  rusage time
  let k = 0
  while k < 8
    let tsample = 14.9n + 10n*k
    meas tran w_s find v(WIDE) at=$&tsample > /dev/null
    let mid = (lo[k] + hi[k])/2
    if w_s > vh
      let hi[k] = mid
    else
      let lo[k] = mid
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end

* LOCK SKEW AT V = 0.7 AND 0.3
* With the preset off, C1 starts at v x VREG and the DIV delay that leaves N1 where it was
* over the third cycle is found by bisection. P2 is off, so R1 is the only path into C1.
* A skew at the end of the search range counts as an in-lock failure.
alterparam preset_level = 0
let skew = vector(2)
let k = 0
while k < 2
  let vn1 = 0.7 - 0.4*k
  alterparam start_n1 = $&vn1
  let low = -0.5n - 2n*k
  let high = 2.5n - 2n*k
  let step = 0
  while step < 8
    let mid = (low + high)/2
    alterparam e0 = $&mid
    alterparam e1 = $&mid
    alterparam e2 = $&mid
    reset
    tran 10p 33n 0 20p
    rusage time
    meas tran n1_before find v(xlpf.n1) at=22n > /dev/null
    meas tran n1_after find v(xlpf.n1) at=32n > /dev/null
    if n1_after > n1_before
      let high = mid
    else
      let low = mid
    end
    destroy all
    let step = step + 1
  end
  let skew[k] = (low + high)/2
  if abs(skew[k] - 1n + 2n*k) > 1.45n
    let inlock_fails[0] = inlock_fails + 1
  end
  let k = k + 1
end

* IN LOCK WITH THE FILTER AT V = 0.7 AND 0.3
* Eight cycles at the lock skew, two at each WIN code, with C1 at v x VREG as above. The
* UP pulse at 0.7 and the DN pulse at 0.3 of the last cycle are the in-lock pulses.
let pulse = vector(2)
let drift = vector(2)
let k = 0
while k < 2
  let vn1 = 0.7 - 0.4*k
  alterparam start_n1 = $&vn1
  let j = 0
  while j < 8
    set jj = "$&j"
    let e_lock = skew[k]
    alterparam e$jj = $&e_lock
    let j = j + 1
  end
  reset
  tran 10p 85n 0 20p
  rusage time
  let j = 0
  while j < 8
    let tsample = 14.9n + 10n*j
    meas tran w_s find v(WIDE) at=$&tsample > /dev/null
    if w_s > vh
      let inlock_fails[0] = inlock_fails + 1
    end
    let j = j + 1
  end
  if k < 1
    meas tran width_s trig v(UP) val=vh rise=1 td=73n targ v(UP) val=vh fall=1 td=73n > /dev/null
  else
    meas tran width_s trig v(DN) val=vh rise=1 td=73n targ v(DN) val=vh fall=1 td=73n > /dev/null
  end
  let pulse[k] = width_s
  meas tran n1_first find v(xlpf.n1) at=12n > /dev/null
  meas tran n1_last find v(xlpf.n1) at=82n > /dev/null
  let drift[k] = n1_last - n1_first
  destroy all
  let k = k + 1
end
alterparam preset_level = 1
alterparam start_n1 = 0.5

* IN-LOCK SKEWS AND PHASE ERRORS BEYOND THE WINDOW
* Cycle 4t + code: t = 0 lag and t = 1 lead by the measured lock skew at v = 0.7 and 0.3,
* t = 2 lag and t = 3 lead by the line delay + 150 ps, t = 4 a lead of 200 ps, t = 5 a lead of 8 ns.
let c = 0
while c < 4
  let lag_lock = skew[0]
  let lead_lock = skew[1]
  let lag_wide = line[c] + 150p
  let lead_wide = -lag_wide
  let lead_short = -200p
  let lead_far = -8n
  set j0 = "$&c"
  let j = c + 4
  set j1 = "$&j"
  let j = c + 8
  set j2 = "$&j"
  let j = c + 12
  set j3 = "$&j"
  let j = c + 16
  set j4 = "$&j"
  let j = c + 20
  set j5 = "$&j"
  alterparam e$j0 = $&lag_lock
  alterparam e$j1 = $&lead_lock
  alterparam e$j2 = $&lag_wide
  alterparam e$j3 = $&lead_wide
  alterparam e$j4 = $&lead_short
  alterparam e$j5 = $&lead_far
  let c = c + 1
end
reset
tran 10p 245n 0 20p
rusage time

let j = 0
while j < 24
  let tsample = 14.9n + 10n*j
  meas tran w_s find v(WIDE) at=$&tsample > /dev/null
  if j < 8
    if w_s > vh
      let inlock_fails[0] = inlock_fails + 1
    end
  end
  if j > 7
    if j < 16
      if w_s < vh
        let miss_fails[0] = miss_fails + 1
      end
    end
  end
  if j > 19
    if w_s < vh
      let miss_fails[0] = miss_fails + 1
    end
  end
  let j = j + 1
end

meas tran t_ref0 when v(REF)=vh rise=1 td=4n > /dev/null
meas tran t_upend when v(UP)=vh fall=1 td=4n > /dev/null
meas tran t_ref1 when v(REF)=vh rise=1 td=14n > /dev/null
meas tran t_dnend when v(DN)=vh fall=1 td=14n > /dev/null
let act_end = t_upend - t_ref0
if t_dnend - t_ref1 > act_end
  let act_end = t_dnend - t_ref1
end
let fig[8] = act_end

* FIGURES
let w = (lo + hi)/2 + tr
let f = tr*1e9
echo "tr_ns = $&f"
let f = fig[1]*1e9
echo "up_lag_ns = $&f"
let f = fig[2]*1e9
echo "dn_lag_ns = $&f"
let f = fig[3]*1e9
echo "up_lead_ns = $&f"
let f = fig[4]*1e9
echo "dn_lead_ns = $&f"
let f = fig[5]*1e12
echo "updn_skew_ps = $&f"
let f = fig[8]*1e9
echo "activity_end_ns = $&f"
let f = skew[0]*1e9
echo "lock_skew_70_ns = $&f"
let f = skew[1]*1e9
echo "lock_skew_30_ns = $&f"
let f = pulse[0]*1e9
echo "inlock_up_70_ns = $&f"
let f = pulse[1]*1e9
echo "inlock_dn_30_ns = $&f"
let f = drift[0]*1e3
echo "inlock_n1_drift_70_mv = $&f"
let f = drift[1]*1e3
echo "inlock_n1_drift_30_mv = $&f"
let f = fig[0]*1e9
echo "wide_delay_ns = $&f"
let f = line*1e9
let f0 = f[0]
let f1 = f[1]
let f2 = f[2]
let f3 = f[3]
echo "line_code0_ns = $&f0"
echo "line_code1_ns = $&f1"
echo "line_code2_ns = $&f2"
echo "line_code3_ns = $&f3"
let f = w*1e9
let f0 = f[0]
let f1 = f[1]
let f2 = f[2]
let f3 = f[3]
let f4 = f[4]
let f5 = f[5]
let f6 = f[6]
let f7 = f[7]
echo "w_up_code0_ns = $&f0"
echo "w_up_code1_ns = $&f1"
echo "w_up_code2_ns = $&f2"
echo "w_up_code3_ns = $&f3"
echo "w_dn_code0_ns = $&f4"
echo "w_dn_code1_ns = $&f5"
echo "w_dn_code2_ns = $&f6"
echo "w_dn_code3_ns = $&f7"
let f = vecmin(w)*1e9
echo "w_min_ns = $&f"
let f = vecmax(w)*1e9
echo "w_max_ns = $&f"
let margin = vector(8)
let k = 0
while k < 8
  let margin[k] = (lo[k] + hi[k])/2 - skew[0]
  if k > 3
    let margin[k] = (lo[k] + hi[k])/2 + skew[1]
  end
  let k = k + 1
end
let f = vecmin(margin)*1e12
echo "lock_margin_ps = $&f"
echo "wide_inlock_fails = $&inlock_fails"
echo "wide_miss_fails = $&miss_fails"
let f = fig[6]
echo "en_low_fails = $&f"
let f = fig[7]*1e6
echo "power_uw = $&f"
.endc
.end
