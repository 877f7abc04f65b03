v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i} -640 -360 0 0 0.4 0.4 {}
C {ipin.sym} 180 90 0 0 {name=p1 lab=VTUNE}
C {iopin.sym} -320 40 0 0 {name=p2 lab=IB}
C {opin.sym} 960 180 0 0 {name=p3 lab=ITUNE}
C {iopin.sym} -640 -300 0 0 {name=p4 lab=VCC}
C {iopin.sym} -640 -270 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -220 100 0 1 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
T {IB sink} -450 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -60 100 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
T {copy of IB for the PMOS
mirror. Degenerated,
because its collector
moves with VCC} -170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 190 0 0 {name=R1 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.25 V of degeneration} -420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 190 0 0 {name=R2 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 10 240 0 0 0.2 0.2 {}
N -320 40 -240 40 {lab=IB}
N -240 40 -240 70 {lab=IB}
N -240 40 -140 40 {lab=IB}
N -140 40 -140 100 {lab=IB}
N -200 100 -140 100 {lab=IB}
N -140 100 -80 100 {lab=IB}
N -240 130 -240 160 {lab=E1}
N -40 130 -40 160 {lab=E2}
N -240 220 -240 240 {lab=VSS}
C {lab_pin.sym} -240 240 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -40 220 -40 240 {lab=VSS}
C {lab_pin.sym} -40 240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 1 {name=M1 w=16u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror reference, long for
flicker and output
resistance} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=M2 w=12.8u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair tail, 40 uA} 380 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 0 {name=M3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode feed, 12.5 uA, low
density for a steep VBE} 580 -286 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -200 0 0 {name=M4 w=8.64u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {27 uA floor, the ring's
fastest setting} 780 -286 0 0 0.2 0.2 {}
N 220 -170 220 -140 {lab=BP}
N 220 -140 300 -140 {lab=BP}
N 300 -140 380 -140 {lab=BP}
N 380 -140 580 -140 {lab=BP}
N 580 -140 780 -140 {lab=BP}
N 260 -200 300 -200 {lab=BP}
N 300 -200 300 -140 {lab=BP}
N 400 -200 380 -200 {lab=BP}
N 380 -200 380 -140 {lab=BP}
N 600 -200 580 -200 {lab=BP}
N 580 -200 580 -140 {lab=BP}
N 800 -200 780 -200 {lab=BP}
N 780 -200 780 -140 {lab=BP}
N 220 -140 220 40 {lab=BP}
N 220 40 -40 40 {lab=BP}
N -40 40 -40 70 {lab=BP}
C {sg13g2_pr/rppd.sym} 360 0 2 0 {name=R4 body=VSS w=1e-6 l=17e-6 m=1 b=0 model=rppd spiceprefix=X}
T {4.5 kOhm degeneration,
steering ends near 0.85 V} 120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 2 0 {name=R5 body=VSS w=1e-6 l=17e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 90 0 0 {name=M5 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VTUNE input. The well is
on VCC, so the raised
threshold keeps it
saturated down to VTUNE =
0} 280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 90 0 1 {name=M6 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference side, matched to
the input} 520 160 0 0 0.2 0.2 {}
N 440 -170 440 -40 {lab=TAIL}
N 440 -40 360 -40 {lab=TAIL}
N 360 -40 360 -30 {lab=TAIL}
N 440 -40 520 -40 {lab=TAIL}
N 520 -40 520 -30 {lab=TAIL}
N 360 30 360 60 {lab=S1}
N 520 30 520 60 {lab=S2}
N 180 90 320 90 {lab=VTUNE}
N 360 120 360 180 {lab=ITUNE}
N 360 180 840 180 {lab=ITUNE}
N 840 180 960 180 {lab=ITUNE}
N 840 -170 840 180 {lab=ITUNE}
C {sg13g2_pr/rppd.sym} 640 -10 0 0 {name=R6 body=VSS w=0.5e-6 l=50e-6 m=1 b=0 model=rppd spiceprefix=X}
T {upper divider leg, draws
about 6 uA from the diode} 530 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 -40 0 0 {name=Q3 Nx=8 model=npn13G2 spiceprefix=X}
T {temperature diode, eight
emitters} 710 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 90 0 0 {name=R3 body=VSS w=0.5e-6 l=150e-6 m=1 b=0 model=rppd spiceprefix=X}
T {lower divider leg. REF is
0.75 of the diode's VBE,
0.49 V at 25 C and -1
mV/K, which cancels the
ring's loss of speed when
hot} 860 70 0 0 0.2 0.2 {}
N 640 -170 640 -80 {lab=DIODE}
N 640 -80 640 -40 {lab=DIODE}
N 640 -80 700 -80 {lab=DIODE}
N 700 -80 740 -80 {lab=DIODE}
N 740 -80 740 -70 {lab=DIODE}
N 700 -80 700 -40 {lab=DIODE}
N 640 20 640 40 {lab=REF}
N 640 40 640 60 {lab=REF}
N 560 90 600 90 {lab=REF}
N 600 90 600 40 {lab=REF}
N 600 40 640 40 {lab=REF}
N 220 -230 220 -250 {lab=VCC}
C {lab_pin.sym} 220 -250 0 1 {name=l3 sig_type=std_logic lab=VCC}
N 440 -230 440 -250 {lab=VCC}
C {lab_pin.sym} 440 -250 0 1 {name=l4 sig_type=std_logic lab=VCC}
N 640 -230 640 -250 {lab=VCC}
C {lab_pin.sym} 640 -250 0 1 {name=l5 sig_type=std_logic lab=VCC}
N 840 -230 840 -250 {lab=VCC}
C {lab_pin.sym} 840 -250 0 1 {name=l6 sig_type=std_logic lab=VCC}
N 520 120 520 140 {lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 740 -10 740 10 {lab=VSS}
C {lab_pin.sym} 740 10 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 640 120 640 140 {lab=VSS}
C {lab_pin.sym} 640 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 220 -200 220 -230 {lab=VCC}
N 440 -200 440 -230 {lab=VCC}
N 640 -200 640 -230 {lab=VCC}
N 840 -200 840 -230 {lab=VCC}
C {lab_pin.sym} 360 90 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 90 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 -40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 640 40 0 0 {name=l15 sig_type=std_logic lab=REF}
C {lab_wire.sym} 360 30 0 0 {name=l16 sig_type=std_logic lab=S1}
C {lab_wire.sym} 520 30 0 0 {name=l17 sig_type=std_logic lab=S2}
C {lab_wire.sym} 640 -80 0 0 {name=l18 sig_type=std_logic lab=DIODE}
C {lab_wire.sym} 440 -40 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -240 130 0 0 {name=l20 sig_type=std_logic lab=E1}
C {lab_wire.sym} -40 130 0 0 {name=l21 sig_type=std_logic lab=E2}
C {lab_wire.sym} 220 -140 0 0 {name=l22 sig_type=std_logic lab=BP}
