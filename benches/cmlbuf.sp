CML buffer driven at 2.9 GHz into 100 fF

* SUPPLIES
Vcc vcc 0 {vcc}
Vbias vbias 0 {vcc}
Ib vbias ib 50u

* INPUT
* Ring stage levels (high 0.35 V below VCC, 0.35 V swing) through 50 Ohm, 30 ps edges.
.param period=344.8p edge=30p high={vcc-0.35} low={vcc-0.7}
Vinp inp_src 0 pulse({low} {high} 0 {edge} {edge} {period/2-edge} {period})
Vinn inn_src 0 pulse({high} {low} 0 {edge} {edge} {period/2-edge} {period})
Rinp inp_src inp 50
Rinn inn_src inn 50

* DUT AND LOAD
Xdut inp inn outp outn ib vcc 0 cmlbuf
XL1 outp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1
XL2 outn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=1

.options method=trap

.control
set num_threads=1
tran 2p 3.5n 0 2p

* Figures are taken over the last four periods.
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran out_max max v(outp) from=2.1n to=3.5n
meas tran out_min min v(outp) from=2.1n to=3.5n
meas tran vd_max max vout from=2.1n to=3.5n
let swing = 1000 * (out_max - out_min)
let level_20 = -0.6 * vd_max
let level_80 = 0.6 * vd_max
meas tran t_in when vin=0 rise=7
meas tran t_out when vout=0 rise=7
meas tran t_20 when vout=level_20 rise=7
meas tran t_80 when vout=level_80 rise=7
let delay = (t_out - t_in) * 1e12
let rise = (t_80 - t_20) * 1e12
meas tran supply avg i(Vcc) from=2.1n to=3.5n
let current = -supply * 1000
let vce = max(vecmax(v(outn) - v(xdut.e)), vecmax(v(outp) - v(xdut.e)))
let vce = max(vce, vecmax(v(xdut.e) - v(xdut.t)))
let vce = max(vce, vecmax(v(ib) - v(xdut.eb)))
echo "swing_mv = $&swing"
echo "delay_ps = $&delay"
echo "rise_20_80_ps = $&rise"
echo "current_ma = $&current"
echo "vce_max_v = $&vce"
.endc
.end
