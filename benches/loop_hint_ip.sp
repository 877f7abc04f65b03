umber-pulse loop bench: operating point of the IP without its divider
* ngspice finds no operating point for the whole IP from scratch: the ring rests balanced,
* so the divider's first CML cell sees no clock difference and the latch loop of the chain
* has no single solution. This deck solves the IP without it, the divider's own state
* comes from benches/loop_divider_state.sp, and the whole-IP decks start from both.
* umber_nodivider is the IP with the divider's pins loaded as the divider loads them,
* written by the bench.
.include loop_params.spice

xdut REFIN P3 P2 P1 P0 B2 B1 B0 GAIN3 GAIN2 GAIN1 GAIN0 WIN1 WIN0 EN PRESET PFDEN
+ CKIP CKIN CKQP CKQN REF DIV WIDE VCC VDD VSS umber_nodivider
xloadCKIP CKIP 0 cap_cmim w=8.1u l=8.1u
xloadCKIN CKIN 0 cap_cmim w=8.1u l=8.1u
xloadCKQP CKQP 0 cap_cmim w=8.1u l=8.1u
xloadCKQN CKQN 0 cap_cmim w=8.1u l=8.1u
xloadREF REF 0 cap_cmim w=8.1u l=8.1u
xloadDIV DIV 0 cap_cmim w=8.1u l=8.1u
xloadWIDE WIDE 0 cap_cmim w=8.1u l=8.1u

.param count={modulus-16}
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vvss VSS 0 0
vP3 P3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vP2 P2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vP1 P1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vP0 P0 0 {vdd*(count-2*floor(count/2))}
vB2 B2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vB1 B1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vB0 B0 0 {vdd*(band-2*floor(band/2))}
vGAIN3 GAIN3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
vGAIN2 GAIN2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vGAIN1 GAIN1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vGAIN0 GAIN0 0 {vdd*(gain-2*floor(gain/2))}
vWIN1 WIN1 0 0
vWIN0 WIN0 0 {vdd}
vEN EN 0 {vdd}
vPRESET PRESET 0 0
vPFDEN PFDEN 0 0
vsource SOURCE 0 {vdd/2}
rsource SOURCE REFIN 50

* Straight to gmin stepping: the first plain Newton pass ran the divider's HBTs into a
* NaN temperature at the fast corner.
.control
set num_threads=1
set noopiter
op
print all > hint.txt
.endc
.end
