temperature bench, ring with v2i and buffers, tuning of one band and code
.param vtune=0.5
* SUPPLIES
* The IB feeds hang on their own source, as in the ring bench.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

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
* The bench gives band and code.
Vg3 gain3 0 {vdd*floor(gain/8)}
Vg2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vg1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vg0 gain0 0 {vdd*(gain-2*floor(gain/2))}

* BIAS CURRENTS
Iv2i vbias ib_v2i 50u
Iring vbias ib_ring 50u
Ibuf0 vbias ib_buf0 50u
Ibuf1 vbias ib_buf1 50u
Ibuf2 vbias ib_buf2 50u
Ibuf3 vbias ib_buf3 50u

* DUT
Xv2i vtune gain3 gain2 gain1 gain0 ib_v2i itune vreg vcc vdd 0 v2i
Xring itune ib_ring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
Xbuf0 ph0p ph0n ckip ckin ib_buf0 vccb 0 cmlbuf
Xbuf1 ph1p ph1n divp divn ib_buf1 vccb 0 cmlbuf
Xbuf2 ph2p ph2n ckqp ckqn ib_buf2 vccb 0 cmlbuf
Xbuf3 ph3p ph3n dump dumn ib_buf3 vccb 0 cmlbuf

* OUTPUT LOADS
XL1 ckip 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL2 ckin 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL3 divp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL4 divn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL5 ckqp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL6 ckqn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL7 dump 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL8 dumn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

* START-UP KICK
* A short pull on one output moves the ring off its balanced operating point. An .ic on the
* outputs stops the operating point from converging.
Ikick ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)

.options method=trap

.control
set num_threads=1
alterparam vtune = 0.3
reset
tran 4p 7.5n 0 4p
meas tran ta0 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb0 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb0 - ta0) / 1e9
echo "f_v30_ghz = $&f"
alterparam vtune = 0.7
reset
tran 4p 7.5n 0 4p
meas tran ta1 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb1 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb1 - ta1) / 1e9
echo "f_v70_ghz = $&f"
.endc
.end
