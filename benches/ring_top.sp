Ring oscillator with v2i and four CML buffers, top of the fastest band

* SUPPLIES
* The bias cell, the regulator and the divider cell have their own source, so ring and
* buffer power leave them out.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdiv vdiv 0 {vcc}
Vdd vdd 0 {vdd}

* TUNING AND BAND
* Band 7 at VTUNE 0.8 V is the point that the ring bench prints as f_high_ghz.
.param vtune=0.8 band=7
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
Vtune tune_src 0 {vtune}
Rtune tune_src vtune 10k
Vb2 b2_src 0 {vdd*bit2}
Vb1 b1_src 0 {vdd*bit1}
Vb0 b0_src 0 {vdd*bit0}
Rb2 b2_src b2 10k
Rb1 b1_src b1 10k
Rb0 b0_src b0 10k

* GAIN CODE
* Code 15, as in the ring bench
.param gain=15
Vg3 gain3 0 {vdd*floor(gain/8)}
Vg2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0 gain0 0 {vdd*(gain-2*floor(gain/2))}

* BIAS AND REGULATOR
* Enabled and wired as in umber_pulse
Xbias vdd ib_ldo ib_v2i ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 vref vbias 0 bias
Xldo vdd vref ib_ldo vreg vbias 0 ldo

* DUT
Xv2i vtune gain3 gain2 gain1 gain0 ib_v2i itune vreg vcc vdd 0 v2i
Xring itune ib_ring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
Xbuf0 ph0p ph0n ckip ckin ib_buf0 vccb 0 cmlbuf
Xbuf1 ph1p ph1n divp divn ib_buf1 vccb 0 cmlbuf
Xbuf2 ph2p ph2n ckqp ckqn ib_buf2 vccb 0 cmlbuf
Xbuf3 ph3p ph3n dump dumn ib_buf3 vccb 0 cmlbuf

* OUTPUT LOADS
* CKI and CKQ carry the loop decks' 8.1 um cap_cmim, and the dummy buffer is open. The
* divider clock drives the first divider cell, which divides by two with P low. Its MI input
* sits at a CML low level, which keeps the modulus pair out of saturation.
XL1 ckip 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL2 ckin 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL5 ckqp 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL6 ckqn 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
Vmi vdiv mi 0.5
Xdiv divp divn mi mi 0 mop mon op on ib_div vdiv 0 div23_cml

* START-UP KICK
Ikick ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)

* OPERATING POINT
* Every named node of the six cells and every net of the deck starts at its operating point
* on the extraction, linear in VCC between the slow and fast corners. With hints on a few
* nodes of the bias cell, the regulator and the divider, the device order decided whether
* any method converged.
* The hints below are written by tools/ring_top_nodeset.tcl.
* deck nets
.nodeset v(b0)={1.200+0.480*(vcc-2.5)} v(b1)={1.200+0.480*(vcc-2.5)}
+ v(b2)={1.200+0.480*(vcc-2.5)} v(ckin)={2.172+0.572*(vcc-2.5)}
+ v(ckip)={2.172+0.572*(vcc-2.5)} v(ckqn)={2.172+0.572*(vcc-2.5)}
+ v(ckqp)={2.172+0.572*(vcc-2.5)} v(divn)={2.172+0.573*(vcc-2.5)}
+ v(divp)={2.172+0.573*(vcc-2.5)} v(dumn)={2.172+0.572*(vcc-2.5)}
+ v(dump)={2.172+0.572*(vcc-2.5)} v(ib8)={2.500+1.000*(vcc-2.5)}
+ v(ib9)={2.500+1.000*(vcc-2.5)} v(ib10)={2.500+1.000*(vcc-2.5)}
+ v(ib11)={2.500+1.000*(vcc-2.5)} v(ib12)={2.500+1.000*(vcc-2.5)}
+ v(ib13)={2.500+1.000*(vcc-2.5)} v(ib14)={2.500+1.000*(vcc-2.5)}
+ v(ib15)={2.500+1.000*(vcc-2.5)} v(ib_buf0)={1.057+0.861*(vcc-2.5)}
+ v(ib_buf1)={1.057+0.861*(vcc-2.5)} v(ib_buf2)={1.057+0.861*(vcc-2.5)}
+ v(ib_buf3)={1.057+0.861*(vcc-2.5)} v(ib_div)={1.064+0.816*(vcc-2.5)}
+ v(ib_ldo)={0.820+0.101*(vcc-2.5)} v(ib_ring)={0.997+0.859*(vcc-2.5)}
+ v(ib_v2i)={1.020+0.740*(vcc-2.5)} v(itune)={0.955+0.993*(vcc-2.5)}
+ v(mon)={2.498+1.058*(vcc-2.5)} v(mop)={2.135+0.386*(vcc-2.5)}
+ v(on)={2.321+0.673*(vcc-2.5)} v(op)={2.312+0.772*(vcc-2.5)}
+ v(ph0n)={2.060+0.455*(vcc-2.5)} v(ph0p)={2.060+0.455*(vcc-2.5)}
+ v(ph1n)={2.060+0.455*(vcc-2.5)} v(ph1p)={2.060+0.455*(vcc-2.5)}
+ v(ph2n)={2.060+0.455*(vcc-2.5)} v(ph2p)={2.060+0.455*(vcc-2.5)}
+ v(ph3n)={2.060+0.455*(vcc-2.5)} v(ph3p)={2.060+0.455*(vcc-2.5)}
+ v(vref)={1.007-0.034*(vcc-2.5)} v(vreg)={1.004-0.022*(vcc-2.5)} v(vtune)=0.8
* xbias
.nodeset v(xbias.a)={0.695+0.779*(vcc-2.5)} v(xbias.b)={0.695+0.782*(vcc-2.5)}
+ v(xbias.be)={0.640+0.906*(vcc-2.5)} v(xbias.ng)={1.053-0.148*(vcc-2.5)}
+ v(xbias.ob)={1.061-0.112*(vcc-2.5)} v(xbias.os)=0.00425
+ v(xbias.pb)={1.081+1.406*(vcc-2.5)} v(xbias.pg)={1.404+1.016*(vcc-2.5)}
+ v(xbias.rs)={0.182-0.154*(vcc-2.5)} v(xbias.rt)={0.090-0.183*(vcc-2.5)}
+ v(xbias.su)={0.027+0.033*(vcc-2.5)} v(xbias.sv)=0.0013
+ v(xbias.tb)={1.832+0.907*(vcc-2.5)} v(xbias.x)=0.00357
+ v(xbias.xb)={2.500+1.000*(vcc-2.5)}
* xldo
.nodeset v(xldo.bs)={0.015-0.050*(vcc-2.5)} v(xldo.dp)={1.569+0.828*(vcc-2.5)}
+ v(xldo.g)={1.919-0.280*(vcc-2.5)} v(xldo.tail)={0.249-0.118*(vcc-2.5)}
+ v(xldo.ts)={0.010-0.033*(vcc-2.5)} v(xldo.x)=0.00357
* xv2i
.nodeset v(xv2i.a1)={1.594+0.341*(vcc-2.5)} v(xv2i.a2)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a3)={1.594+0.341*(vcc-2.5)} v(xv2i.a4)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a5)={1.594+0.341*(vcc-2.5)} v(xv2i.a6)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a7)={1.594+0.341*(vcc-2.5)} v(xv2i.a8)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a9)={1.594+0.341*(vcc-2.5)} v(xv2i.a10)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a11)={1.594+0.341*(vcc-2.5)} v(xv2i.a12)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.a13)={1.594+0.341*(vcc-2.5)} v(xv2i.a14)={1.595+0.340*(vcc-2.5)}
+ v(xv2i.a15)={1.596+0.339*(vcc-2.5)} v(xv2i.ag)={1.582+1.257*(vcc-2.5)}
+ v(xv2i.b1)={1.594+0.341*(vcc-2.5)} v(xv2i.b2)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b3)={1.594+0.341*(vcc-2.5)} v(xv2i.b4)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b5)={1.594+0.341*(vcc-2.5)} v(xv2i.b6)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b7)={1.594+0.341*(vcc-2.5)} v(xv2i.b8)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b9)={1.594+0.341*(vcc-2.5)} v(xv2i.b10)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b11)={1.594+0.341*(vcc-2.5)} v(xv2i.b12)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b13)={1.594+0.341*(vcc-2.5)} v(xv2i.b14)={1.594+0.341*(vcc-2.5)}
+ v(xv2i.b15)={1.593+0.342*(vcc-2.5)} v(xv2i.bb)={0.661+0.928*(vcc-2.5)}
+ v(xv2i.bp)={0.886+1.448*(vcc-2.5)} v(xv2i.bpf)={0.886+1.448*(vcc-2.5)}
+ v(xv2i.ca)={1.173+0.960*(vcc-2.5)} v(xv2i.d1)={0.680+0.464*(vcc-2.5)}
+ v(xv2i.d2)={0.768+0.213*(vcc-2.5)} v(xv2i.e1)={0.247+0.073*(vcc-2.5)}
+ v(xv2i.e2)={0.247+0.074*(vcc-2.5)} v(xv2i.g1)=0.000716 v(xv2i.g2)=0.000716
+ v(xv2i.g3)=0.00143 v(xv2i.g4)=0.000716 v(xv2i.g5)=0.00143 v(xv2i.g6)=0.00143
+ v(xv2i.g7)=0.00215 v(xv2i.g8)=0.000716 v(xv2i.g9)=0.00143 v(xv2i.g10)=0.00143
+ v(xv2i.g11)=0.00215 v(xv2i.g12)=0.00143 v(xv2i.g13)=0.00215 v(xv2i.g14)=0.00215
+ v(xv2i.g15)=0.00287 v(xv2i.kd)={1.065-0.111*(vcc-2.5)} v(xv2i.n3_1)=0.000716
+ v(xv2i.n5_1)=0.000716 v(xv2i.n6_1)=0.000716 v(xv2i.n7_1)=0.00143 v(xv2i.n7_2)=0.000716
+ v(xv2i.n9_1)=0.000716 v(xv2i.n10_1)=0.000716 v(xv2i.n11_1)=0.00143 v(xv2i.n11_2)=0.000716
+ v(xv2i.n12_1)=0.000716 v(xv2i.n13_1)=0.00143 v(xv2i.n13_2)=0.000716 v(xv2i.n14_1)=0.00143
+ v(xv2i.n14_2)=0.000716 v(xv2i.n15_1)=0.00215 v(xv2i.n15_2)=0.00143 v(xv2i.n15_3)=0.000716
+ v(xv2i.po)={1.600+0.238*(vcc-2.5)} v(xv2i.s1)={1.705+0.366*(vcc-2.5)}
+ v(xv2i.s2)={1.484+0.316*(vcc-2.5)} v(xv2i.tr)={0.976+0.820*(vcc-2.5)}
+ v(xv2i.trf)={0.976+0.820*(vcc-2.5)} v(xv2i.vr2)=0.502
* xring
.nodeset v(xring.eb1)={0.226+0.173*(vcc-2.5)} v(xring.eb2)={0.192+0.266*(vcc-2.5)}
+ v(xring.ei0)={1.240-0.138*(vcc-2.5)} v(xring.ei1)={1.240-0.138*(vcc-2.5)}
+ v(xring.ei2)={1.240-0.138*(vcc-2.5)} v(xring.ei3)={1.240-0.138*(vcc-2.5)}
+ v(xring.el0)={1.267-0.204*(vcc-2.5)} v(xring.el1)={1.267-0.204*(vcc-2.5)}
+ v(xring.el2)={1.267-0.204*(vcc-2.5)} v(xring.el3)={1.267-0.204*(vcc-2.5)} v(xring.k0n0)=0
+ v(xring.k0n1)=0 v(xring.k0n2)=0 v(xring.k0p0)=0 v(xring.k0p1)=0 v(xring.k0p2)=0
+ v(xring.k1n0)=0 v(xring.k1n1)=0 v(xring.k1n2)=0 v(xring.k1p0)=0 v(xring.k1p1)=0
+ v(xring.k1p2)=0 v(xring.k2n0)=0 v(xring.k2n1)=0 v(xring.k2n2)=0 v(xring.k2p0)=0
+ v(xring.k2p1)=0 v(xring.k2p2)=0 v(xring.k3n0)=0 v(xring.k3n1)=0 v(xring.k3n2)=0
+ v(xring.k3p0)=0 v(xring.k3p1)=0 v(xring.k3p2)=0 v(xring.sw0)=0.000865
+ v(xring.sw1)=0.000865 v(xring.sw2)=0.000865 v(xring.ti0)={0.199+0.222*(vcc-2.5)}
+ v(xring.ti1)={0.199+0.222*(vcc-2.5)} v(xring.ti2)={0.199+0.222*(vcc-2.5)}
+ v(xring.ti3)={0.199+0.222*(vcc-2.5)} v(xring.tl0)={0.192+0.266*(vcc-2.5)}
+ v(xring.tl1)={0.192+0.266*(vcc-2.5)} v(xring.tl2)={0.192+0.266*(vcc-2.5)}
+ v(xring.tl3)={0.192+0.266*(vcc-2.5)} v(xring.top)={2.215+0.648*(vcc-2.5)}
* xbuf0
.nodeset v(xbuf0.e)={1.200-0.071*(vcc-2.5)} v(xbuf0.eb)={0.286+0.180*(vcc-2.5)}
+ v(xbuf0.t)={0.225+0.287*(vcc-2.5)} v(xbuf0.top)={2.348+0.790*(vcc-2.5)}
* xbuf1
.nodeset v(xbuf1.e)={1.200-0.071*(vcc-2.5)} v(xbuf1.eb)={0.286+0.180*(vcc-2.5)}
+ v(xbuf1.t)={0.225+0.287*(vcc-2.5)} v(xbuf1.top)={2.348+0.790*(vcc-2.5)}
* xbuf2
.nodeset v(xbuf2.e)={1.200-0.071*(vcc-2.5)} v(xbuf2.eb)={0.286+0.180*(vcc-2.5)}
+ v(xbuf2.t)={0.225+0.287*(vcc-2.5)} v(xbuf2.top)={2.348+0.790*(vcc-2.5)}
* xbuf3
.nodeset v(xbuf3.e)={1.200-0.071*(vcc-2.5)} v(xbuf3.eb)={0.286+0.180*(vcc-2.5)}
+ v(xbuf3.t)={0.225+0.287*(vcc-2.5)} v(xbuf3.top)={2.348+0.790*(vcc-2.5)}
* xdiv
.nodeset v(xdiv.ckpl)={1.378-0.034*(vcc-2.5)} v(xdiv.ckpl2)={1.378-0.034*(vcc-2.5)}
+ v(xdiv.cm)={1.154-0.382*(vcc-2.5)} v(xdiv.co)={1.107-0.516*(vcc-2.5)}
+ v(xdiv.e1h)={1.592+0.105*(vcc-2.5)} v(xdiv.e1t)={1.591+0.113*(vcc-2.5)}
+ v(xdiv.e2h)={1.592+0.107*(vcc-2.5)} v(xdiv.e2t)={1.592+0.105*(vcc-2.5)}
+ v(xdiv.e3h)={1.642+0.247*(vcc-2.5)} v(xdiv.e3t)={1.592+0.104*(vcc-2.5)}
+ v(xdiv.e4h)={1.699+0.346*(vcc-2.5)} v(xdiv.e4t)={1.708+0.331*(vcc-2.5)}
+ v(xdiv.eb0)={0.143+0.088*(vcc-2.5)} v(xdiv.em)={1.613+0.295*(vcc-2.5)}
+ v(xdiv.eo)={1.565+0.159*(vcc-2.5)} v(xdiv.nb)={0.914+0.766*(vcc-2.5)}
+ v(xdiv.pbm)={2.495+1.031*(vcc-2.5)} v(xdiv.pbx)={2.495+1.031*(vcc-2.5)}
+ v(xdiv.q1n)={2.362+0.813*(vcc-2.5)} v(xdiv.q1p)={2.362+0.804*(vcc-2.5)}
+ v(xdiv.q2n)={2.362+0.796*(vcc-2.5)} v(xdiv.q2p)={2.361+0.824*(vcc-2.5)}
+ v(xdiv.q3n)={2.432+0.915*(vcc-2.5)} v(xdiv.q3p)={2.292+0.705*(vcc-2.5)}
+ v(xdiv.r1)={0.103+0.145*(vcc-2.5)} v(xdiv.r2)={0.103+0.145*(vcc-2.5)}
+ v(xdiv.r3)={0.103+0.145*(vcc-2.5)} v(xdiv.r4)={0.103+0.145*(vcc-2.5)}
+ v(xdiv.rm)={0.097+0.156*(vcc-2.5)} v(xdiv.ro)={0.097+0.156*(vcc-2.5)}
+ v(xdiv.sn)={2.489+1.008*(vcc-2.5)} v(xdiv.sp)={2.235+0.609*(vcc-2.5)}
+ v(xdiv.t1)={0.589-0.694*(vcc-2.5)} v(xdiv.t2)={0.589-0.694*(vcc-2.5)}
+ v(xdiv.t3)={0.589-0.693*(vcc-2.5)} v(xdiv.t4)={0.589-0.693*(vcc-2.5)}
+ v(xdiv.vref)={2.361+0.817*(vcc-2.5)}
.options method=trap

.control
set num_threads=1

* FREQUENCY
* Ten periods after 3 ns of start-up, as in every run of the ring bench.
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
let f = 10 / (tb - ta) / 1e9
echo "f_high_ghz = $&f"

* CPU TIME
* ngspice keeps its time counters out of reach of vectors, so the analysis time is printed
* by rusage as "Total analysis time (seconds) = ...", which is CPU time on Linux.
rusage time
.endc
.end
