model bench, lock from enable with the fitted oscillator, the per-period filter and ctrl

* The PFD and filter are the model that the filter deck fits, because the transistor blocks
* cost about 450 s of CPU a simulated microsecond in this loop.
Vdd VDD 0 {vdd}

* REFERENCE THROUGH 50 OHM
Vref REFS 0 PULSE(0 {vdd} {refdelay} 100p 100p {0.5/fref-100p} {1/fref})
Rref REFS REF 50

* OSCILLATOR, DIVIDER AND FILTER GATES
Nvco VTUNE B2 B1 B0 DIVS P2 P3 VDD 0 vco_fit
.model vco_fit vcoband
+ f0={f0} f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7}
+ s0={s0} s1={s1} s2={s2} s3={s3} s4={s4} s5={s5} s6={s6} s7={s7}
+ q0={q0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} q6={q6} q7={q7}
+ n={modulus} fnominal={modulus*fref} c0={c0} divwidth={divwidth}
+ p2start={p2start} p2width={p2width} p3start={p3start} p3width={p3width}
Rdiv DIVS DIV 50

* PFD
* Tristate PFD with the measured reset overlap; WIDE samples UP at REF + W and DN at DIV + W.
aref_div [REF DIV] [ref_d div_d] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aone one_d high
.model high d_pullup
azero zero_d low
.model low d_pulldown
aup one_d ref_d zero_d clear_d up_d upb_d flop
adn one_d div_d zero_d clear_d dn_d dnb_d flop
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
aboth [up_d dn_d] both_d overlap
.model overlap d_and rise_delay={overlap} fall_delay=1p
aoff pfden_d off_d inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
aclear [both_d off_d] clear_d gate_or
.model gate_or d_or rise_delay=1p fall_delay=1p
aref_late ref_d ref_late_d late_up
.model late_up d_buffer rise_delay={window_up} fall_delay={window_up}
adiv_late div_d div_late_d late_down
.model late_down d_buffer rise_delay={window_down} fall_delay={window_down}
awide_up up_d ref_late_d zero_d zero_d wide_up_d wide_upb_d flop
awide_down dn_d div_late_d zero_d zero_d wide_down_d wide_downb_d flop
awide [wide_up_d wide_down_d] wide_d gate_or
aupdn [up_d dn_d] [UP DN] fast
.model fast dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* FILTER
* Node 1 charges through R1 at the measured rates, and P2 and P3 share charge at rates that
* move the measured shares over the measured gate widths. The preset holds every node at
* VREG/2.
.param hold = {1/10n}
cn1 N1 0 1p
bn1 0 N1 i = 1p*(rateup*v(UP)*({vreg} - v(N1)) - ratedown*v(DN)*v(N1) - g21*v(P2)/{vdd}*(v(N1) - v(VTUNE))
+ + hold*v(PRESET)/{vdd}*({vreg/2} - v(N1)))
cn2 VTUNE 0 1p
bn2 0 VTUNE i = 1p*(g22*v(P2)/{vdd}*(v(N1) - v(VTUNE)) - g32*v(P3)/{vdd}*(v(VTUNE) - v(N3))
+ + hold*v(PRESET)/{vdd}*({vreg/2} - v(VTUNE)))
cn3 N3 0 1p
bn3 0 N3 i = 1p*(g33*v(P3)/{vdd}*(v(VTUNE) - v(N3)) + hold*v(PRESET)/{vdd}*({vreg/2} - v(N3)))

* LOGIC
actrl [ref_d div_d wide_d] [en_d preset_d pfden_d b2_d b1_d b0_d g3_d g2_d g1_d g0_d win1_d win0_d
+ p3_d p2_d p1_d p0_d lock_d error_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["ctrl_cosim"]
adac [en_d preset_d b2_d b1_d b0_d lock_d error_d] [EN PRESET B2 B1 B0 LOCK ERROR] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.ic v(N1)={vreg/2} v(VTUNE)={vreg/2} v(N3)={vreg/2}

.control
pre_osdi vcoband.osdi
set num_threads=1
option method=trap
* The run stops at lock. It runs to 24 us, past the 10 us of the lock time, so that a slow lock
* is still timed.
stop when v(lock) > 0.6
tran 20p 24u 0 50p
meas tran enable_s when v(en)=0.6 rise=1
meas tran release_s when v(preset)=0.6 fall=1
let release_us = (release_s - enable_s)*1e6
echo "release_us = $&release_us"
* A run without lock prints no lock_us, and the bench reports it.
let locked = vecmax(v(lock)) gt 0.6
if locked
meas tran lock_s when v(lock)=0.6 rise=1
let lock_us = (lock_s - enable_s)*1e6
echo "lock_us = $&lock_us"
end
.endc
.end
