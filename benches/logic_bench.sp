* logic bench: ctrl through d_cosim around a behavioural loop

* The case file holds the corner's band table (GHz at VTUNE 0.2, 0.5 and 0.8 V), the v2i's
* transconductance against the one of the band table, R1, the PFD window, the run length and
* the case's disturbances.
.include case.param

.func lagrange(v, a, b, c) = {a*(v-0.5)*(v-0.8)/0.18 - b*(v-0.2)*(v-0.8)/0.09 + c*(v-0.2)*(v-0.5)/0.18}
.func hi(x) = {x > 0.6 ? 1 : 0}
.func clip(x) = {min(max(x, -1), 1)}

* SUPPLY AND DISTURBANCES
vvdd vdd 0 {vdd}
vref_run ref_run 0 pwl(0 1 {ref_off} 1 {ref_off + 1n} 0 {ref_on} 0 {ref_on + 1n} 1)
vdiv_run div_run 0 pwl(0 1 {div_off} 1 {div_off + 1n} 0 {div_on} 0 {div_on + 1n} 1)
vdrift drift 0 pwl(0 {speed - 1} {drift_start} {speed - 1} {drift_end} {speed - 1 + drift})

* REFERENCE
* Phases are held in cycles on 1 nF integrators.
cref ref_phase 0 1n
bref_phase 0 ref_phase i = 1n*{fref}*v(ref_run)
bref ref 0 v = {vdd}*0.5*(1 + tanh(8*sin(2*pi*v(ref_phase))))

* RING AND DIVIDER
* Bias and regulator start with a 0.2 us time constant once enabled. The gain code scales the
* v2i's slope about VREG/2, where the band table holds at every code, and v is the VTUNE that
* gives the same tuning current on the band table's v2i, which saturates at 0.85 V.
cbias bias_on 0 1n
bbias 0 bias_on i = 1n*(v(en)/{vdd} - v(bias_on))/0.2u
bband band 0 v = 4*hi(v(b2)) + 2*hi(v(b1)) + hi(v(b0))
bmod modulus 0 v = 16 + 8*hi(v(p3)) + 4*hi(v(p2)) + 2*hi(v(p1)) + hi(v(p0))
bgain gain 0 v = 8*hi(v(g3)) + 4*hi(v(g2)) + 2*hi(v(g1)) + hi(v(g0))
bv v 0 v = min(max({vreg}/2 + {v2i_low}*pwr({v2i_step}, v(gain))*(v(vtune) - {vreg}/2), 0), 0.85)
bfvco fvco 0 v = 1e9*(1 + v(drift))*v(bias_on)*(
+ v(band) < 0.5 ? lagrange(v(v), f0a, f0b, f0c) :
+ v(band) < 1.5 ? lagrange(v(v), f1a, f1b, f1c) :
+ v(band) < 2.5 ? lagrange(v(v), f2a, f2b, f2c) :
+ v(band) < 3.5 ? lagrange(v(v), f3a, f3b, f3c) :
+ v(band) < 4.5 ? lagrange(v(v), f4a, f4b, f4c) :
+ v(band) < 5.5 ? lagrange(v(v), f5a, f5b, f5c) :
+ v(band) < 6.5 ? lagrange(v(v), f6a, f6b, f6c) : lagrange(v(v), f7a, f7b, f7c))
cdiv div_phase 0 1n
bdiv_phase 0 div_phase i = 1n*v(fvco)/v(modulus)*v(div_run)
bdiv div 0 v = {vdd}*0.5*(1 + tanh(8*sin(2*pi*v(div_phase))))

* PFD
* The phase error e (cycles) is the averaged tristate PFD: it integrates the frequency
* difference and is held at +-1 cycle as the PFD slips. With the PFD off it follows the
* wrapped phase difference, so the first edges after enable start from the real skew.
ce e 0 1n
be 0 e i = 1n*(v(pfd_on) > 0.5 ?
+ {fref}*v(ref_run) - v(fvco)/v(modulus)*v(div_run) - 1e9*(v(e) - clip(v(e))) :
+ (v(ref_phase) - v(div_phase) - floor(v(ref_phase) - v(div_phase) + 0.5) - v(e))/20n)
bpfd_on pfd_on 0 v = hi(v(pfden))
bwin w 0 v = {w0} + ({w3} - {w0})*(2*hi(v(win1)) + hi(v(win0)))/3
bwide wide 0 v = {vdd}*v(pfd_on)*0.5*(1 + tanh((sqrt(v(e)*v(e) + 1e-8)/{fref} - v(w))/20p))

* FILTER
* C3 integrates the PFD current Vx/R1 and R3eff carries the proportional path; the preset
* pulls C3 to VREG/2 with a 0.13 us time constant.
bicp icp 0 v = max(0.05, min(v(c3), {vreg} - v(c3)))/{r1}
cc3 c3 0 12p
bc3 0 c3 i = hi(v(presetv)) ? ({vreg}/2 - v(c3))*12p/0.13u : v(icp)*clip(v(e))*v(pfd_on)
bvtune vtune 0 v = v(c3) + 4100*v(modulus)/2*v(icp)*clip(v(e))*v(pfd_on)
.ic v(c3) = {vtune_start} v(ref_phase) = 0 v(div_phase) = 0.5 v(e) = 0 v(bias_on) = 0

* LOGIC
aadc [ref div wide] [ref_d div_d wide_d] adc
.model adc adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p
actrl [ref_d div_d wide_d] [en_d preset_d pfden_d b2_d b1_d b0_d g3_d g2_d g1_d g0_d win1_d
+ win0_d p3_d p2_d p1_d p0_d lock_d error_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation = "ivlng" sim_args = ["ctrl_cosim"]
adac [en_d preset_d pfden_d b2_d b1_d b0_d g3_d g2_d g1_d g0_d win1_d win0_d p3_d p2_d p1_d
+ p0_d lock_d error_d] [en presetv pfden b2 b1 b0 g3 g2 g1 g0 win1 win0 p3 p2 p1 p0 lock error] dac
.model dac dac_bridge out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p

.options interp
.tran 10n {tstop} 0 {tmax} uic
.control
set num_threads=1
run
wrdata waves.txt v(vtune) v(e) v(fvco) v(lock) v(error) v(presetv) v(pfden) v(band) v(gain)
.endc
.end
