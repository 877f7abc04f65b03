model bench, ring with v2i and buffers, tuning and supply sensitivity of one band and code
.param vtune=0.5 supply=1
.include model_oscillator.spice

.options method=trap
.save v(ph0p) v(ph0n)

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
* The supply steps run in the first deck of each band alone, because the code does not move
* the ring at v = 0.5.
if $SUPPLY
alterparam vtune = 0.5
alterparam supply = 1.05
reset
tran 4p 7.5n 0 4p
meas tran ta2 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb2 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb2 - ta2) / 1e9
echo "f_hi_ghz = $&f"
alterparam supply = 0.95
reset
tran 4p 7.5n 0 4p
meas tran ta3 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb3 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb3 - ta3) / 1e9
echo "f_lo_ghz = $&f"
end
.endc
.end
