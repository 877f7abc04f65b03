umber-pulse ldo testbench: start-up, regulation, preset load step and filter pulses

* SUPPLIES AND BIAS
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vref VREF 0 1.0
Iib VCC IB 50u

* DEVICE UNDER TEST
Ven ENS 0 PWL(0 0 200n 0 200.1n {vdd})
Ren ENS EN 50
Xdut EN VREF IB VREG VCC 0 ldo

* FILTER AND V2I LOAD
* The filter and the v2i's 3.3 uA reference divider are the loads. PRESET draws its 25 uA
* divider from 1 to 1.5 us, and from 2 us UP pulses of 1 ns draw about 10 uA peaks through
* R1. The v2i sits on VTUNE as in the IP, with the ring input as a diode on ITUNE.
Xlpf UP UPB DN DNB 0 VDD 0 VDD PRESET VTUNE VREG VDD 0 lpf
Iv2i VCC IBV 50u
Xv2i VTUNE 0 0 0 0 IBV ITUNE VREG VCC VDD 0 v2i
XQring ITUNE ITUNE 0 0 npn13G2 Nx=1
Vpr PRS 0 PWL(0 0 1000n 0 1000.1n {vdd} 1500n {vdd} 1500.1n 0)
Rpr PRS PRESET 50
Vup UPS 0 PULSE(0 {vdd} 2000n 100p 100p 0.9n 10n)
Rup UPS UPR 50
Xiu1 UPB UPR VDD 0 sg13g2_inv_2
Xiu2 UP UPB VDD 0 sg13g2_inv_2
Vdn DNB VDD 0
Vdn2 DN 0 0

.control
set num_threads=1
option method=trap
tran 50p 2.6u

meas tran vreg_v find v(vreg) at=0.95u
meas tran startup_t when v(vreg)=0.99 rise=1
let startup = 1e9*(startup_t - 200n)
echo startup_ns = $&startup
meas tran vmin min v(vreg) from=1u to=1.2u
let droop = 1000*(vreg_v - vmin)
echo droop_mv = $&droop
meas tran vhold find v(vreg) at=1.45u
let loadreg = 1000*(vhold - vreg_v)
echo load_reg_mv = $&loadreg
meas tran vmax max v(vreg) from=1.5u to=1.7u
let overshoot = 1000*(vmax - vhold)
echo release_overshoot_mv = $&overshoot
meas tran settle_t when v(vreg)=vhold+0.1*(vmin-vreg_v) cross=last from=1u to=1.45u
let settle = 1e9*(settle_t - 1u)
echo settle_ns = $&settle
meas tran ripple pp v(vreg) from=2.4u to=2.5u
let ripple_mv = 1000*ripple
echo pulse_ripple_mv = $&ripple_mv
meas tran icc avg i(vcc) from=0.8u to=0.95u
let power = -1000*icc*v(vcc)[0]
echo power_mw = $&power
meas tran icc_off avg i(vcc) from=0.1u to=0.19u
let poweroff = -1e6*icc_off*v(vcc)[0]
echo power_off_uw = $&poweroff
meas tran voff find v(vreg) at=0.19u
.endc
.end
