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

* PFD IN LOCK AT V = 0.7 AND 0.3
* The gaps are taken against the activity of a transistor PFD at this corner. Two PFDs, each
* with its own filter as load (P2, P3 and the preset off) and C1 started at v x VREG, take REF
* and DIV through 50 ohm. DIV lags REF by lag_short in cycles 1 and 3, by lag_long in cycle 2
* and by their mean in cycle 0 at v = 0.7, and leads it the same way at v = 0.3. The charge
* per cycle is linear in the skew on either side, so the lock skew and the activity there are
* interpolated from cycles 1 to 3.
.param lag_short=0.6n lag_long=1.2n lead_short=0.4n lead_long=0.9n
.csparam lag_short={lag_short}
.csparam lag_long={lag_long}
.csparam lead_short={lead_short}
.csparam lead_long={lead_long}
vref ref_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref ref_s ref 50
vdiv70 div70_s 0 pwl(0 0
+ {5n+(lag_short+lag_long)/2} 0 {5.1n+(lag_short+lag_long)/2} {vdd}
+ {6.1n+(lag_short+lag_long)/2} {vdd} {6.2n+(lag_short+lag_long)/2} 0
+ {15n+lag_short} 0 {15.1n+lag_short} {vdd} {16.1n+lag_short} {vdd} {16.2n+lag_short} 0
+ {25n+lag_long} 0 {25.1n+lag_long} {vdd} {26.1n+lag_long} {vdd} {26.2n+lag_long} 0
+ {35n+lag_short} 0 {35.1n+lag_short} {vdd} {36.1n+lag_short} {vdd} {36.2n+lag_short} 0)
rdiv70 div70_s div70 50
vdiv30 div30_s 0 pwl(0 0
+ {5n-(lead_short+lead_long)/2} 0 {5.1n-(lead_short+lead_long)/2} {vdd}
+ {6.1n-(lead_short+lead_long)/2} {vdd} {6.2n-(lead_short+lead_long)/2} 0
+ {15n-lead_short} 0 {15.1n-lead_short} {vdd} {16.1n-lead_short} {vdd} {16.2n-lead_short} 0
+ {25n-lead_long} 0 {25.1n-lead_long} {vdd} {26.1n-lead_long} {vdd} {26.2n-lead_long} 0
+ {35n-lead_short} 0 {35.1n-lead_short} {vdd} {36.1n-lead_short} {vdd} {36.2n-lead_short} 0)
rdiv30 div30_s div30 50
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
xpfd70 ref div70 en 0 0 up70 upb70 dn70 dnb70 wide70 vdd 0 pfd
xpfd30 ref div30 en 0 0 up30 upb30 dn30 dnb30 wide30 vdd 0 pfd
xlpf70 up70 upb70 dn70 dnb70 0 vdd 0 vdd 0 vt70 vreg vdd 0 lpf
xlpf30 up30 upb30 dn30 dnb30 0 vdd 0 vdd 0 vt30 vreg vdd 0 lpf
xcu70 up70 0 cap_cmim w=8.17u l=8.17u m=1
xcub70 upb70 0 cap_cmim w=8.17u l=8.17u m=1
xcd70 dn70 0 cap_cmim w=8.17u l=8.17u m=1
xcdb70 dnb70 0 cap_cmim w=8.17u l=8.17u m=1
xcw70 wide70 0 cap_cmim w=8.17u l=8.17u m=1
xcu30 up30 0 cap_cmim w=8.17u l=8.17u m=1
xcub30 upb30 0 cap_cmim w=8.17u l=8.17u m=1
xcd30 dn30 0 cap_cmim w=8.17u l=8.17u m=1
xcdb30 dnb30 0 cap_cmim w=8.17u l=8.17u m=1
xcw30 wide30 0 cap_cmim w=8.17u l=8.17u m=1
* With uic the plate of a cap_cmim behind its series resistor starts at zero unless it is set too.
.ic v(xlpf70.n1)=0.7 v(xlpf70.xc1.1)=0.7 v(xlpf30.n1)=0.3 v(xlpf30.xc1.1)=0.3

.control
set num_threads=1
option method=trap
set gapv = 1

* N = 29 AT 2.9 GHZ
tran 6.9p 42n uic
* The CPU time so far ("Total analysis time") is printed after each run, because the PFDs in
* lock made the deck longer.
rusage time
let vdd_now = v(vdd)[length(v(vdd))-1]
let vcc_now = v(vcc)[length(v(vcc))-1]
set vddv = "$&vdd_now"
let hi_now = vcc_now-0.025
let lo_now = vcc_now-0.375
set hi = "$&hi_now"
set lo = "$&lo_now"
let half_now = vdd_now/2
set half = "$&half_now"

* PFD ACTIVITY IN LOCK
* Per cycle: N1 before the cycle and its change over it, and the first rise and last fall of
* UP and DN against the DIV edge.
let levels = vector(6)
let starts = vector(6)
let ends = vector(6)
let charges = vector(6)
let m = 0
foreach side 70 30
  let c = 1
  while c < 4
    let before = 10n*c + 3n
    let after = before + 8n
    meas tran n1_a find v(xlpf{$side}.n1) at=$&before
    meas tran n1_b find v(xlpf{$side}.n1) at=$&after
    meas tran t_div when v(div{$side})=$half rise=1 td=$&before
    meas tran t_ur when v(up{$side})=$half rise=1 td=$&before
    meas tran t_uf when v(up{$side})=$half fall=1 td=$&t_ur
    meas tran t_dr when v(dn{$side})=$half rise=1 td=$&before
    meas tran t_df when v(dn{$side})=$half fall=1 td=$&t_dr
    let j = 3*m + c - 1
    let levels[j] = n1_a
    let charges[j] = n1_b - n1_a
    let starts[j] = (t_ur + t_dr - abs(t_ur - t_dr))/2 - t_div
    let ends[j] = (t_uf + t_df + abs(t_uf - t_df))/2 - t_div
    unlet n1_a n1_b t_div t_ur t_uf t_dr t_df
    let c = c + 1
  end
  let m = m + 1
end

* N1 drifts by some tens of millivolts a cycle away from lock, so the change of N1 is fitted
* as linear in both the skew and N1: cycles 1 and 3 share a skew and give the slope in N1,
* cycle 2 gives the slope in the skew. Skews are DIV after REF.
let lock_skew = vector(2)
let act_start = 1
let act_end = -1
let end_after_ref = -1
let m = 0
while m < 2
  if m = 0
    let first = lag_short
    let second = lag_long
  else
    let first = -lead_short
    let second = -lead_long
  end
  let target = 0.7 - 0.4*m
  let by_level = (charges[3*m+2] - charges[3*m])/(levels[3*m+2] - levels[3*m])
  let by_skew = (charges[3*m+1] - charges[3*m] - by_level*(levels[3*m+1] - levels[3*m]))/(second - first)
  let at_first = charges[3*m] - by_level*(levels[3*m] - target)
  let lock_skew[m] = first - at_first/by_skew
  let share = (lock_skew[m] - first)/(second - first)
  let start_here = (starts[3*m] + starts[3*m+2])/2
  let start_here = start_here + share*(starts[3*m+1] - start_here)
  let end_here = (ends[3*m] + ends[3*m+2])/2
  let end_here = end_here + share*(ends[3*m+1] - end_here)
  if start_here < act_start
    let act_start = start_here
  end
  if end_here > act_end
    let act_end = end_here
  end
  if end_here + lock_skew[m] > end_after_ref
    let end_after_ref = end_here + lock_skew[m]
  end
  let m = m + 1
end
let pfd_lock_skew_70_ns = lock_skew[0]*1e9
echo "pfd_lock_skew_70_ns = $&pfd_lock_skew_70_ns"
let pfd_lock_skew_30_ns = lock_skew[1]*1e9
echo "pfd_lock_skew_30_ns = $&pfd_lock_skew_30_ns"
let pfd_start_ns = act_start*1e9
echo "pfd_start_ns = $&pfd_start_ns"
let pfd_end_ns = act_end*1e9
echo "pfd_end_ns = $&pfd_end_ns"
let pfd_end_after_ref_ns = end_after_ref*1e9
echo "pfd_end_after_ref_ns = $&pfd_end_after_ref_ns"
set act_start_v = "$&act_start"
set act_end_v = "$&act_end"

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
let gap_a = p229_r - div29_a - ($act_end_v)
let gap_b = p329_r-p229_f
let gap_c = div29_b + ($act_start_v) - p329_f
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
rusage time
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
let gap_a = p224_r - div24_a - ($act_end_v)
let gap_b = p324_r-p224_f
let gap_c = div24_b + ($act_start_v) - p324_f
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
