noise budget, ring impulse sensitivity from charge kicks into one node and device noise at frozen bias points
* SUPPLIES
Vcc vcc 0 {vcc}
Vbias vbias 0 {vcc}
Vdd vdd 0 {vdd}

* BAND
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
Vb2 b2_src 0 {vdd*bit2}
Vb1 b1_src 0 {vdd*bit1}
Vb0 b0_src 0 {vdd*bit0}
Rb2 b2_src b2 10k
Rb1 b1_src b1 10k
Rb0 b0_src b0 10k

* BIAS CURRENTS
* ITUNE is the v2i's output at the lock point, taken from the budget's v2i run. It comes from
* a noiseless source here because the v2i noise is counted there, through the tuning gain.
Itune vbias itune dc {itune} ac 1
Iring vbias ib_ring 50u
Ibuf0 vbias ib_buf0 50u
Ibuf1 vbias ib_buf1 50u
Ibuf2 vbias ib_buf2 50u
Ibuf3 vbias ib_buf3 50u

* DUT
Xring itune ib_ring b2 b1 b0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc vdd 0 ring
Xbuf0 ph0p ph0n ckip ckin ib_buf0 vcc 0 cmlbuf
Xbuf1 ph1p ph1n divp divn ib_buf1 vcc 0 cmlbuf
Xbuf2 ph2p ph2n ckqp ckqn ib_buf2 vcc 0 cmlbuf
Xbuf3 ph3p ph3n dump dumn ib_buf3 vcc 0 cmlbuf

* OUTPUT LOADS
XL1 ckip 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL2 ckin 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL3 divp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL4 divn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL5 ckqp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL6 ckqn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL7 dump 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL8 dumn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

* START-UP AND CHARGE KICKS
* The first pulse starts the ring. From 9 ns the kicks put a charge of kick into PH0P alone,
* one every spacing + 1/kicks periods, so that they walk once through the cycle. Their
* period is set from the ring's own period, measured in the same run before the first kick.
* The ring's period still moves by 0.2% until about 8 ns, which the kicks would read as
* phase steps, so they start after that.
Istart ph0n 0 pulse(0 200u 10p 20p 20p 60p 1)
Ikick 0 ph0p pulse(0 {kick/10p} 9n 5p 5p 5p 1)

* FROZEN BIAS POINTS
* During the transient these resistors are open. For .noise each phase node is held at its
* value at one point of the cycle through 1 ohm, so the voltage across the resistors of
* stage 0 gives the noise current that the devices put into PH0P and PH0N. The resistors
* are noiseless, so only device noise is read.
Vf0p f0p 0 0
Vf0n f0n 0 0
Vf1p f1p 0 0
Vf1n f1n 0 0
Vf2p f2p 0 0
Vf2n f2n 0 0
Vf3p f3p 0 0
Vf3n f3n 0 0
Rf0p f0p ph0p 1e12 noisy=0
Rf0n f0n ph0n 1e12 noisy=0
Rf1p f1p ph1p 1e12 noisy=0
Rf1n f1n ph1n 1e12 noisy=0
Rf2p f2p ph2p 1e12 noisy=0
Rf2n f2n ph2n 1e12 noisy=0
Rf3p f3p ph3p 1e12 noisy=0
Rf3n f3n ph3n 1e12 noisy=0

* SETTINGS FOR THE CONTROL SECTION
* The control section cannot read .param values, so they are read back as node voltages.
* set_clock follows time in volts, because a stop condition on time itself prints an error
* at the operating point, where there is no time vector yet.
Vset_clock set_clock 0 pwl(0 0 1 1)
Vset_step set_step 0 {1/fvco/steps}
Vset_limit set_limit 0 {9n+(kicks+0.5)*(spacing+1/kicks)*1.3/fvco}
Vset_points set_points 0 {points}
Vset_kicks set_kicks 0 {kicks}
Vset_spacing set_spacing 0 {spacing}
Vset_amplitude set_amplitude 0 {kick/10p}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RING PERIOD
* The run pauses before the first kick, sets the kicks from the measured period and
* resumes up to the end of the last kick's spacing.
op
let tmax = v(set_step)
let tlimit = v(set_limit)
stop when v(set_clock) > 8.9n
tran $&tmax $&tlimit 0 $&tmax
let kicks = v(set_kicks)[0]
let spacing = v(set_spacing)[0]
let amplitude = v(set_amplitude)[0]
meas tran budget_ta when v(ph0p)=v(ph0n) rise=1 from=7n
meas tran budget_tb when v(ph0p)=v(ph0n) rise=5 from=7n
let ring_period = (budget_tb - budget_ta) / 4
let kick_period = (spacing + 1 / kicks) * ring_period
let kick_start = 9n
let tstop = kick_start + (kicks + 0.5) * kick_period
echo "kick_period = $&kick_period"
echo "kick_start = $&kick_start"

* KICKS
alter @ikick[pulse] = [ 0 $&amplitude $&kick_start 5p 5p 5p $&kick_period ]
delete all
stop when v(set_clock) > $&tstop
resume
wrdata budget_kicks.data v(ph0p)-v(ph0n)

* The stop is removed before the noise runs, because it would be evaluated at their
* operating points, where set_clock has no vector, and print an error at every one.
delete all

* FROZEN POINTS
* Half a period just before the first kick, cut into equal steps from a rising crossing of
* PH0. The stage is symmetric, so the second half of the cycle repeats the first with PH0P
* and PH0N swapped, and the noise across them is the same.
meas tran frozen_ta when v(ph0p)=v(ph0n) rise=1 from=7.5n
meas tran frozen_tb when v(ph0p)=v(ph0n) rise=2 from=7.5n
let frozen_period = frozen_tb - frozen_ta
let points = v(set_points)[0]
let frozen = vector(8 * points)
let k = 0
repeat $&points
  let tpoint = frozen_ta + k * frozen_period / (2 * points)
  meas tran f0p find v(ph0p) at=$&tpoint
  meas tran f0n find v(ph0n) at=$&tpoint
  meas tran f1p find v(ph1p) at=$&tpoint
  meas tran f1n find v(ph1n) at=$&tpoint
  meas tran f2p find v(ph2p) at=$&tpoint
  meas tran f2n find v(ph2n) at=$&tpoint
  meas tran f3p find v(ph3p) at=$&tpoint
  meas tran f3n find v(ph3n) at=$&tpoint
  let frozen[8 * k] = f0p
  let frozen[8 * k + 1] = f0n
  let frozen[8 * k + 2] = f1p
  let frozen[8 * k + 3] = f1n
  let frozen[8 * k + 4] = f2p
  let frozen[8 * k + 5] = f2n
  let frozen[8 * k + 6] = f3p
  let frozen[8 * k + 7] = f3n
  let k = k + 1
end

* NOISE AT EACH POINT
* Every point appends its spectra in V/sqrt(Hz), in the order of the points: across both
* sense resistors, and across those of PH0P and of PH0N alone.
unset wr_vecnames
set appendwrite
alter rf0p r = 1
alter rf0n r = 1
alter rf1p r = 1
alter rf1n r = 1
alter rf2p r = 1
alter rf2n r = 1
alter rf3p r = 1
alter rf3n r = 1
let k = 0
repeat $&points
  let value = frozen[8 * k]
  alter vf0p dc = $&value
  let value = frozen[8 * k + 1]
  alter vf0n dc = $&value
  let value = frozen[8 * k + 2]
  alter vf1p dc = $&value
  let value = frozen[8 * k + 3]
  alter vf1n dc = $&value
  let value = frozen[8 * k + 4]
  alter vf2p dc = $&value
  let value = frozen[8 * k + 5]
  alter vf2n dc = $&value
  let value = frozen[8 * k + 6]
  alter vf3p dc = $&value
  let value = frozen[8 * k + 7]
  alter vf3n dc = $&value
  noise v(ph0p,ph0n) itune dec 5 1e5 1e10
  setplot previous
  wrdata budget_ring_noise.data onoise_spectrum
  setplot tran1
  noise v(ph0p) itune dec 5 1e5 1e10
  setplot previous
  wrdata budget_ring_noise_p.data onoise_spectrum
  setplot tran1
  noise v(ph0n) itune dec 5 1e5 1e10
  setplot previous
  wrdata budget_ring_noise_n.data onoise_spectrum
  setplot tran1
  let k = k + 1
end
echo "ring_noise_done = 1"
.endc
.end
