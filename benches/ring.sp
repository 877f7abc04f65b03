Ring oscillator with v2i and four CML buffers

* SUPPLIES
* The IB feeds hang on their own source, so ring and buffer power leave out the bias block.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

* TUNING AND BAND
.param vtune=0.5 band=4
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
* The ring is characterised at v2i code 15, which gives each band its widest range, so the
* band overlap is that of the highest code to which the logic's residual raise can go. Other
* codes scale the tuning slope by the v2i bench's transconductance ratio.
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
* A short pull on one output moves the ring off its balanced operating point. An .ic on the
* outputs stops the operating point from converging.
Ikick ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)
.options method=trap

.control
set num_threads=1
set vce = 0

* FREQUENCY OVER BAND AND VTUNE
* Each run is timed over ten periods after 3 ns of start-up. Frequencies are kept in the
* const plot, so that every later run can reach them. A failed measure leaves its name
* undefined and its figure empty.
foreach band 0 1 2 3 4 5 6 7
  foreach vpct 20 50 80
    let vt = $vpct / 100
    alterparam band = $band
    alterparam vtune = $&vt
    reset
    tran 4p 12n 0 4p
    meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
    meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
    unset value
    let f = 10 / (tb - ta) / 1e9
    set value = "$&f"
    let vce_run = $vce
    let vce_run = max(vce_run, vecmax(v(ph0n) - v(xring.ei0)))
    let vce_run = max(vce_run, vecmax(v(ph0p) - v(xring.ei0)))
    let vce_run = max(vce_run, vecmax(v(ph0n) - v(xring.el0)))
    let vce_run = max(vce_run, vecmax(v(ph0p) - v(xring.el0)))
    let vce_run = max(vce_run, vecmax(v(xring.ei0) - v(xring.ti0)))
    let vce_run = max(vce_run, vecmax(v(xring.el0) - v(xring.tl0)))
    let vce_run = max(vce_run, vecmax(v(ph1n) - v(xring.ei1)))
    let vce_run = max(vce_run, vecmax(v(ph1p) - v(xring.ei1)))
    let vce_run = max(vce_run, vecmax(v(ph1n) - v(xring.el1)))
    let vce_run = max(vce_run, vecmax(v(ph1p) - v(xring.el1)))
    let vce_run = max(vce_run, vecmax(v(xring.ei1) - v(xring.ti1)))
    let vce_run = max(vce_run, vecmax(v(xring.el1) - v(xring.tl1)))
    let vce_run = max(vce_run, vecmax(v(ph2n) - v(xring.ei2)))
    let vce_run = max(vce_run, vecmax(v(ph2p) - v(xring.ei2)))
    let vce_run = max(vce_run, vecmax(v(ph2n) - v(xring.el2)))
    let vce_run = max(vce_run, vecmax(v(ph2p) - v(xring.el2)))
    let vce_run = max(vce_run, vecmax(v(xring.ei2) - v(xring.ti2)))
    let vce_run = max(vce_run, vecmax(v(xring.el2) - v(xring.tl2)))
    let vce_run = max(vce_run, vecmax(v(ph3n) - v(xring.ei3)))
    let vce_run = max(vce_run, vecmax(v(ph3p) - v(xring.ei3)))
    let vce_run = max(vce_run, vecmax(v(ph3n) - v(xring.el3)))
    let vce_run = max(vce_run, vecmax(v(ph3p) - v(xring.el3)))
    let vce_run = max(vce_run, vecmax(v(xring.ei3) - v(xring.ti3)))
    let vce_run = max(vce_run, vecmax(v(xring.el3) - v(xring.tl3)))
    let vce_run = max(vce_run, vecmax(v(ib_ring) - v(xring.eb1)))
    let vce_run = max(vce_run, vecmax(v(itune) - v(xring.eb2)))
    let vce_run = max(vce_run, vecmax(v(ckin) - v(xbuf0.e)))
    let vce_run = max(vce_run, vecmax(v(ckip) - v(xbuf0.e)))
    let vce_run = max(vce_run, vecmax(v(xbuf0.e) - v(xbuf0.t)))
    let vce_run = max(vce_run, vecmax(v(ib_buf0) - v(xbuf0.eb)))
    let vce_run = max(vce_run, vecmax(v(divn) - v(xbuf1.e)))
    let vce_run = max(vce_run, vecmax(v(divp) - v(xbuf1.e)))
    let vce_run = max(vce_run, vecmax(v(xbuf1.e) - v(xbuf1.t)))
    let vce_run = max(vce_run, vecmax(v(ib_buf1) - v(xbuf1.eb)))
    let vce_run = max(vce_run, vecmax(v(ckqn) - v(xbuf2.e)))
    let vce_run = max(vce_run, vecmax(v(ckqp) - v(xbuf2.e)))
    let vce_run = max(vce_run, vecmax(v(xbuf2.e) - v(xbuf2.t)))
    let vce_run = max(vce_run, vecmax(v(ib_buf2) - v(xbuf2.eb)))
    let vce_run = max(vce_run, vecmax(v(dumn) - v(xbuf3.e)))
    let vce_run = max(vce_run, vecmax(v(dump) - v(xbuf3.e)))
    let vce_run = max(vce_run, vecmax(v(xbuf3.e) - v(xbuf3.t)))
    let vce_run = max(vce_run, vecmax(v(ib_buf3) - v(xbuf3.eb)))
    set vce = "$&vce_run"
    let vcc_nominal = mean(v(vcc))
    set vcc_nominal = "$&vcc_nominal"
    setplot const
    let f_b{$band}_v{$vpct} = $value
  end
end

* SATURATED V2I
alterparam band = 7
alterparam vtune = 1.0
reset
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
let vce_run = $vce
let vce_run = max(vce_run, vecmax(v(ph0n) - v(xring.ei0)))
let vce_run = max(vce_run, vecmax(v(ph0p) - v(xring.ei0)))
let vce_run = max(vce_run, vecmax(v(ph0n) - v(xring.el0)))
let vce_run = max(vce_run, vecmax(v(ph0p) - v(xring.el0)))
let vce_run = max(vce_run, vecmax(v(xring.ei0) - v(xring.ti0)))
let vce_run = max(vce_run, vecmax(v(xring.el0) - v(xring.tl0)))
let vce_run = max(vce_run, vecmax(v(ph1n) - v(xring.ei1)))
let vce_run = max(vce_run, vecmax(v(ph1p) - v(xring.ei1)))
let vce_run = max(vce_run, vecmax(v(ph1n) - v(xring.el1)))
let vce_run = max(vce_run, vecmax(v(ph1p) - v(xring.el1)))
let vce_run = max(vce_run, vecmax(v(xring.ei1) - v(xring.ti1)))
let vce_run = max(vce_run, vecmax(v(xring.el1) - v(xring.tl1)))
let vce_run = max(vce_run, vecmax(v(ph2n) - v(xring.ei2)))
let vce_run = max(vce_run, vecmax(v(ph2p) - v(xring.ei2)))
let vce_run = max(vce_run, vecmax(v(ph2n) - v(xring.el2)))
let vce_run = max(vce_run, vecmax(v(ph2p) - v(xring.el2)))
let vce_run = max(vce_run, vecmax(v(xring.ei2) - v(xring.ti2)))
let vce_run = max(vce_run, vecmax(v(xring.el2) - v(xring.tl2)))
let vce_run = max(vce_run, vecmax(v(ph3n) - v(xring.ei3)))
let vce_run = max(vce_run, vecmax(v(ph3p) - v(xring.ei3)))
let vce_run = max(vce_run, vecmax(v(ph3n) - v(xring.el3)))
let vce_run = max(vce_run, vecmax(v(ph3p) - v(xring.el3)))
let vce_run = max(vce_run, vecmax(v(xring.ei3) - v(xring.ti3)))
let vce_run = max(vce_run, vecmax(v(xring.el3) - v(xring.tl3)))
let vce_run = max(vce_run, vecmax(v(ib_ring) - v(xring.eb1)))
let vce_run = max(vce_run, vecmax(v(itune) - v(xring.eb2)))
let vce_run = max(vce_run, vecmax(v(ckin) - v(xbuf0.e)))
let vce_run = max(vce_run, vecmax(v(ckip) - v(xbuf0.e)))
let vce_run = max(vce_run, vecmax(v(xbuf0.e) - v(xbuf0.t)))
let vce_run = max(vce_run, vecmax(v(ib_buf0) - v(xbuf0.eb)))
let vce_run = max(vce_run, vecmax(v(divn) - v(xbuf1.e)))
let vce_run = max(vce_run, vecmax(v(divp) - v(xbuf1.e)))
let vce_run = max(vce_run, vecmax(v(xbuf1.e) - v(xbuf1.t)))
let vce_run = max(vce_run, vecmax(v(ib_buf1) - v(xbuf1.eb)))
let vce_run = max(vce_run, vecmax(v(ckqn) - v(xbuf2.e)))
let vce_run = max(vce_run, vecmax(v(ckqp) - v(xbuf2.e)))
let vce_run = max(vce_run, vecmax(v(xbuf2.e) - v(xbuf2.t)))
let vce_run = max(vce_run, vecmax(v(ib_buf2) - v(xbuf2.eb)))
let vce_run = max(vce_run, vecmax(v(dumn) - v(xbuf3.e)))
let vce_run = max(vce_run, vecmax(v(dump) - v(xbuf3.e)))
let vce_run = max(vce_run, vecmax(v(xbuf3.e) - v(xbuf3.t)))
let vce_run = max(vce_run, vecmax(v(ib_buf3) - v(xbuf3.eb)))
set vce = "$&vce_run"
setplot const
let f_sat = $value

* GAIN AND POWER AT BAND 4
alterparam band = 4
alterparam vtune = 0.45
reset
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
setplot const
let f_kv_lo = $value

alterparam vtune = 0.55
reset
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
meas tran i_ring avg i(Vcc) from=3n to=12n
meas tran i_buf avg i(Vccb) from=3n to=12n
let power_core = -i_ring * $vcc_nominal * 1000
set power_ring = "$&power_core"
let power_buffers = -i_buf * $vcc_nominal * 1000
set power_buf = "$&power_buffers"
setplot const
let f_kv_hi = $value

* SUPPLY SENSITIVITY AT BAND 4, VTUNE 0.5
let vcc_step = $vcc_nominal * 1.05
alterparam vtune = 0.5
alterparam vcc = $&vcc_step
reset
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
setplot const
let f_vcc_hi = $value

let vcc_step = $vcc_nominal * 0.95
alterparam vcc = $&vcc_step
reset
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
setplot const
let f_vcc_lo = $value

* TEMPERATURE DRIFT AT BAND 4, VTUNE 0.5
* The temperature is set after each reset, because reset restores the corner's .temp.
alterparam vcc = $vcc_nominal
alterparam band = 4
alterparam vtune = 0.5
reset
option temp = -40
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
setplot const
let f_cold = $value

reset
option temp = 125
tran 4p 12n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=11 from=3n
unset value
let f = 10 / (tb - ta) / 1e9
set value = "$&f"
setplot const
let f_hot = $value

* FIGURES
foreach band 0 1 2 3 4 5 6 7
  foreach vpct 20 50 80
    unlet value
    let value = f_b{$band}_v{$vpct}
    echo "f_b{$band}_v{$vpct}_ghz = $&value"
  end
end
echo "f_low_ghz = $&f_b0_v20"
echo "f_high_ghz = $&f_b7_v80"

* Overlap of bands k and k+1 is f(k, 0.8 V) - f(k+1, 0.2 V) over the larger of their two ranges.
foreach band 0 1 2 3 4 5 6
  let upper = $band + 1
  let range_a = f_b{$band}_v80 - f_b{$band}_v20
  let range_b = f_b{$&upper}_v80 - f_b{$&upper}_v20
  let share{$band} = 100 * (f_b{$band}_v80 - f_b{$&upper}_v20) / max(range_a, range_b)
end
let overlap = min(share0, min(share1, min(share2, min(share3, min(share4, min(share5, share6))))))
echo "overlap_pct = $&overlap"
echo "f_fixed_ghz = $&f_b4_v50"
echo "f_sat_ghz = $&f_sat"
let kv = (f_kv_hi - f_kv_lo) / 0.1
echo "kv_ghz_per_v = $&kv"
echo "power_ring_mw = $power_ring"
echo "power_buf_mw = $power_buf"
echo "vce_max_v = $vce"
let sensitivity = 100 * (f_vcc_hi - f_vcc_lo) / f_b4_v50 / (0.1 * $vcc_nominal)
echo "vcc_sens_pct_per_v = $&sensitivity"
echo "f_cold_ghz = $&f_cold"
echo "f_hot_ghz = $&f_hot"
let drift = 100 * (f_hot - f_cold) / f_cold
echo "drift_pct = $&drift"
.endc
.end
