* Oscillator of the model bench's ring decks: the v2i, the ring and the four buffers, fed and
* loaded as in umber_pulse. The decks set band, gain, vtune and supply.
* SUPPLIES
* The bias cell, the regulator and the divider cell have their own source, as in
* benches/ring_top.sp, so a VCC step moves the ring and the v2i alone.
Vcc vcc 0 {vcc*supply}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdiv vdiv 0 {vcc}
Vdd vdd 0 {vdd}

* TUNING AND BAND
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
* As in umber_pulse and the datasheet: 8.1 um cap_cmim on each side of CKI and CKQ, the
* divider clock on the first divider cell (divide by two, MI at a CML low level) and the
* dummy buffer open.
XL1 ckip 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL2 ckin 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL5 ckqp 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XL6 ckqn 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
Vmi vdiv mi 0.5
Xdiv divp divn mi mi 0 mop mon op on ib_div vdiv 0 div23_cml

* START-UP KICK
* A short pull on one output moves the ring off its balanced operating point. An .ic on the
* outputs stops the operating point from converging.
Ikick ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)

* OPERATING POINT
* benches/model.tcl fills in the hints of benches/ring_top.sp, and at slow_cold a smaller step
* of dynamic gmin stepping.
$GMIN
$HINTS
