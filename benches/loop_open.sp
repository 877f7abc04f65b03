umber-pulse loop bench: open-loop whole IP
* The PFD stays off, so C3 holds VTUNE for the period that is timed. The run gives the
* first DIV edge and the DIV period at the C3 voltage, the divider's edges for the fitted
* oscillator and divider, the receiver delay, and its own operating point (open_op.raw),
* from which the closed-loop runs start.
.include loop_params.spice
.include loop_ip.spice
.include loop_divider_state.spice

.options method=trap
.control
set num_threads=1
set filetype=ascii

* OPERATING POINT
stop when time > $&tmax
tran $&tstep $&tstop 0 $&tmax
write open_op.raw
delete all

* FIRST DIV EDGE AFTER START-UP, THEN ONE DIV PERIOD
stop when time > $&tcheck
resume
meas tran div1 when v(div)=$&half rise=1 td=$&startup
let tend = div1 + period + 0.6e-9
delete all
stop when time > $&tend
resume

meas tran div2 when v(div)=$&half rise=2 td=$&startup
meas tran quietvtune find v(xdut.vtune) at=$&div1
meas tran quietn1 find v(xdut.xlpf.n1) at=$&div1
meas tran itune avg v(xdut.itune) from=$&div1 to=$&div2
meas tran vtuneavg avg v(xdut.vtune) from=$&div1 to=$&div2
meas tran sourcerise when v(source)=$&half rise=1 td=$&refwatch
meas tran refrise when v(ref)=$&half rise=1 td=$&refwatch
set wr_vecnames
wrdata fit.data v(ckip)-v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4)
.endc
.end
