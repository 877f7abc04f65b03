v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=VTUNE}
C {iopin.sym} -560 -160 0 0 {name=p2 lab=IB}
C {opin.sym} -560 -120 0 0 {name=p3 lab=ITUNE}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=VCC}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {IB sink, long for mirror accuracy} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l5 lab=BP}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VSS}
T {copies IB into the PMOS mirror} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=BP}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=BP}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VCC}
T {mirror reference, twice minimum length for flicker} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M4 w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VCC}
T {pair tail, 50 uA} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M5 w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l17 lab=REF}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 lab=BP}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l20 lab=VCC}
T {reference leg, 50 uA} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l21 lab=ITUNE}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l24 lab=VCC}
T {floor current, half of IB} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R1 body=VSS w=1e-6 l=34e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l25 lab=REF}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l26 lab=VSS}
T {9 kOhm sets the pair midpoint near 0.45 V} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M7 w=40u l=0.9u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l27 lab=ITUNE}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l28 lab=VTUNE}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l29 lab=S1}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l30 lab=S1}
T {VTUNE input, gate is part of C2} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M8 w=40u l=0.9u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l32 lab=REF}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l33 lab=S2}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l34 lab=S2}
T {reference side} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R2 body=VSS w=1e-6 l=16e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 230.0 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 1680.0 290.0 0 1 {name=l36 lab=TAIL}
T {degeneration, full steering near 0.85 V} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 body=VSS w=1e-6 l=16e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l37 lab=S2}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l38 lab=TAIL}
T {degeneration} 40 450 0 0 0.2 0.2 {}
