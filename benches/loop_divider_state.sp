umber-pulse divider state for the loop bench's operating point
.include $ROOT/spice/mmd.spice

* The divider alone counts a 500 MHz clock from a supply ramp (uic, so no operating point is
* solved), and its clock is held 0.35 V apart after the first pulse that ends past a DIV rise.
* Every latch is then in the state that this instant of the count gives it, whatever the
* start. The node names are those of the whole IP (xdut.xmmd).
.param modulus=29
.param count={modulus-16}
.param per=2n edge=50p width=0.95n start=3n
.csparam modulus={modulus}
.csparam per={per}
.csparam edge={edge}
.csparam width={width}
.csparam start={start}

* DIVIDER
.subckt divider_state_dut CKDP CKDN P3 P2 P1 P0 DIV VCC VDD VSS
ib7 VCC IB7 pwl(0 0 0.5n 50u)
ib8 VCC IB8 pwl(0 0 0.5n 50u)
ib9 VCC IB9 pwl(0 0 0.5n 50u)
ib10 VCC IB10 pwl(0 0 0.5n 50u)
ib11 VCC IB11 pwl(0 0 0.5n 50u)
xmmd CKDP CKDN P3 P2 P1 P0 DIV MO2 MO3 MO4 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS mmd
.ends
xdut CKDP CKDN P3 P2 P1 P0 DIV VCC VDD 0 divider_state_dut

* SUPPLIES AND PROGRAM BITS
vvcc VCC 0 pwl(0 0 0.5n {vcc})
vvdd VDD 0 pwl(0 0 0.5n {vdd})
vP3 P3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vP2 P2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vP1 P1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vP0 P0 0 {vdd*(count-2*floor(count/2))}

* CLOCK
* Each pulse takes CKDP low for one half period. The pulse count is set once the DIV rise
* is known, so that the clock rests at the held levels from then on. The levels hang from
* VCC: clock bases at their full level while VCC ramps ran the emitter followers into a
* NaN temperature.
vckp VCC CKDP pulse(0.15 0.5 {start} {edge} {edge} {width} {per} 100000)
vckn VCC CKDN pulse(0.5 0.15 {start} {edge} {edge} {width} {per} 100000)

.options method=trap
.control
set num_threads=1

* FIND THE DIV RISE
* Two DIV rises after three clock pulses: their distance checks the count, and the second
* one fixes the instant. Steps of 50 ps ran an npn13G2 of a cml2cmos bias into a NaN
* temperature 28 ps after a clock edge (typical corner), and steps of 10 ps did not.
let lookfrom = start + 3*per
let limit = start + (3*modulus + 6)*per
stop when time = $&lookfrom
tran 10p $&limit 0 10p uic
delete all
stop when v(div) < 0.4
resume
delete all
stop when v(div) > 0.8
resume
let firstrise = time[length(time)-1]
delete all
stop when v(div) < 0.4
resume
delete all
stop when v(div) > 0.8
resume
let divrise = time[length(time)-1]
let counted = (divrise - firstrise)/per
let pulses = ceil((divrise - start - 2*edge - width)/per) + 1
let held = start + (pulses - 1)*per + 2*edge + width
let margin = (held - divrise)/per
echo "divider_state_counted = $&counted"
echo "divider_state_rise = $&divrise"
echo "divider_state_held = $&held"
echo "divider_state_margin = $&margin"

* HOLD THE CLOCK
alter @vckp[pulse] = [ 0.15 0.5 $&start $&edge $&edge $&width $&per $&pulses ]
alter @vckn[pulse] = [ 0.5 0.15 $&start $&edge $&edge $&width $&per $&pulses ]
let finish = held + 2e-9
delete all
stop when time = $&finish
resume
let last = length(time) - 1
let settled = time[last]
echo "divider_state_time = $&settled"

* NODES
.endc
.end
