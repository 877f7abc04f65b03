* WHOLE IP
* Shared by the open-loop run and the closed-loop runs of the loop bench, so that both find
* the same operating point and start the divider alike. The numbers come from the run's
* loop_params.spice: modulus, band, gain, the filter start (c3, vtune, n1), the first REF
* source edge (refstart), the PFD enable (pfdon, enable) and the REF period.
xdut REFIN P3 P2 P1 P0 B2 B1 B0 GAIN3 GAIN2 GAIN1 GAIN0 WIN1 WIN0 EN PRESET PFDEN
+ CKIP CKIN CKQP CKQN REF DIV WIDE VCC VDD VSS umber_pulse
xloadCKIP CKIP 0 cap_cmim w=8.1u l=8.1u
xloadCKIN CKIN 0 cap_cmim w=8.1u l=8.1u
xloadCKQP CKQP 0 cap_cmim w=8.1u l=8.1u
xloadCKQN CKQN 0 cap_cmim w=8.1u l=8.1u
xloadREF REF 0 cap_cmim w=8.1u l=8.1u
xloadDIV DIV 0 cap_cmim w=8.1u l=8.1u
xloadWIDE WIDE 0 cap_cmim w=8.1u l=8.1u

* SUPPLIES AND CONTROL BITS
.param count={modulus-16}
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vvss VSS 0 0
vP3 P3 0 {vdd*(floor(count/8)-2*floor(count/16))}
vP2 P2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vP1 P1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vP0 P0 0 {vdd*(count-2*floor(count/2))}
vB2 B2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vB1 B1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vB0 B0 0 {vdd*(band-2*floor(band/2))}
vGAIN3 GAIN3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
vGAIN2 GAIN2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vGAIN1 GAIN1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vGAIN0 GAIN0 0 {vdd*(gain-2*floor(gain/2))}
vWIN1 WIN1 0 0
vWIN0 WIN0 0 {vdd}
vEN EN 0 {vdd}
vPRESET PRESET 0 0

* START-UP KICK
* A 60 ps pull on one ring output moves the ring off its balanced operating point,
* which an .ic on the outputs cannot do without stopping the operating point.
ikick xdut.ph0n 0 PULSE(0 200u 10p 20p 20p 60p 1)

* REFERENCE
* REF through 50 ohm with 100 ps edges from refstart on. The source rests at mid-supply
* until 5 ns before its first edge, so that the receiver's coupling capacitor starts at
* its running charge.
vrest SOURCE REFMID PWL(0 {vdd/2} {refstart-5n} {vdd/2} {refstart-4.9n} 0)
vpulse REFMID 0 PULSE(0 {vdd} {refstart} 100p 100p {period/2-100p} {period})
rsource SOURCE REFIN 50
vPFDEN PFDEN 0 PWL(0 0 {enable} 0 {enable+100p} {vdd*pfdon})

* FILTER START
* VTUNE and N1 are set through the far ends of R3 and R1, because an .ic on VTUNE itself
* stops the operating point.
.ic v(xdut.xlpf.n3)={c3} v(xdut.xlpf.n3a)={vtune} v(xdut.xlpf.u)={n1} v(xdut.xlpf.d)={n1}
