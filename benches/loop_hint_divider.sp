umber-pulse loop bench: operating point of the divider alone
* The divider with its clock held 0.35 V apart, inside a wrapper named as in the whole IP,
* so that its node names (xdut.xmmd.*) are those of the whole-IP decks.
.include loop_params.spice
.include loop_divider_state.spice

.subckt divider_alone P3 P2 P1 P0 DIV VCC VDD VSS
vckp CKDP 0 {vcc-0.15}
vckn CKDN 0 {vcc-0.5}
ib7 VCC IB7 50u
ib8 VCC IB8 50u
ib9 VCC IB9 50u
ib10 VCC IB10 50u
ib11 VCC IB11 50u
xmmd CKDP CKDN P3 P2 P1 P0 DIV MO2 MO3 MO4 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS mmd
.ends
xdut P3 P2 P1 P0 DIV VCC VDD 0 divider_alone

.param count={modulus-16}
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vP3 P3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vP2 P2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vP1 P1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vP0 P0 0 {vdd*(count-2*floor(count/2))}

.options noopiter
.control
set num_threads=1
op
print all > hint.txt
.endc
.end
