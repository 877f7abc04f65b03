v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmos2cml (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -160 0 0 {name=p2 lab=OUTP}
C {opin.sym} -560 -120 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=IB}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=VCC}
C {iopin.sym} -560 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIB body=VSS w=0.5e-6 l=19.42e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 0.0 30.0 0 1 {name=l2 lab=nb}
T {lifts the IB pin 0.5 V above the NMOS diode, into its allowed range} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MB0 w=4e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l6 lab=VSS}
T {mirror input at 50 uA, low overdrive} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MT w=24e-6 l=0.5e-6 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l10 lab=VSS}
T {0.3 mA tail, NMOS because ns sits only 0.2 V up} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CB w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 -30.0 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 1260.0 30.0 0 1 {name=l12 lab=VSS}
T {holds the tail gate still when ns jumps} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MIN w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l13 lab=inb}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l16 lab=VSS}
T {complement for the pair} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MIP w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l17 lab=inb}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l20 lab=VDD}
T {complement for the pair} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MA w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l24 lab=VSS}
T {thick oxide because the drains sit near VCC} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MB w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l26 lab=inb}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l28 lab=VSS}
T {thick oxide because the drains sit near VCC} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RLP body=VSS w=0.5e-6 l=2.35e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l29 lab=VCC}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l30 lab=OUTP}
T {0.4 V swing, the same as the divider outputs} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=RLN body=VSS w=0.5e-6 l=2.35e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 230.0 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 1680.0 290.0 0 1 {name=l32 lab=OUTN}
T {0.4 V swing, the same as the divider outputs} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l33 lab=inb}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l34 lab=VSS}
T {wire estimate, about 15 um of Metal1} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 490.0 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 420.0 550.0 0 1 {name=l36 lab=VSS}
T {wire estimate, about 15 um of Metal2} 460 450 0 0 0.2 0.2 {}
