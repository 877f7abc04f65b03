umber-pulse loop bench: operating point of the divider alone
* The divider with its clock held 0.35 V apart. Its devices stay in the order of the
* bench's first divider deck: in another order the same divider found no operating point at
* fast (NaN on an npn13G2 of its first cell).
.include loop_params.spice

.param count={modulus-16}
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vckp ckp 0 {vcc-0.15}
vckn ckn 0 {vcc-0.5}
vp3 p3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vp2 p2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vp1 p1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vp0 p0 0 {vdd*(count-2*floor(count/2))}
ib0 vcc ib0 50u
ib1 vcc ib1 50u
ib2 vcc ib2 50u
ib3 vcc ib3 50u
ib4 vcc ib4 50u
xmmd ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd

.control
set num_threads=1
set noopiter
op
print all > hint.txt
.endc
.end
