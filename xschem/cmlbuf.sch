v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmlbuf (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=INN}
C {opin.sym} -560 -120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -560 -80 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=IB}
C {iopin.sym} -560 0 0 0 {name=p6 lab=VCC}
C {iopin.sym} -560 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=E}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {single emitter keeps the ring load small} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l7 lab=E}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VSS}
T {pair} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l9 lab=E}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l11 lab=T}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VSS}
T {tail, about 1.4 mA} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R1 body=VSS w=4e-6 l=2.2e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 -30.0 0 1 {name=l13 lab=T}
C {lab_pin.sym} 1260.0 30.0 0 1 {name=l14 lab=VSS}
T {0.24 V of degeneration holds VCE under 1.5 V} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q4 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l15 lab=IB}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l17 lab=EB}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l18 lab=VSS}
T {IB reference} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2 body=VSS w=1e-6 l=22.8e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 230.0 0 1 {name=l19 lab=EB}
C {lab_pin.sym} 0.0 290.0 0 1 {name=l20 lab=VSS}
T {0.3 V at 50 uA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R5 body=VSS w=4e-6 l=1.4e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l22 lab=TOP}
T {110 Ohm drop. The off transistor of the pair would otherwise see 1.55 V cold} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R3 body=VSS w=4e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 230.0 0 1 {name=l23 lab=TOP}
C {lab_pin.sym} 840.0 290.0 0 1 {name=l24 lab=OUTN}
T {250 Ohm load, 0.35 V swing into 100 fF} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=R4 body=VSS w=4e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l25 lab=TOP}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l26 lab=OUTP}
T {load} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=CW1 C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 230.0 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1680.0 290.0 0 1 {name=l28 lab=VSS}
T {wire estimate, about 60 um of Metal3 to the pin} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW2 C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l30 lab=VSS}
T {wire estimate} 40 450 0 0 0.2 0.2 {}
