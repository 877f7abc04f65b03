refrx testbench
.param square=1 sine=0
.options method=trap

* SUPPLIES
VDDR VDDR 0 {vdd}
VDD VDD 0 {vdd}

* INPUT
* A 1.2 V square wave, or a sine about ground of 0.4 Vpp and of 1.2 Vpp, from 50 ohm.
VSQ S1 0 PULSE(0 {square*vdd} 5n 100p 100p 4.9n 10n)
VSIN S2 S1 SIN(0 {sine*0.2} 100meg 0 0 0)
RSRC S2 REFIN 50

* DEVICE UNDER TEST
xdut REFIN REF VDDR 0 refrx

* LOADS
* The PFD is held disabled, so only its REF input loads the pin.
xpfd REF 0 0 0 0 UP UPB DN DNB WIDE VDD 0 pfd
xc1 REF 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1

.save v(REFIN) v(REF) v(VDDR) i(VDDR)

.control
set num_threads=1
let fig = vector(24)

* The input coupling settles within 50 ns, and the cycle after 150 ns is measured.
let kind = 0
while kind < 3
  if kind = 1
    alterparam square = 0
    alterparam sine = 1
    reset
  end
  if kind = 2
    alterparam sine = 3
    reset
  end
  tran 10p 200n 0 20p
  meas tran supply find v(VDDR) at=1n > /dev/null
  let vh = supply/2
  let vlo = 0.1*supply
  let vhi = 0.9*supply
  if kind = 0
    let vin = vh
    let start = 153n
  else
    let vin = 0
    let start = 148n
  end
  meas tran t_in when v(REFIN)=vin rise=1 td=$&start > /dev/null
  meas tran t_rise when v(REF)=vh rise=1 td=$&start > /dev/null
  meas tran t_fall when v(REF)=vh fall=1 td=$&start > /dev/null
  meas tran t_next when v(REF)=vh rise=2 td=$&start > /dev/null
  meas tran edge_r trig v(REF) val=vlo rise=1 td=$&start targ v(REF) val=vhi rise=1 td=$&start > /dev/null
  meas tran edge_f trig v(REF) val=vhi fall=1 td=$&start targ v(REF) val=vlo fall=1 td=$&start > /dev/null
  meas tran i_rx avg i(VDDR) from=150n to=200n > /dev/null
  let base = 8*kind
  let fig[base] = t_rise - t_in
  let fig[base+1] = (t_fall - t_rise)/(t_next - t_rise)
  let fig[base+2] = edge_r
  let fig[base+3] = edge_f
  let fig[base+4] = -i_rx*supply
  destroy all
  let kind = kind + 1
end

* FIGURES
let f = fig[0]*1e9
echo "delay_square_ns = $&f"
let f = fig[1]*100
echo "duty_square_pct = $&f"
let f = fig[2]*1e12
echo "rise_square_ps = $&f"
let f = fig[3]*1e12
echo "fall_square_ps = $&f"
let f = fig[4]*1e6
echo "power_square_uw = $&f"
let f = fig[8]*1e9
echo "delay_sine_ns = $&f"
let f = fig[9]*100
echo "duty_sine_pct = $&f"
let f = fig[10]*1e12
echo "rise_sine_ps = $&f"
let f = fig[11]*1e12
echo "fall_sine_ps = $&f"
let f = fig[12]*1e6
echo "power_sine_uw = $&f"
let f = fig[16]*1e9
echo "delay_large_sine_ns = $&f"
let f = fig[17]*100
echo "duty_large_sine_pct = $&f"
.endc
.end
