Tuning converter into the ring's ITUNE input

* SUPPLIES
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vbias vbias 0 {vcc}
Iv2i vbias ib_v2i 50u
Iring vbias ib_ring 50u

* INPUTS
Vtune tune_src 0 dc 0.5 ac 1
Rtune tune_src vtune 10k
Rb2 b2 0 10k
Rb1 b1 vdd 10k
Rb0 b0 0 10k

* DUT AND NEXT STAGE
* The ring is held at band 2. Vprobe only measures ITUNE.
Xv2i vtune ib_v2i itune vcc 0 v2i
Vprobe itune itune_ring 0
Xring itune_ring ib_ring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
XL1 ph0p 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL2 ph0n 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

.control
set num_threads=1
dc Vtune 0 1.0 0.01
let itune_ua = i(Vprobe) * 1e6
let slope = deriv(itune_ua)

meas dc i_0 find itune_ua at=0
meas dc i_20 find itune_ua at=0.2
meas dc i_50 find itune_ua at=0.5
meas dc i_80 find itune_ua at=0.8
meas dc i_85 find itune_ua at=0.85
meas dc i_100 find itune_ua at=1.0
meas dc slope_mid find slope at=0.5

* The saturation point is where ITUNE has come within 5% of its 0 to 1 V span of its value at 1 V.
let limit = i_100 + 0.05 * (i_0 - i_100)
meas dc v_sat when itune_ua=limit cross=1
echo "itune_v0_ua = $&i_0"
echo "itune_v20_ua = $&i_20"
echo "itune_v50_ua = $&i_50"
echo "itune_v80_ua = $&i_80"
echo "itune_v85_ua = $&i_85"
echo "itune_v100_ua = $&i_100"
echo "gm_ua_per_v = $&slope_mid"
echo "v_sat_v = $&v_sat"

* INPUT CAPACITANCE AT VTUNE 0.5 V
ac lin 1 1meg 1meg
let cin = 1e15 * imag(i(Vtune)) / (2 * pi * 1e6)
let cin_abs = abs(cin)
echo "cin_ff = $&cin_abs"
.endc
.end
