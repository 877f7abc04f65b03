umber-pulse divider alone, held in its state, for the device-order test
.include $ROOT/spice/mmd.spice
.include $ROOT/tests/cases/divider_state_typical.spice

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

* N = 29
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vP3 P3 0 {vdd}
vP2 P2 0 {vdd}
vP1 P1 0 0
vP0 P0 0 {vdd}

* The .ic lines hold only while the operating point of the transient is found, which is
* the point compared.
.control
set num_threads=1
set noopiter
tran 1p 1p
set wr_vecnames
set wr_singlescale
wrdata divider_order.data all
.endc
.end
