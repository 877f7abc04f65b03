model bench, PFD, pulse generator and filter over nine reference periods

* SUPPLIES
Vdd VDD 0 {vdd}
Vcc VCC 0 {vcc}
Vreg VREG 0 1.0

* REFERENCE AND DIVIDER THROUGH 50 OHM
* REF rises at 5 ns + 10 ns k and DIV e_k later, so a positive e_k is an UP pulse.
Vref REFS 0 PWL(
+ 0 0
+ 5n 0 {5n+100p} {vdd} 10n {vdd} {10n+100p} 0
+ 15n 0 {15n+100p} {vdd} 20n {vdd} {20n+100p} 0
+ 25n 0 {25n+100p} {vdd} 30n {vdd} {30n+100p} 0
+ 35n 0 {35n+100p} {vdd} 40n {vdd} {40n+100p} 0
+ 45n 0 {45n+100p} {vdd} 50n {vdd} {50n+100p} 0
+ 55n 0 {55n+100p} {vdd} 60n {vdd} {60n+100p} 0
+ 65n 0 {65n+100p} {vdd} 70n {vdd} {70n+100p} 0
+ 75n 0 {75n+100p} {vdd} 80n {vdd} {80n+100p} 0
+ 85n 0 {85n+100p} {vdd} 90n {vdd} {90n+100p} 0
+ )
Rref REFS REF 50
Vdiv DIVS 0 PWL(
+ 0 0
+ {5n+e0} 0 {5n+e0+100p} {vdd} {5n+e0+1n} {vdd} {5n+e0+1n+100p} 0
+ {15n+e1} 0 {15n+e1+100p} {vdd} {15n+e1+1n} {vdd} {15n+e1+1n+100p} 0
+ {25n+e2} 0 {25n+e2+100p} {vdd} {25n+e2+1n} {vdd} {25n+e2+1n+100p} 0
+ {35n+e3} 0 {35n+e3+100p} {vdd} {35n+e3+1n} {vdd} {35n+e3+1n+100p} 0
+ {45n+e4} 0 {45n+e4+100p} {vdd} {45n+e4+1n} {vdd} {45n+e4+1n+100p} 0
+ {55n+e5} 0 {55n+e5+100p} {vdd} {55n+e5+1n} {vdd} {55n+e5+1n+100p} 0
+ {65n+e6} 0 {65n+e6+100p} {vdd} {65n+e6+1n} {vdd} {65n+e6+1n+100p} 0
+ {75n+e7} 0 {75n+e7+100p} {vdd} {75n+e7+1n} {vdd} {75n+e7+1n+100p} 0
+ {85n+e8} 0 {85n+e8+100p} {vdd} {85n+e8+1n} {vdd} {85n+e8+1n+100p} 0
+ )
Rdiv DIVS DIV 50

* DIVIDER STAGE PULSES THROUGH 50 OHM
* Each follows its DIV edge by the delay that the divider deck measured.
Vmo2 MO2S 0 PWL(
+ 0 0
+ {5n+e0+mo2s} 0 {5n+e0+mo2s+30p} {vdd} {5n+e0+mo2s+mo2w} {vdd} {5n+e0+mo2s+mo2w+30p} 0
+ {15n+e1+mo2s} 0 {15n+e1+mo2s+30p} {vdd} {15n+e1+mo2s+mo2w} {vdd} {15n+e1+mo2s+mo2w+30p} 0
+ {25n+e2+mo2s} 0 {25n+e2+mo2s+30p} {vdd} {25n+e2+mo2s+mo2w} {vdd} {25n+e2+mo2s+mo2w+30p} 0
+ {35n+e3+mo2s} 0 {35n+e3+mo2s+30p} {vdd} {35n+e3+mo2s+mo2w} {vdd} {35n+e3+mo2s+mo2w+30p} 0
+ {45n+e4+mo2s} 0 {45n+e4+mo2s+30p} {vdd} {45n+e4+mo2s+mo2w} {vdd} {45n+e4+mo2s+mo2w+30p} 0
+ {55n+e5+mo2s} 0 {55n+e5+mo2s+30p} {vdd} {55n+e5+mo2s+mo2w} {vdd} {55n+e5+mo2s+mo2w+30p} 0
+ {65n+e6+mo2s} 0 {65n+e6+mo2s+30p} {vdd} {65n+e6+mo2s+mo2w} {vdd} {65n+e6+mo2s+mo2w+30p} 0
+ {75n+e7+mo2s} 0 {75n+e7+mo2s+30p} {vdd} {75n+e7+mo2s+mo2w} {vdd} {75n+e7+mo2s+mo2w+30p} 0
+ {85n+e8+mo2s} 0 {85n+e8+mo2s+30p} {vdd} {85n+e8+mo2s+mo2w} {vdd} {85n+e8+mo2s+mo2w+30p} 0
+ )
Rmo2 MO2S MO2 50
Vmo3 MO3S 0 PWL(
+ 0 0
+ {5n+e0+mo3s} 0 {5n+e0+mo3s+30p} {vdd} {5n+e0+mo3s+mo3w} {vdd} {5n+e0+mo3s+mo3w+30p} 0
+ {15n+e1+mo3s} 0 {15n+e1+mo3s+30p} {vdd} {15n+e1+mo3s+mo3w} {vdd} {15n+e1+mo3s+mo3w+30p} 0
+ {25n+e2+mo3s} 0 {25n+e2+mo3s+30p} {vdd} {25n+e2+mo3s+mo3w} {vdd} {25n+e2+mo3s+mo3w+30p} 0
+ {35n+e3+mo3s} 0 {35n+e3+mo3s+30p} {vdd} {35n+e3+mo3s+mo3w} {vdd} {35n+e3+mo3s+mo3w+30p} 0
+ {45n+e4+mo3s} 0 {45n+e4+mo3s+30p} {vdd} {45n+e4+mo3s+mo3w} {vdd} {45n+e4+mo3s+mo3w+30p} 0
+ {55n+e5+mo3s} 0 {55n+e5+mo3s+30p} {vdd} {55n+e5+mo3s+mo3w} {vdd} {55n+e5+mo3s+mo3w+30p} 0
+ {65n+e6+mo3s} 0 {65n+e6+mo3s+30p} {vdd} {65n+e6+mo3s+mo3w} {vdd} {65n+e6+mo3s+mo3w+30p} 0
+ {75n+e7+mo3s} 0 {75n+e7+mo3s+30p} {vdd} {75n+e7+mo3s+mo3w} {vdd} {75n+e7+mo3s+mo3w+30p} 0
+ {85n+e8+mo3s} 0 {85n+e8+mo3s+30p} {vdd} {85n+e8+mo3s+mo3w} {vdd} {85n+e8+mo3s+mo3w+30p} 0
+ )
Rmo3 MO3S MO3 50
Vmo4 MO4S 0 PWL(
+ 0 0
+ {5n+e0+mo4s} 0 {5n+e0+mo4s+30p} {vdd} {5n+e0+mo4s+mo4w} {vdd} {5n+e0+mo4s+mo4w+30p} 0
+ {15n+e1+mo4s} 0 {15n+e1+mo4s+30p} {vdd} {15n+e1+mo4s+mo4w} {vdd} {15n+e1+mo4s+mo4w+30p} 0
+ {25n+e2+mo4s} 0 {25n+e2+mo4s+30p} {vdd} {25n+e2+mo4s+mo4w} {vdd} {25n+e2+mo4s+mo4w+30p} 0
+ {35n+e3+mo4s} 0 {35n+e3+mo4s+30p} {vdd} {35n+e3+mo4s+mo4w} {vdd} {35n+e3+mo4s+mo4w+30p} 0
+ {45n+e4+mo4s} 0 {45n+e4+mo4s+30p} {vdd} {45n+e4+mo4s+mo4w} {vdd} {45n+e4+mo4s+mo4w+30p} 0
+ {55n+e5+mo4s} 0 {55n+e5+mo4s+30p} {vdd} {55n+e5+mo4s+mo4w} {vdd} {55n+e5+mo4s+mo4w+30p} 0
+ {65n+e6+mo4s} 0 {65n+e6+mo4s+30p} {vdd} {65n+e6+mo4s+mo4w} {vdd} {65n+e6+mo4s+mo4w+30p} 0
+ {75n+e7+mo4s} 0 {75n+e7+mo4s+30p} {vdd} {75n+e7+mo4s+mo4w} {vdd} {75n+e7+mo4s+mo4w+30p} 0
+ {85n+e8+mo4s} 0 {85n+e8+mo4s+30p} {vdd} {85n+e8+mo4s+mo4w} {vdd} {85n+e8+mo4s+mo4w+30p} 0
+ )
Rmo4 MO4S MO4 50

* CONTROLS
Ven EN 0 {vdd}
Vwin1 WIN1 0 0
Vwin0 WIN0 0 0
Vpreset PRESET 0 0
Vg3 GAIN3 0 {vdd*gbit3}
Vg2 GAIN2 0 {vdd*gbit2}
Vg1 GAIN1 0 {vdd*gbit1}
Vg0 GAIN0 0 {vdd*gbit0}

* DEVICES
xpfd REF DIV EN WIN1 WIN0 UP UPB DN DNB WIDE VDD 0 pfd
xpulsegen MO2 MO3 MO4 R2ON R2ONB R3ON R3ONB VDD 0 pulsegen
xlpf UP UPB DN DNB R2ON R2ONB R3ON R3ONB PRESET VTUNE VREG VDD 0 lpf
xcwide WIDE 0 cap_cmim w=8.16e-6 l=8.16e-6 m=1

* VTUNE LOAD
* The v2i at the case's code is the whole load on VTUNE, with the ring input as a diode on ITUNE.
Iib VCC IB 50u
Xv2i VTUNE GAIN3 GAIN2 GAIN1 GAIN0 IB ITUNE VREG VCC VDD 0 v2i
XQring ITUNE ITUNE 0 0 npn13G2 Nx=1

* START
* The filter starts at the lock point with VTUNE above and C3 below it, so that both
* transfers are seen from the first period.
.ic v(xlpf.n1)={vlock} v(xlpf.u)={vlock} v(xlpf.d)={vlock}
+ v(vtune)={vlock+0.02} v(xlpf.n2)={vlock+0.02} v(xlpf.n3a)={vlock+0.02} v(xlpf.n3)={vlock-0.02}

.save v(xlpf.n1) v(vtune) v(xlpf.n3) v(up) v(dn) v(r2on) v(r3on)

.control
set num_threads=1
option method=trap
* The first plain Newton pass runs the v2i's mirror npn13G2 into a start that the slow
* corner cannot leave, so the operating point goes straight to gmin stepping.
set noopiter
tran 10p 95n 0 25p
set wr_singlescale
set wr_vecnames
wrdata filter.data v(xlpf.n1) v(vtune) v(xlpf.n3) v(up) v(dn) v(r2on) v(r3on)
echo "filter_done = 1"
.endc
.end
