model bench, ring with v2i and buffers, every band at VTUNE = 0.5 V
.param band=0 vtune=0.5 supply=1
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
* The code does not move the frequency at VTUNE = VREG/2.
.param gain=8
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
* The operating-point hints of benches/ring_top.sp, copied in by benches/model.tcl
$HINTS
.options method=trap

.control
set num_threads=1
alterparam band = 0
reset
tran 4p 7.5n 0 4p
meas tran ta0 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb0 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb0 - ta0) / 1e9
echo "f_b0_ghz = $&f"
alterparam band = 1
reset
tran 4p 7.5n 0 4p
meas tran ta1 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb1 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb1 - ta1) / 1e9
echo "f_b1_ghz = $&f"
alterparam band = 2
reset
tran 4p 7.5n 0 4p
meas tran ta2 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb2 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb2 - ta2) / 1e9
echo "f_b2_ghz = $&f"
alterparam band = 3
reset
tran 4p 7.5n 0 4p
meas tran ta3 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb3 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb3 - ta3) / 1e9
echo "f_b3_ghz = $&f"
alterparam band = 4
reset
tran 4p 7.5n 0 4p
meas tran ta4 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb4 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb4 - ta4) / 1e9
echo "f_b4_ghz = $&f"
alterparam band = 5
reset
tran 4p 7.5n 0 4p
meas tran ta5 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb5 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb5 - ta5) / 1e9
echo "f_b5_ghz = $&f"
alterparam band = 6
reset
tran 4p 7.5n 0 4p
meas tran ta6 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb6 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb6 - ta6) / 1e9
echo "f_b6_ghz = $&f"
alterparam band = 7
reset
tran 4p 7.5n 0 4p
meas tran ta7 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb7 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb7 - ta7) / 1e9
echo "f_b7_ghz = $&f"
.endc
.end
