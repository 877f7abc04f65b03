model bench, ring with v2i and buffers, every band at VTUNE = 0.5 V
.param band=0 vtune=0.5 supply=1
* The code does not move the frequency at VTUNE = VREG/2.
.param gain=8
.include model_oscillator.spice

.options method=trap
.save v(ph0p) v(ph0n)

.control
set num_threads=1
alterparam band = 0
reset
tran 4p 7.5n 0 4p
meas tran ta0 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb0 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb0 - ta0) / 1e9
echo "f_b0_ghz = $&f"
alterparam band = 1
reset
tran 4p 7.5n 0 4p
meas tran ta1 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb1 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb1 - ta1) / 1e9
echo "f_b1_ghz = $&f"
alterparam band = 2
reset
tran 4p 7.5n 0 4p
meas tran ta2 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb2 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb2 - ta2) / 1e9
echo "f_b2_ghz = $&f"
alterparam band = 3
reset
tran 4p 7.5n 0 4p
meas tran ta3 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb3 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb3 - ta3) / 1e9
echo "f_b3_ghz = $&f"
alterparam band = 4
reset
tran 4p 7.5n 0 4p
meas tran ta4 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb4 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb4 - ta4) / 1e9
echo "f_b4_ghz = $&f"
alterparam band = 5
reset
tran 4p 7.5n 0 4p
meas tran ta5 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb5 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb5 - ta5) / 1e9
echo "f_b5_ghz = $&f"
alterparam band = 6
reset
tran 4p 7.5n 0 4p
meas tran ta6 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb6 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb6 - ta6) / 1e9
echo "f_b6_ghz = $&f"
alterparam band = 7
reset
tran 4p 7.5n 0 4p
meas tran ta7 when v(ph0p)=v(ph0n) rise=1 from=3n
meas tran tb7 when v(ph0p)=v(ph0n) rise=7 from=3n
let f = 6 / (tb7 - ta7) / 1e9
echo "f_b7_ghz = $&f"
.endc
.end
