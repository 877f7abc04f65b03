umber-pulse loop bench: settling run with the fitted oscillator and divider
* Every block but the ring, its buffers and the divider is on transistors. The bench writes
* the fitted model card (vcodiv_fit) and the start into loop_params.spice: the filter
* voltages, ITUNE, the first REF source edge, the PFD enable and the times of the probes.
.include loop_params.spice

* OSCILLATOR AND DIVIDER MODEL
Nvco VTUNE DIV MO2 MO3 MO4 CKP CKN VDD VSS vcodiv_fit
* The v2i stays for its gate capacitance on VTUNE, with ITUNE held where the ring kept it.
xv2i VTUNE GAIN3 GAIN2 GAIN1 GAIN0 IB1 ITUNE VREG VCC VDD VSS v2i
vitune ITUNE 0 {itune}

* TRANSISTOR BLOCKS
xrefrx REFIN REF VDD VSS refrx
xpfd REF DIV PFDEN WIN1 WIN0 UP UPB DN DNB WIDE VDD VSS pfd
xpulsegen MO2 MO3 MO4 P2 P2B P3 P3B VDD VSS pulsegen
xlpf UP UPB DN DNB P2 P2B P3 P3B PRESET VTUNE VREG VDD VSS lpf
xldo EN VREF IB0 VREG VCC VSS ldo
xbias EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC VSS bias

* LOADS
xloadCKP CKP 0 cap_cmim w=8.1u l=8.1u
xloadCKN CKN 0 cap_cmim w=8.1u l=8.1u
xloadREF REF 0 cap_cmim w=8.1u l=8.1u
xloadDIV DIV 0 cap_cmim w=8.1u l=8.1u
xloadWIDE WIDE 0 cap_cmim w=8.1u l=8.1u
* The ring, buffers and divider would sink these bias currents near 1 V.
rib2 IB2 0 20k
rib3 IB3 0 20k
rib4 IB4 0 20k
rib5 IB5 0 20k
rib6 IB6 0 20k
rib7 IB7 0 20k
rib8 IB8 0 20k
rib9 IB9 0 20k
rib10 IB10 0 20k
rib11 IB11 0 20k

* SUPPLIES AND CONTROL BITS
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vvss VSS 0 0
vGAIN3 GAIN3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
vGAIN2 GAIN2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vGAIN1 GAIN1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vGAIN0 GAIN0 0 {vdd*(gain-2*floor(gain/2))}
vWIN1 WIN1 0 0
vWIN0 WIN0 0 {vdd}
vEN EN 0 {vdd}
vPRESET PRESET 0 0
vPFDEN PFDEN 0 PWL(0 0 {enable} 0 {enable+100p} {vdd})

* REFERENCE, 100 PS EDGES
* The source has no corners, so it sets no breakpoints. With a PWL or PULSE source the
* runs stopped at a REF corner after 30 ns with a step of a few ulps of the time, because
* the least step that ngspice allows falls below the resolution of the time there.
bsource SOURCE 0 V={vdd/2}*(1+tanh({0.35*period/100p}*sin(6.283185307179586*(time-{refedge})/{period})))*(time>{refedge-period/4})
rsource SOURCE REFIN 50

* START VOLTAGES
* The receiver input sits at the inverter threshold in the operating point, which leaves
* REF high before the first edge and its coupling node tens of nanoseconds from centre,
* so it is started at its settled low level.
.ic v(vtune)={vtune} v(xlpf.n1)={n1} v(xlpf.n3)={c3} v(xrefrx.x)=0

.options method=trap
.save v(ckp) v(ckn) v(ref) v(div) v(up) v(dn) v(p2) v(p3) v(vtune) v(xlpf.n1) v(xlpf.n3)
.control
pre_osdi ../vcodiv.osdi
set num_threads=1
set wr_vecnames

tran $&tstep $&tstop 0 $&tmax
wrdata settle.data v(ckp)-v(ckn) v(ref) v(div) v(up) v(dn) v(p2) v(p3)
meas tran refrise when v(ref)=$&half rise=1 td=$&refwatch
meas tran earlyvtune find v(vtune) at=$&early
meas tran earlyn1 find v(xlpf.n1) at=$&early
meas tran earlyn3 find v(xlpf.n3) at=$&early
meas tran endvtune find v(vtune) at=$&probe
meas tran endn1 find v(xlpf.n1) at=$&probe
meas tran endn3 find v(xlpf.n3) at=$&probe
.endc
.end
