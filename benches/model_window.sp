model bench, lock window of the PFD at every WIN code, both signs
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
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
+ )
RDIV DIVS DIV 50

* CONTROLS
* The window code follows the cycle (code = j mod 4) and changes half a period before REF.
VEN EN 0 PWL(0 0 2n 0 2.1n {vdd})
VW0 WIN0 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VW1 WIN1 0 PULSE(0 {vdd} 20n 100p 100p 19.9n 40n)
VPRE PRESET 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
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

.save v(VDDP) v(REF) v(DIV) v(UP) v(DN) v(WIDE)

.control
set num_threads=1
let lo = vector(8)
let hi = vector(8)

* WINDOW SEARCH
* Cycles 0-3 lag and 4-7 lead, codes 0-3 each. Six bisection steps between 0.3 and 2.7 ns
* of phase error leave the DIV delay at which WIDE sets to 38 ps.
let k = 0
while k < 8
  let lo[k] = 0.3n
  let hi[k] = 2.7n
  let k = k + 1
end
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
  meas tran supply find v(VDDP) at=1n > /dev/null
  let vh = supply/2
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

* FIGURES
let edge = (lo + hi)/2
let f = 1e9*edge[0]
echo "wide_lag_code0_ns = $&f"
let f = 1e9*edge[4]
echo "wide_lead_code0_ns = $&f"
let f = 1e9*edge[1]
echo "wide_lag_code1_ns = $&f"
let f = 1e9*edge[5]
echo "wide_lead_code1_ns = $&f"
let f = 1e9*edge[2]
echo "wide_lag_code2_ns = $&f"
let f = 1e9*edge[6]
echo "wide_lead_code2_ns = $&f"
let f = 1e9*edge[3]
echo "wide_lag_code3_ns = $&f"
let f = 1e9*edge[7]
echo "wide_lead_code3_ns = $&f"
let f = 1e9*vecmin(edge[0,3])
echo "wide_lag_ns = $&f"
let f = 1e9*vecmin(edge[4,7])
echo "wide_lead_ns = $&f"
.endc
.end
