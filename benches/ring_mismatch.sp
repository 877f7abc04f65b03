Ring quadrature spacing under device mismatch, band 3 near 2.6 GHz

* SUPPLIES
* The IB feeds hang on their own source, as in the ring bench.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

* TUNING, BAND AND GAIN
* The quadrature row is drawn at the typical corner alone, so the ring runs where the loop
* locks there at N = 26. The logic keeps band 3 and gain code 12 for it, and the model bench
* puts its lock point at 0.548 V.
.param vtune=0.548 band=3 gain=12
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
Vtune tune_src 0 {vtune}
Rtune tune_src vtune 10k
Vb2 b2_src 0 {vdd*bit2}
Vb1 b1_src 0 {vdd*bit1}
Vb0 b0_src 0 {vdd*bit0}
Rb2 b2_src b2 10k
Rb1 b1_src b1 10k
Rb0 b0_src b0 10k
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

* RUN
* The edges are read from 20 ns on, because the HBTs' self-heating moves the buffers' duty
* cycle for tens of ns after start-up. At 4 ns one sample was still 5% from its value at 50 ns,
* and at 20 ns within 1.2%.
tran 4p 24n 0 4p

* EDGES
* Each cycle starts at a rising CKI crossing, and each later edge is the first after the one
* before it, so the order I, Q, IB, QB holds whatever the skew.
let cycles = 0
let period = 0
let spacing0 = 0
let spacing1 = 0
let spacing2 = 0
let spacing3 = 0
foreach cycle 1 2 3 4 5 6 7 8
  meas tran i_rise when v(ckip)=v(ckin) rise=$cycle from=20n
  meas tran q_rise when v(ckqp)=v(ckqn) rise=1 from=$&i_rise
  meas tran i_fall when v(ckip)=v(ckin) fall=1 from=$&q_rise
  meas tran q_fall when v(ckqp)=v(ckqn) fall=1 from=$&i_fall
  meas tran i_next when v(ckip)=v(ckin) rise=1 from=$&q_fall
  let cycles = cycles + 1
  let period = period + i_next - i_rise
  let spacing0 = spacing0 + q_rise - i_rise
  let spacing1 = spacing1 + i_fall - q_rise
  let spacing2 = spacing2 + q_fall - i_fall
  let spacing3 = spacing3 + i_next - q_fall
end

* FIGURES
* quad_error_ps is the spacing error furthest from zero, with its sign.
let quarter = period / cycles / 4
let error0 = (spacing0 / cycles - quarter) * 1e12
let error1 = (spacing1 / cycles - quarter) * 1e12
let error2 = (spacing2 / cycles - quarter) * 1e12
let error3 = (spacing3 / cycles - quarter) * 1e12
let worst = error0
if abs(error1) > abs(worst)
  let worst = error1
end
if abs(error2) > abs(worst)
  let worst = error2
end
if abs(error3) > abs(worst)
  let worst = error3
end
let frequency = cycles / period / 1e9
echo "f_ghz = $&frequency"
echo "error_i_q_ps = $&error0"
echo "error_q_ib_ps = $&error1"
echo "error_ib_qb_ps = $&error2"
echo "error_qb_i_ps = $&error3"
echo "quad_error_ps = $&worst"

* CPU TIME
* Printed as the analysis time, which is CPU time on Linux.
rusage time
.endc
.end
