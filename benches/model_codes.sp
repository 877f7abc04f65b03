model bench, v2i transconductance at each gain code
.param gain=0

* SUPPLIES
Vcc vcc 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0
Vtune vtune 0 0.5

* GAIN CODE
Vg3 gain3 0 {vdd*floor(gain/8)}
Vg2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0 gain0 0 {vdd*(gain-2*floor(gain/2))}

* V2I
* Only the ratio between codes is used, which the bias level hardly moves, so the v2i runs from
* an ideal IB and VREG. A diode-connected npn13G2 stands in for the ring's ITUNE input, as in
* the noise budget, because the oscillator's own operating point is slow to find at each code.
Iv2i vbias ib_v2i 50u
Xv2i vtune gain3 gain2 gain1 gain0 ib_v2i itune vreg vcc vdd 0 v2i
Vprobe itune itune_load 0
XQload itune_load itune_load 0 0 npn13G2 Nx=1

.control
set num_threads=1
* ITUNE falls as VTUNE rises, so the figures are negative.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
alterparam gain = $code
reset
dc vtune 0.45 0.55 0.1
let gm = (i(vprobe)[1] - i(vprobe)[0]) / 0.1 * 1e6
echo "gm_c{$code}_ua_per_v = $&gm"
end
.endc
.end
