Tuning converter over its gain codes, with the ring as load

* SUPPLIES
* The IB feeds hang on their own source, as in the ring bench.
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}
Vreg vreg 0 1.0

* CODE, BAND AND TUNING
* The control section sets every bit source from the measured VDD.
Vg3 gain3 0 0
Vg2 gain2 0 0
Vg1 gain1 0 0
Vg0 gain0 0 0
Vb2 b2_src 0 0
Vb1 b1_src 0 0
Vb0 b0_src 0 0
Rb2 b2_src b2 10k
Rb1 b1_src b1 10k
Rb0 b0_src b0 10k
Vtune tune_src 0 dc 0.5 ac 1
Rtune tune_src vtune 10k

* BIAS CURRENTS
Iv2i vbias ib_v2i 50u
Iring vbias ib_ring 50u
Ibuf0 vbias ib_buf0 50u
Ibuf1 vbias ib_buf1 50u
Ibuf2 vbias ib_buf2 50u
Ibuf3 vbias ib_buf3 50u

* DUT AND LOAD
* Vprobe only measures ITUNE.
Xv2i vtune gain3 gain2 gain1 gain0 ib_v2i itune vreg vcc vdd 0 v2i
Vprobe itune itune_ring 0
Xring itune_ring ib_ring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
Xbuf0 ph0p ph0n ckip ckin ib_buf0 vccb 0 cmlbuf
Xbuf1 ph1p ph1n divp divn ib_buf1 vccb 0 cmlbuf
Xbuf2 ph2p ph2n ckqp ckqn ib_buf2 vccb 0 cmlbuf
Xbuf3 ph3p ph3n dump dumn ib_buf3 vccb 0 cmlbuf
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

* BAND OF THE CORNER
* Sources are changed by alter rather than alterparam, so no reset clears the analysis time
* that rusage adds up. The corner is told by its VCC: the loop keeps bands 2 to 4 at typical,
* 5 to 7 at slow and 0 to 1 at fast, and the middle one stands for each.
op
let supply = v(vdd)
set vdd_level = "$&supply"
let supply = v(vcc)
set vcc_level = "$&supply"
setplot const
let vddv = $vdd_level
let vccv = $vcc_level
let band = 3
if vccv < 2.45
  let band = 6
end
if vccv > 2.55
  let band = 0
end
let level = vddv * floor(band / 4)
alter Vb2 dc = $&level
let level = vddv * (floor(band / 2) - 2 * floor(band / 4))
alter Vb1 dc = $&level
let level = vddv * (band - 2 * floor(band / 2))
alter Vb0 dc = $&level
set band = "$&band"

* TRANSFER OF EVERY CODE
* ITUNE and its slope at VTUNE = 0.3, 0.5 and 0.7 V. The saturation point is where ITUNE has
* come within 5% of its 0 to 1 V span of its value at 1 V.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let level = vddv * floor(c / 8)
  alter Vg3 dc = $&level
  let level = vddv * (floor(c / 4) - 2 * floor(c / 8))
  alter Vg2 dc = $&level
  let level = vddv * (floor(c / 2) - 2 * floor(c / 4))
  alter Vg1 dc = $&level
  let level = vddv * (c - 2 * floor(c / 2))
  alter Vg0 dc = $&level
  dc Vtune 0 1.0 0.01
  let itune_ua = i(Vprobe) * 1e6
  let slope = deriv(itune_ua)
  meas dc i30 find itune_ua at=0.3
  meas dc i50 find itune_ua at=0.5
  meas dc i70 find itune_ua at=0.7
  meas dc g30 find slope at=0.3
  meas dc g50 find slope at=0.5
  meas dc g70 find slope at=0.7
  meas dc i0 find itune_ua at=0
  meas dc i100 find itune_ua at=1.0
  let limit = i100 + 0.05 * (i0 - i100)
  meas dc vsat when itune_ua=limit cross=1
  set i30 = "$&i30"
  set i50 = "$&i50"
  set i70 = "$&i70"
  set g30 = "$&g30"
  set g50 = "$&g50"
  set g70 = "$&g70"
  set i100 = "$&i100"
  set vsat = "$&vsat"
  setplot const
  let i30_c{$code} = $i30
  let i50_c{$code} = $i50
  let i70_c{$code} = $i70
  let g30_c{$code} = $g30
  let g50_c{$code} = $g50
  let g70_c{$code} = $g70
  let isat_c{$code} = $i100
  let vsat_c{$code} = $vsat
end

* INPUT CAPACITANCE AND PHASE AT 2 MHZ
* Codes 0, 8 and 15 at VTUNE = 0.5 V. The phase is that of ITUNE at 2 MHz against 10 kHz.
alter Vtune dc = 0.5
foreach code 0 8 15
  let c = $code
  let level = vddv * floor(c / 8)
  alter Vg3 dc = $&level
  let level = vddv * (floor(c / 4) - 2 * floor(c / 8))
  alter Vg2 dc = $&level
  let level = vddv * (floor(c / 2) - 2 * floor(c / 4))
  alter Vg1 dc = $&level
  let level = vddv * (c - 2 * floor(c / 2))
  alter Vg0 dc = $&level
  ac lin 3 10k 2meg
  let cin = abs(imag(i(Vtune)[1])) / (2 * pi * real(frequency[1])) * 1e15
  let lag = 180 / pi * ph(i(Vprobe)[2] / i(Vprobe)[0])
  set cin = "$&cin"
  set lag = "$&lag"
  setplot const
  let cin_c{$code} = $cin
  let lag_c{$code} = $lag
end

* RING FREQUENCY AGAINST ITUNE
* Code 8 at five VTUNE points spans ITUNE over the lock range of every code. Each run is
* timed over eight periods after 3 ns of start-up.
alter Vg3 dc = $&vddv
alter Vg2 dc = 0
alter Vg1 dc = 0
alter Vg0 dc = 0
let point = 0
foreach vtune 0.15 0.35 0.5 0.65 0.85
  alter Vtune dc = $vtune
  tran 4p 9n 0 4p
  meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
  meas tran tb when v(ph0p)=v(ph0n) rise=9 from=3n
  meas tran iavg avg i(Vprobe) from=3n to=9n
  let f = 8 / (tb - ta) / 1e9
  let iu = iavg * 1e6
  set f = "$&f"
  set iu = "$&iu"
  setplot const
  let curve_f{$&point} = $f
  let curve_i{$&point} = $iu
  let point = point + 1
end

* Fit of ln f against ITUNE, a quadratic about 46 uA. Its slope times the slope of ITUNE
* gives kappa, the fractional tuning sensitivity.
compose fit_x values $&curve_i0 $&curve_i1 $&curve_i2 $&curve_i3 $&curve_i4
compose fit_f values $&curve_f0 $&curve_f1 $&curve_f2 $&curve_f3 $&curve_f4
let fit_x = fit_x - 46
let fit_y = ln(fit_f)
let points = length(fit_x)
let s1 = mean(fit_x) * points
let s2 = mean(fit_x * fit_x) * points
let s3 = mean(fit_x * fit_x * fit_x) * points
let s4 = mean(fit_x * fit_x * fit_x * fit_x) * points
let t0 = mean(fit_y) * points
let t1 = mean(fit_x * fit_y) * points
let t2 = mean(fit_x * fit_x * fit_y) * points
let det = points * (s2 * s4 - s3 * s3) - s1 * (s1 * s4 - s3 * s2) + s2 * (s1 * s3 - s2 * s2)
let fit_b = (points * (t1 * s4 - s3 * t2) - t0 * (s1 * s4 - s3 * s2) + s2 * (s1 * t2 - t1 * s2)) / det
let fit_c = (points * (s2 * t2 - t1 * s3) - s1 * (s1 * t2 - t1 * s2) + t0 * (s1 * s3 - s2 * s2)) / det

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kappa30_c{$code} = g30_c{$code} * (fit_b + 2 * fit_c * (i30_c{$code} - 46))
  let kappa50_c{$code} = g50_c{$code} * (fit_b + 2 * fit_c * (i50_c{$code} - 46))
  let kappa70_c{$code} = g70_c{$code} * (fit_b + 2 * fit_c * (i70_c{$code} - 46))
end

* DIRECT CHECKS AT VTUNE = 0.5 V
* Code 15 at 0.45 and 0.55 V checks the fitted kappa, and codes 0 and 15 at 0.5 V give the
* frequency change over the codes beside code 8 from the curve.
alter Vg3 dc = $&vddv
alter Vg2 dc = $&vddv
alter Vg1 dc = $&vddv
alter Vg0 dc = $&vddv
foreach vpct 45 55 50
  let level = $vpct / 100
  alter Vtune dc = $&level
  tran 4p 9n 0 4p
  meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
  meas tran tb when v(ph0p)=v(ph0n) rise=9 from=3n
  let f = 8 / (tb - ta) / 1e9
  set f = "$&f"
  setplot const
  let check_{$vpct} = $f
end
alter Vg3 dc = 0
alter Vg2 dc = 0
alter Vg1 dc = 0
alter Vg0 dc = 0
tran 4p 9n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=9 from=3n
let f = 8 / (tb - ta) / 1e9
set f = "$&f"
setplot const
let f50_c0 = $f

* SATURATED FREQUENCY
* Band 7, code 15 and VTUNE = 1 V, the fastest setting, for the divider's margin.
alter Vb2 dc = $&vddv
alter Vb1 dc = $&vddv
alter Vb0 dc = $&vddv
alter Vg3 dc = $&vddv
alter Vg2 dc = $&vddv
alter Vg1 dc = $&vddv
alter Vg0 dc = $&vddv
alter Vtune dc = 1.0
tran 4p 9n 0 4p
meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb when v(ph0p)=v(ph0n) rise=9 from=3n
meas tran iavg avg i(Vprobe) from=3n to=9n
let f = 8 / (tb - ta) / 1e9
let iu = iavg * 1e6
set f = "$&f"
set iu = "$&iu"
setplot const
let f_sat = $f
let i_sat = $iu

* TEMPERATURE DRIFT AT VTUNE = 0.5 V
* Last, because the corner's own temperature is not restored after it.
let level = vddv * floor(band / 4)
alter Vb2 dc = $&level
let level = vddv * (floor(band / 2) - 2 * floor(band / 4))
alter Vb1 dc = $&level
let level = vddv * (band - 2 * floor(band / 2))
alter Vb0 dc = $&level
alter Vtune dc = 0.5
foreach code 0 8 15
  let c = $code
  let level = vddv * floor(c / 8)
  alter Vg3 dc = $&level
  let level = vddv * (floor(c / 4) - 2 * floor(c / 8))
  alter Vg2 dc = $&level
  let level = vddv * (floor(c / 2) - 2 * floor(c / 4))
  alter Vg1 dc = $&level
  let level = vddv * (c - 2 * floor(c / 2))
  alter Vg0 dc = $&level
  let side = 0
  foreach degc -40 125
    option temp = $degc
    tran 4p 9n 0 4p
    meas tran ta when v(ph0p)=v(ph0n) rise=1 from=3n
    meas tran tb when v(ph0p)=v(ph0n) rise=9 from=3n
    let f = 8 / (tb - ta) / 1e9
    set f = "$&f"
    setplot const
    let f_end{$&side}_c{$code} = $f
    let side = side + 1
  end
end

* FIGURES
echo "band = $band"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vpct 30 50 70
    let value = kappa{$vpct}_c{$code}
    echo "kappa_c{$code}_v{$vpct} = $&value"
  end
  let value = g50_c{$code}
  echo "gm_c{$code}_ua_per_v = $&value"
  let value = vsat_c{$code}
  echo "v_sat_c{$code}_v = $&value"
  let value = isat_c{$code}
  echo "itune_sat_c{$code}_ua = $&value"
end

* Span and largest step between adjacent codes, at each VTUNE
foreach vpct 30 50 70
  let span = kappa{$vpct}_c15 / kappa{$vpct}_c0
  let step = 0
  let widest = 0
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let below = $code - 1
    let ratio = kappa{$vpct}_c{$code} / kappa{$vpct}_c{$&below}
    if ratio > step
      let step = ratio
      let widest = $code
    end
  end
  echo "kappa_span_v{$vpct} = $&span"
  echo "kappa_step_max_v{$vpct} = $&step"
  echo "kappa_step_max_v{$vpct}_code = $&widest"
end

* Frequency at VTUNE = 0.5 V over the codes, from the ITUNE spread and directly at codes 0, 8, 15
let low = i50_c0
let high = i50_c0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = min(low, i50_c{$code})
  let high = max(high, i50_c{$code})
end
let spread = 100 * abs(fit_b + 2 * fit_c * (i50_c8 - 46)) * (high - low)
let spread_ua = high - low
echo "itune_v50_spread_ua = $&spread_ua"
echo "f_code_change_pct = $&spread"
let direct = 100 * (max(max(f50_c0, check_50), curve_f2) - min(min(f50_c0, check_50), curve_f2)) / curve_f2
echo "f_v50_c0_ghz = $&f50_c0"
echo "f_v50_c8_ghz = $&curve_f2"
echo "f_v50_c15_ghz = $&check_50"
echo "f_code_change_direct_pct = $&direct"

let kappa_direct = ln(check_55 / check_45) / 0.1
echo "kappa_direct_c15_v50 = $&kappa_direct"
let fit_slope = 100 * fit_b
echo "ring_slope_pct_per_ua = $&fit_slope"

foreach code 0 8 15
  let value = f_end0_c{$code}
  echo "f_cold_c{$code}_ghz = $&value"
  let value = f_end1_c{$code}
  echo "f_hot_c{$code}_ghz = $&value"
  let value = 100 * (f_end1_c{$code} - f_end0_c{$code}) / f_end0_c{$code}
  echo "drift_c{$code}_pct = $&value"
  let value = cin_c{$code}
  echo "cin_c{$code}_ff = $&value"
  let value = lag_c{$code}
  echo "phase_2mhz_c{$code}_deg = $&value"
end
echo "f_sat_ghz = $&f_sat"
echo "itune_sat_ua = $&i_sat"
rusage time
.endc
.end
