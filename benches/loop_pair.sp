umber-pulse loop bench: closed loop on transistors
* The whole IP from the open-loop run's operating point, with the PFD enabled 1 ns ahead of
* the first REF edge. The bench runs it twice side by side with REF 50 ps early and late,
* and once for CYCLES periods at 200 points a VCO cycle for make loop.
.include loop_params.spice
.include loop_ip.spice
.include loop_divider_state.spice

.options method=trap
.save v(ckip) v(ckin) v(source) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on)
+ v(xdut.vtune) vvcc#branch vvdd#branch
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tmax
meas tran ivcc avg i(vvcc) from=$&windowstart to=$&windowend
meas tran ivdd avg i(vvdd) from=$&windowstart to=$&windowend
meas tran sourcerise when v(source)=$&half rise=1 td=$&refwatch
meas tran refrise when v(ref)=$&half rise=1 td=$&refwatch
set wr_vecnames
wrdata loop.data v(ckip)-v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune)
.endc
.end
