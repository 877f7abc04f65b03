umber-pulse bias testbench: output currents at 0.7 and 1.6 V, VREF, start-up and power

* SUPPLIES
* VCC ramps up in 200 ns with EN low, and EN rises at 400 ns
Vcc VCC 0 PWL(0 0 200n {vcc})
Ven ENS 0 PWL(0 0 400n 0 400.1n {vdd})
Ren ENS EN 50

* DEVICE UNDER TEST
* Every output is held at VPIN by its own source, which steps from 0.7 to 1.6 V at 3 us.
Xdut EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC 0 bias
Vpin VPIN 0 PWL(0 0.7 3u 0.7 3.2u 1.6)
V0 IB0 VPIN 0
V1 IB1 VPIN 0
V2 IB2 VPIN 0
V3 IB3 VPIN 0
V4 IB4 VPIN 0
V5 IB5 VPIN 0
V6 IB6 VPIN 0
V7 IB7 VPIN 0
V8 IB8 VPIN 0
V9 IB9 VPIN 0
V10 IB10 VPIN 0
V11 IB11 VPIN 0
V12 IB12 VPIN 0
V13 IB13 VPIN 0
V14 IB14 VPIN 0
V15 IB15 VPIN 0

* VREF LOAD
* the regulator's reference input gate
XLref VREF 0 cap_cmim w=5e-6 l=5e-6 m=1

.control
set num_threads=1
option method=trap
tran 1n 5u

* OUTPUT CURRENTS
let ibmin = 1
let ibmax = 0
let k = 0
while k < 16
  meas tran ilo$&k find i(v$&k) at=2.9u
  meas tran ihi$&k find i(v$&k) at=4.9u
  let ibmin = min(ibmin, min(ilo$&k, ihi$&k))
  let ibmax = max(ibmax, max(ilo$&k, ihi$&k))
  let k = k + 1
end
let ibmin_ua = 1e6*ibmin
let ibmax_ua = 1e6*ibmax
echo ib_min_ua = $&ibmin_ua
echo ib_max_ua = $&ibmax_ua

* REFERENCE AND START-UP
* start-up ends when VREF is last outside 1% of its final value
meas tran vref_v find v(vref) at=2.9u
let outside = abs(v(vref) - vref_v) gt 0.01*vref_v
let startup = 1e9*(vecmax(time*outside) - 400n)
echo startup_ns = $&startup
meas tran ib_start find i(v0) at=0.9u
let ratio = ib_start/ilo0
echo ib_ratio_at_500ns = $&ratio

* POWER
* The output currents are left out, because they are counted where they flow.
meas tran icc avg i(vcc) from=2.5u to=2.9u
meas tran iout avg i(vpin) from=2.5u to=2.9u
let power = -1000*(icc + iout)*v(vcc)[length(v(vcc))-1]
echo power_mw = $&power
meas tran icc_off avg i(vcc) from=300n to=390n
let poweroff = -1e6*icc_off*v(vcc)[length(v(vcc))-1]
echo power_off_uw = $&poweroff
.endc
.end
