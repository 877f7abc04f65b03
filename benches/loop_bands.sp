umber-pulse loop bench: band frequencies
* Ring, v2i, buffers, bias, regulator and filter with the filter's preset asserted, so that
* VTUNE sits at VREG/2 as it does while the logic counts. A zero-volt source between VTUNE
* and the v2i gate moves the gate by shift. The bench gives the bands first to first+count-1
* at the v2i code gain, which does not move the frequency at shift = 0.
.include loop_params.spice

xbias VDD IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC VSS bias
xldo VDD VREF IB0 VREG VCC VSS ldo
xlpf VSS VDD VSS VDD VSS VDD VSS VDD VDD VTUNE VREG VDD VSS lpf
vshift GATE VTUNE {shift}
xv2i GATE GAIN3 GAIN2 GAIN1 GAIN0 IB1 ITUNE VREG VCC VDD VSS v2i
xring ITUNE IB2 B2 B1 B0 PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VCC VDD VSS ring
xbuf0 PH0P PH0N CKIP CKIN IB3 VCC VSS cmlbuf
xbuf1 PH1P PH1N CKDP CKDN IB4 VCC VSS cmlbuf
xbuf2 PH2P PH2N CKQP CKQN IB5 VCC VSS cmlbuf
xbuf3 PH3P PH3N SPAREP SPAREN IB6 VCC VSS cmlbuf
xloadCKIP CKIP 0 cap_cmim w=8.1u l=8.1u
xloadCKIN CKIN 0 cap_cmim w=8.1u l=8.1u
xloadCKDP CKDP 0 cap_cmim w=8.1u l=8.1u
xloadCKDN CKDN 0 cap_cmim w=8.1u l=8.1u
xloadCKQP CKQP 0 cap_cmim w=8.1u l=8.1u
xloadCKQN CKQN 0 cap_cmim w=8.1u l=8.1u
* The divider's bias pins see its load.
rib7 IB7 VSS 20k
rib8 IB8 VSS 20k
rib9 IB9 VSS 20k
rib10 IB10 VSS 20k
rib11 IB11 VSS 20k

* SUPPLIES, BAND AND GAIN CODE
vvcc VCC 0 {vcc}
vvdd VDD 0 {vdd}
vvss VSS 0 0
.param band=0
vB2 B2 0 {vdd*floor(band/4)}
vB1 B1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vB0 B0 0 {vdd*(band-2*floor(band/2))}
vGAIN3 GAIN3 0 {vdd*floor(gain/8)}
vGAIN2 GAIN2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vGAIN1 GAIN1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vGAIN0 GAIN0 0 {vdd*(gain-2*floor(gain/2))}
ikick PH0N 0 PULSE(0 200u 10p 20p 20p 60p 1)

* Each band is timed over six output periods after 3 ns of start-up, with its own
* measure names so that a failed measure cannot pass on an earlier value.
.options method=trap
.save v(ckip) v(ckin) v(gate) v(vreg)
.control
set num_threads=1
let kept = first
while kept < first + count
  alterparam band = $&kept
  set name = "$&kept"
  reset
  tran 4p 9n 0 4p
  meas tran first$name when v(ckip)=v(ckin) rise=2 td=3n
  meas tran last$name when v(ckip)=v(ckin) rise=8 td=3n
  meas tran gate$name avg v(gate) from=3n to=9n
  meas tran vreg$name avg v(vreg) from=3n to=9n
  let kept = kept + 1
end
.endc
.end
