Ring oscillator with v2i and four CML buffers, top of the fastest band

* SUPPLIES
* The IB feeds hang on their own source, so ring and buffer power leave out the bias block.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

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
Ikick ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)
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
