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
* The bias cell and the regulator start near their enabled state. Without these hints the
* first Newton pass can take an npn13G2 to a NaN temperature, and gmin stepping then fails
* at some corners and temperatures. Hints on the IB pins made it fail more often. Which
* start converges also depends on the device order, and the extracted regulator needed
* its DP, TAIL and X hinted as well to converge at typical, and the extracted divider cell
* its NB.
.nodeset v(xbias.pg)={vcc-1.1} v(xbias.pb)={vcc-1.42} v(xbias.ng)=1.05 v(vref)=1.0
+ v(vreg)=1.0 v(xldo.g)={vcc-0.58} v(xldo.dp)={vcc-0.93} v(xldo.tail)=0.25 v(xldo.x)=0
+ v(xdiv.nb)={vcc-1.6}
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
