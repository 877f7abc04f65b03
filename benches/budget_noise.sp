noise budget, v2i and filter noise at the lock point
* SUPPLIES
Vcc vcc 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

* V2I INTO THE RING
* The v2i drives the ring's tuning input. Its output current is read through a 0 V source
* and a unit transresistance, so .noise referred to VTUNE gives the v2i alone.
Vtune vtune_v2i 0 dc {vlock} ac 1
Iv2i vbias ib_v2i 50u
Iring vbias ib_ring 50u
Vg3 gain3 0 {vdd*gbit3}
Vg2 gain2 0 {vdd*gbit2}
Vg1 gain1 0 {vdd*gbit1}
Vg0 gain0 0 {vdd*gbit0}
Xv2i vtune_v2i gain3 gain2 gain1 gain0 ib_v2i itune_out vreg vcc vdd 0 v2i
Vsense itune_out itune 0
Hsense sense 0 Vsense 1
Xring itune ib_ring 0 0 0 r0p r0n r1p r1n r2p r2n r3p r3n vcc vdd 0 ring

* FILTER
* Every switch is held by its gate: the PFD overlap (UP and DN on), P2 or P3 on. The filter
* nodes keep the voltages that the switches' leakage gives, and only the noise across the
* conducting switch is read, integrated from 10 kHz to 100 GHz.
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp3 p3 0 0
Vp3b p3b 0 {vdd}
Vpreset preset 0 0
xlpf up upb dn dnb p2 p2b p3 p3b preset vtune vreg vdd 0 lpf

* VTUNE LOAD
* A second v2i is the load on VTUNE, with the ring input as a diode on ITUNE, as in the
* model bench's filter deck.
Iload vbias ib_load 50u
Xload vtune gain3 gain2 gain1 gain0 ib_load itune_load vreg vcc vdd 0 v2i
XQload itune_load itune_load 0 0 npn13G2 Nx=1

.control
set num_threads=1
set wr_singlescale

* V2I
op
let itune_a = i(vsense)
let vdd_level = v(vdd)
echo "itune_a = $&itune_a"
noise v(sense) vtune dec 10 1e4 1e9
setplot previous
wrdata budget_v2i.data inoise_spectrum
setplot op1

* PFD OVERLAP ON NODE 1
alter vup dc = $&vdd_level
alter vupb dc = 0
alter vdn dc = $&vdd_level
alter vdnb dc = 0
noise v(xlpf.n1) vtune dec 10 1e4 1e11
let r1_rms_v = onoise_total
echo "r1_rms_v = $&r1_rms_v"
setplot op1

* P2 ACROSS NODE 1 AND VTUNE
alter vup dc = 0
alter vupb dc = $&vdd_level
alter vdn dc = 0
alter vdnb dc = $&vdd_level
alter vp2 dc = $&vdd_level
alter vp2b dc = 0
noise v(xlpf.n1,vtune) vtune dec 10 1e4 1e11
let r2_rms_v = onoise_total
echo "r2_rms_v = $&r2_rms_v"
setplot op1

* P3 ACROSS VTUNE AND C3
alter vp2 dc = 0
alter vp2b dc = $&vdd_level
alter vp3 dc = $&vdd_level
alter vp3b dc = 0
noise v(vtune,xlpf.n3) vtune dec 10 1e4 1e11
let r3_rms_v = onoise_total
echo "r3_rms_v = $&r3_rms_v"
.endc
.end
