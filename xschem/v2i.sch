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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=E1}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {IB sink} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 -30.0 0 1 {name=l5 lab=E1}
C {lab_pin.sym} 420.0 30.0 0 1 {name=l6 lab=VSS}
T {0.25 V of degeneration} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l7 lab=BP}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=E2}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l10 lab=VSS}
T {copy of IB for the PMOS mirror. Degenerated, because its collector moves with VCC} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R2 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 -30.0 0 1 {name=l11 lab=E2}
C {lab_pin.sym} 1260.0 30.0 0 1 {name=l12 lab=VSS}
T {degeneration} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M1 w=16u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l13 lab=BP}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l16 lab=VCC}
T {mirror reference, long for flicker and output resistance} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M2 w=12.8u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l18 lab=BP}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l20 lab=VCC}
T {pair tail, 40 uA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l21 lab=DIODE}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l24 lab=VCC}
T {diode feed, 12.5 uA, low density for a steep VBE} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M4 w=8.64u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l25 lab=ITUNE}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l26 lab=BP}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l28 lab=VCC}
T {27 uA floor, the ring's fastest setting} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=R3 body=VSS w=0.5e-6 l=150e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l30 lab=VSS}
T {lower divider leg. REF is 0.75 of the diode's VBE, 0.49 V at 25 C and -1 mV/K, which cancels the ring's loss of speed when hot} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=M5 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l31 lab=ITUNE}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l32 lab=VTUNE}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l33 lab=S1}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l34 lab=VCC}
T {VTUNE input. The well is on VCC, so the raised threshold keeps it saturated down to VTUNE = 0} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M6 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l36 lab=REF}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l37 lab=S2}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l38 lab=VCC}
T {reference side, matched to the input} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=R4 body=VSS w=1e-6 l=17e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 490.0 0 1 {name=l39 lab=S1}
C {lab_pin.sym} 420.0 550.0 0 1 {name=l40 lab=TAIL}
T {4.5 kOhm degeneration, steering ends near 0.85 V} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=R5 body=VSS w=1e-6 l=17e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 490.0 0 1 {name=l41 lab=S2}
C {lab_pin.sym} 840.0 550.0 0 1 {name=l42 lab=TAIL}
T {degeneration} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 520 0 0 {name=Q3 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l43 lab=DIODE}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l44 lab=DIODE}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l46 lab=VSS}
T {temperature diode, eight emitters} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R6 body=VSS w=0.5e-6 l=50e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 490.0 0 1 {name=l47 lab=DIODE}
C {lab_pin.sym} 1680.0 550.0 0 1 {name=l48 lab=REF}
T {upper divider leg, draws about 6 uA from the diode} 1720 450 0 0 0.2 0.2 {}
