v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_cml (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=CKP}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=CKN}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=MIP}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=MIN}
C {ipin.sym} -560 -40 0 0 {name=p5 lab=P}
C {opin.sym} -560 0 0 0 {name=p6 lab=MOP}
C {opin.sym} -560 40 0 0 {name=p7 lab=MON}
C {opin.sym} -560 80 0 0 {name=p8 lab=OP}
C {opin.sym} -560 120 0 0 {name=p9 lab=ON}
C {iopin.sym} -560 160 0 0 {name=p10 lab=IB}
C {iopin.sym} -560 200 0 0 {name=p11 lab=VCC}
C {iopin.sym} -560 240 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIB body=VSS w=0.5e-6 l=5.63e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 0.0 30.0 0 1 {name=l2 lab=nb}
T {lifts the IB pin 0.15 V above the mirror} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=QB0 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=eb0}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l6 lab=VSS}
T {mirror input at 50 uA} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RB0 body=VSS w=0.5e-6 l=5.52e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 -30.0 0 1 {name=l7 lab=eb0}
C {lab_pin.sym} 840.0 30.0 0 1 {name=l8 lab=VSS}
T {0.15 V degeneration, the reference for every tail below} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CB w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 -30.0 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1260.0 30.0 0 1 {name=l10 lab=VSS}
T {holds the tail bases still against collector kicks} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RM1 body=VSS w=0.5e-6 l=6.05e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 1680.0 -30.0 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 1680.0 30.0 0 1 {name=l12 lab=vref}
T {vref is the midpoint of the L4 outputs, so it follows the latch swing} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RM2 body=VSS w=0.5e-6 l=6.05e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0.0 230.0 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 0.0 290.0 0 1 {name=l14 lab=vref}
T {vref is the midpoint of the L4 outputs, so it follows the latch swing} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CR w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l16 lab=VCC}
T {averages the threshold over a clock cycle} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=QEP Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l18 lab=CKP}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l19 lab=ckpl}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l20 lab=VSS}
T {shifts the clock one Vbe down to the lower level} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=REP body=VSS w=0.5e-6 l=24.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l21 lab=ckpl}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l22 lab=VSS}
T {about 0.12 mA} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=QEN Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l24 lab=CKN}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l25 lab=ckpl2}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l26 lab=VSS}
T {shifts the clock one Vbe down to the lower level} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=REN body=VSS w=0.5e-6 l=24.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l27 lab=ckpl2}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l28 lab=VSS}
T {about 0.12 mA} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RL1P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 490.0 0 1 {name=l29 lab=VCC}
C {lab_pin.sym} 420.0 550.0 0 1 {name=l30 lab=q1p}
T {1500 ohm for 0.3 V swing} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RL1N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 490.0 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 840.0 550.0 0 1 {name=l32 lab=q1n}
T {1500 ohm for 0.3 V swing} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 520 0 0 {name=Q1A Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l33 lab=q1p}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l34 lab=q2p}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l35 lab=e1t}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l36 lab=VSS}
T {NOR input Q2} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 520 0 0 {name=Q1B Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l37 lab=q1p}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l38 lab=sp}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l39 lab=e1t}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l40 lab=VSS}
T {NOR input S holds Q2 low one more cycle} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q1R Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l41 lab=q1n}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l43 lab=e1t}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l44 lab=VSS}
T {threshold side} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 780 0 0 {name=Q1C Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 750.0 0 1 {name=l45 lab=q1n}
C {lab_pin.sym} 400.0 780.0 0 0 {name=l46 lab=q1p}
C {lab_pin.sym} 440.0 810.0 0 1 {name=l47 lab=e1h}
C {lab_pin.sym} 440.0 780.0 0 1 {name=l48 lab=VSS}
T {hold pair} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 780 0 0 {name=Q1D Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l49 lab=q1p}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l50 lab=q1n}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l51 lab=e1h}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l52 lab=VSS}
T {hold pair} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 780 0 0 {name=Q1E Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l53 lab=e1t}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l54 lab=ckpl2}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l55 lab=t1}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l56 lab=VSS}
T {tracks while CK is low} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 780 0 0 {name=Q1F Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 750.0 0 1 {name=l57 lab=e1h}
C {lab_pin.sym} 1660.0 780.0 0 0 {name=l58 lab=ckpl}
C {lab_pin.sym} 1700.0 810.0 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 1700.0 780.0 0 1 {name=l60 lab=VSS}
T {holds in the other clock phase} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q1T Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l61 lab=t1}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l64 lab=VSS}
T {0.2 mA tail} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RE1 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 1010.0 0 1 {name=l65 lab=r1}
C {lab_pin.sym} 420.0 1070.0 0 1 {name=l66 lab=VSS}
T {degeneration sets the tail from the mirror} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=RL2P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 1010.0 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 840.0 1070.0 0 1 {name=l68 lab=q2p}
T {1500 ohm for 0.3 V swing} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=RL2N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1010.0 0 1 {name=l69 lab=VCC}
C {lab_pin.sym} 1260.0 1070.0 0 1 {name=l70 lab=q2n}
T {1500 ohm for 0.3 V swing} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1040 0 0 {name=Q2A Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l71 lab=q2n}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l72 lab=q1p}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l73 lab=e2t}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l74 lab=VSS}
T {data pair} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q2B Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l75 lab=q2p}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l76 lab=q1n}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l77 lab=e2t}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l78 lab=VSS}
T {data pair} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1300 0 0 {name=Q2C Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l79 lab=q2n}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l80 lab=q2p}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l81 lab=e2h}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l82 lab=VSS}
T {hold pair} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1300 0 0 {name=Q2D Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 1270.0 0 1 {name=l83 lab=q2p}
C {lab_pin.sym} 820.0 1300.0 0 0 {name=l84 lab=q2n}
C {lab_pin.sym} 860.0 1330.0 0 1 {name=l85 lab=e2h}
C {lab_pin.sym} 860.0 1300.0 0 1 {name=l86 lab=VSS}
T {hold pair} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1300 0 0 {name=Q2E Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 1270.0 0 1 {name=l87 lab=e2t}
C {lab_pin.sym} 1240.0 1300.0 0 0 {name=l88 lab=ckpl}
C {lab_pin.sym} 1280.0 1330.0 0 1 {name=l89 lab=t2}
C {lab_pin.sym} 1280.0 1300.0 0 1 {name=l90 lab=VSS}
T {tracks while CK is high} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1300 0 0 {name=Q2F Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 1270.0 0 1 {name=l91 lab=e2h}
C {lab_pin.sym} 1660.0 1300.0 0 0 {name=l92 lab=ckpl2}
C {lab_pin.sym} 1700.0 1330.0 0 1 {name=l93 lab=t2}
C {lab_pin.sym} 1700.0 1300.0 0 1 {name=l94 lab=VSS}
T {holds in the other clock phase} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q2T Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l95 lab=t2}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l96 lab=nb}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l97 lab=r2}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l98 lab=VSS}
T {0.2 mA tail} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=RE2 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 1530.0 0 1 {name=l99 lab=r2}
C {lab_pin.sym} 420.0 1590.0 0 1 {name=l100 lab=VSS}
T {degeneration sets the tail from the mirror} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=RL3P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 1530.0 0 1 {name=l101 lab=VCC}
C {lab_pin.sym} 840.0 1590.0 0 1 {name=l102 lab=q3p}
T {1500 ohm for 0.3 V swing} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1560 0 0 {name=RL3N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1530.0 0 1 {name=l103 lab=VCC}
C {lab_pin.sym} 1260.0 1590.0 0 1 {name=l104 lab=q3n}
T {1500 ohm for 0.3 V swing} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1560 0 0 {name=Q3A Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 1530.0 0 1 {name=l105 lab=q3p}
C {lab_pin.sym} 1660.0 1560.0 0 0 {name=l106 lab=MIN}
C {lab_pin.sym} 1700.0 1590.0 0 1 {name=l107 lab=e3t}
C {lab_pin.sym} 1700.0 1560.0 0 1 {name=l108 lab=VSS}
T {NOR of the complements gives MI and Q2} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q3B Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1790.0 0 1 {name=l109 lab=q3p}
C {lab_pin.sym} -20.0 1820.0 0 0 {name=l110 lab=q2n}
C {lab_pin.sym} 20.0 1850.0 0 1 {name=l111 lab=e3t}
C {lab_pin.sym} 20.0 1820.0 0 1 {name=l112 lab=VSS}
T {NOR of the complements gives MI and Q2} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1820 0 0 {name=Q3R Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 1790.0 0 1 {name=l113 lab=q3n}
C {lab_pin.sym} 400.0 1820.0 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 440.0 1850.0 0 1 {name=l115 lab=e3t}
C {lab_pin.sym} 440.0 1820.0 0 1 {name=l116 lab=VSS}
T {threshold side} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1820 0 0 {name=Q3C Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 1790.0 0 1 {name=l117 lab=q3n}
C {lab_pin.sym} 820.0 1820.0 0 0 {name=l118 lab=q3p}
C {lab_pin.sym} 860.0 1850.0 0 1 {name=l119 lab=e3h}
C {lab_pin.sym} 860.0 1820.0 0 1 {name=l120 lab=VSS}
T {hold pair} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1820 0 0 {name=Q3D Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 1790.0 0 1 {name=l121 lab=q3p}
C {lab_pin.sym} 1240.0 1820.0 0 0 {name=l122 lab=q3n}
C {lab_pin.sym} 1280.0 1850.0 0 1 {name=l123 lab=e3h}
C {lab_pin.sym} 1280.0 1820.0 0 1 {name=l124 lab=VSS}
T {hold pair} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1820 0 0 {name=Q3E Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 1790.0 0 1 {name=l125 lab=e3t}
C {lab_pin.sym} 1660.0 1820.0 0 0 {name=l126 lab=ckpl2}
C {lab_pin.sym} 1700.0 1850.0 0 1 {name=l127 lab=t3}
C {lab_pin.sym} 1700.0 1820.0 0 1 {name=l128 lab=VSS}
T {tracks while CK is low} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2080 0 0 {name=Q3F Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 2050.0 0 1 {name=l129 lab=e3h}
C {lab_pin.sym} -20.0 2080.0 0 0 {name=l130 lab=ckpl}
C {lab_pin.sym} 20.0 2110.0 0 1 {name=l131 lab=t3}
C {lab_pin.sym} 20.0 2080.0 0 1 {name=l132 lab=VSS}
T {holds in the other clock phase} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2080 0 0 {name=Q3T Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 2050.0 0 1 {name=l133 lab=t3}
C {lab_pin.sym} 400.0 2080.0 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 440.0 2110.0 0 1 {name=l135 lab=r3}
C {lab_pin.sym} 440.0 2080.0 0 1 {name=l136 lab=VSS}
T {0.2 mA tail} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2080 0 0 {name=RE3 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2050.0 0 1 {name=l137 lab=r3}
C {lab_pin.sym} 840.0 2110.0 0 1 {name=l138 lab=VSS}
T {degeneration sets the tail from the mirror} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2080 0 0 {name=RL4P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2050.0 0 1 {name=l139 lab=VCC}
C {lab_pin.sym} 1260.0 2110.0 0 1 {name=l140 lab=sp}
T {1500 ohm for 0.3 V swing} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=RL4N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 2050.0 0 1 {name=l141 lab=VCC}
C {lab_pin.sym} 1680.0 2110.0 0 1 {name=l142 lab=sn}
T {1500 ohm for 0.3 V swing} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2340 0 0 {name=Q4A Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l143 lab=sp}
C {lab_pin.sym} -20.0 2340.0 0 0 {name=l144 lab=q3n}
C {lab_pin.sym} 20.0 2370.0 0 1 {name=l145 lab=e4t}
C {lab_pin.sym} 20.0 2340.0 0 1 {name=l146 lab=VSS}
T {NOR of the complements gives MO and P} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2340 0 0 {name=Q4B Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 2310.0 0 1 {name=l147 lab=sp}
C {lab_pin.sym} 400.0 2340.0 0 0 {name=l148 lab=pbx}
C {lab_pin.sym} 440.0 2370.0 0 1 {name=l149 lab=e4t}
C {lab_pin.sym} 440.0 2340.0 0 1 {name=l150 lab=VSS}
T {NOR of the complements gives MO and P} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2340 0 0 {name=Q4R Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 2310.0 0 1 {name=l151 lab=sn}
C {lab_pin.sym} 820.0 2340.0 0 0 {name=l152 lab=vref}
C {lab_pin.sym} 860.0 2370.0 0 1 {name=l153 lab=e4t}
C {lab_pin.sym} 860.0 2340.0 0 1 {name=l154 lab=VSS}
T {threshold side} 880 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 2340 0 0 {name=Q4C Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 2310.0 0 1 {name=l155 lab=sn}
C {lab_pin.sym} 1240.0 2340.0 0 0 {name=l156 lab=sp}
C {lab_pin.sym} 1280.0 2370.0 0 1 {name=l157 lab=e4h}
C {lab_pin.sym} 1280.0 2340.0 0 1 {name=l158 lab=VSS}
T {hold pair} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2340 0 0 {name=Q4D Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 2310.0 0 1 {name=l159 lab=sp}
C {lab_pin.sym} 1660.0 2340.0 0 0 {name=l160 lab=sn}
C {lab_pin.sym} 1700.0 2370.0 0 1 {name=l161 lab=e4h}
C {lab_pin.sym} 1700.0 2340.0 0 1 {name=l162 lab=VSS}
T {hold pair} 1720 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2600 0 0 {name=Q4E Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 2570.0 0 1 {name=l163 lab=e4t}
C {lab_pin.sym} -20.0 2600.0 0 0 {name=l164 lab=ckpl}
C {lab_pin.sym} 20.0 2630.0 0 1 {name=l165 lab=t4}
C {lab_pin.sym} 20.0 2600.0 0 1 {name=l166 lab=VSS}
T {tracks while CK is high} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2600 0 0 {name=Q4F Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 2570.0 0 1 {name=l167 lab=e4h}
C {lab_pin.sym} 400.0 2600.0 0 0 {name=l168 lab=ckpl2}
C {lab_pin.sym} 440.0 2630.0 0 1 {name=l169 lab=t4}
C {lab_pin.sym} 440.0 2600.0 0 1 {name=l170 lab=VSS}
T {holds in the other clock phase} 460 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2600 0 0 {name=Q4T Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 2570.0 0 1 {name=l171 lab=t4}
C {lab_pin.sym} 820.0 2600.0 0 0 {name=l172 lab=nb}
C {lab_pin.sym} 860.0 2630.0 0 1 {name=l173 lab=r4}
C {lab_pin.sym} 860.0 2600.0 0 1 {name=l174 lab=VSS}
T {0.2 mA tail} 880 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2600 0 0 {name=RE4 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2570.0 0 1 {name=l175 lab=r4}
C {lab_pin.sym} 1260.0 2630.0 0 1 {name=l176 lab=VSS}
T {degeneration sets the tail from the mirror} 1300 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2600 0 0 {name=RP1 body=VSS w=0.5e-6 l=14.66e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 1680.0 2570.0 0 1 {name=l177 lab=VCC}
C {lab_pin.sym} 1680.0 2630.0 0 1 {name=l178 lab=pbx}
T {with the 152 k below, pbx drops 0.6 V while P is high} 1720 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2860 0 0 {name=RP2 body=VSS w=0.5e-6 l=46.63e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0.0 2830.0 0 1 {name=l179 lab=pbx}
C {lab_pin.sym} 0.0 2890.0 0 1 {name=l180 lab=pbm}
T {12 uA divider} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2860 0 0 {name=MP w=1e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 2830.0 0 1 {name=l181 lab=pbm}
C {lab_pin.sym} 400.0 2860.0 0 0 {name=l182 lab=P}
C {lab_pin.sym} 440.0 2890.0 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 440.0 2860.0 0 1 {name=l184 lab=VSS}
T {thick oxide because pbm rises to VCC} 460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2860 0 0 {name=RLOP body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2830.0 0 1 {name=l185 lab=VCC}
C {lab_pin.sym} 840.0 2890.0 0 1 {name=l186 lab=OP}
T {1600 ohm for 0.4 V into the pin load} 880 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2860 0 0 {name=RLON body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2830.0 0 1 {name=l187 lab=VCC}
C {lab_pin.sym} 1260.0 2890.0 0 1 {name=l188 lab=ON}
T {1600 ohm for 0.4 V into the pin load} 1300 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2860 0 0 {name=QOA Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 2830.0 0 1 {name=l189 lab=ON}
C {lab_pin.sym} 1660.0 2860.0 0 0 {name=l190 lab=q2p}
C {lab_pin.sym} 1700.0 2890.0 0 1 {name=l191 lab=eo}
C {lab_pin.sym} 1700.0 2860.0 0 1 {name=l192 lab=VSS}
T {buffer keeps the pin load off the latch} 1720 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3120 0 0 {name=QOB Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 3090.0 0 1 {name=l193 lab=OP}
C {lab_pin.sym} -20.0 3120.0 0 0 {name=l194 lab=q2n}
C {lab_pin.sym} 20.0 3150.0 0 1 {name=l195 lab=eo}
C {lab_pin.sym} 20.0 3120.0 0 1 {name=l196 lab=VSS}
T {buffer keeps the pin load off the latch} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3120 0 0 {name=RSO body=VSS w=0.5e-6 l=3.66e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 3090.0 0 1 {name=l197 lab=eo}
C {lab_pin.sym} 420.0 3150.0 0 1 {name=l198 lab=co}
T {takes 0.5 V off the tail to keep its VCE under the limit} 460 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 3120 0 0 {name=QOT Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 3090.0 0 1 {name=l199 lab=co}
C {lab_pin.sym} 820.0 3120.0 0 0 {name=l200 lab=nb}
C {lab_pin.sym} 860.0 3150.0 0 1 {name=l201 lab=ro}
C {lab_pin.sym} 860.0 3120.0 0 1 {name=l202 lab=VSS}
T {0.25 mA tail} 880 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3120 0 0 {name=REO body=VSS w=1.0e-6 l=1.37e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 3090.0 0 1 {name=l203 lab=ro}
C {lab_pin.sym} 1260.0 3150.0 0 1 {name=l204 lab=VSS}
T {degeneration sets the tail from the mirror} 1300 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3120 0 0 {name=RLMP body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 3090.0 0 1 {name=l205 lab=VCC}
C {lab_pin.sym} 1680.0 3150.0 0 1 {name=l206 lab=MOP}
T {1600 ohm for 0.4 V into the pin load} 1720 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RLMN body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 3350.0 0 1 {name=l207 lab=VCC}
C {lab_pin.sym} 0.0 3410.0 0 1 {name=l208 lab=MON}
T {1600 ohm for 0.4 V into the pin load} 40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 3380 0 0 {name=QMA Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 3350.0 0 1 {name=l209 lab=MON}
C {lab_pin.sym} 400.0 3380.0 0 0 {name=l210 lab=q3p}
C {lab_pin.sym} 440.0 3410.0 0 1 {name=l211 lab=em}
C {lab_pin.sym} 440.0 3380.0 0 1 {name=l212 lab=VSS}
T {buffer keeps the pin load off the latch} 460 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 3380 0 0 {name=QMB Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 3350.0 0 1 {name=l213 lab=MOP}
C {lab_pin.sym} 820.0 3380.0 0 0 {name=l214 lab=q3n}
C {lab_pin.sym} 860.0 3410.0 0 1 {name=l215 lab=em}
C {lab_pin.sym} 860.0 3380.0 0 1 {name=l216 lab=VSS}
T {buffer keeps the pin load off the latch} 880 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3380 0 0 {name=RSM body=VSS w=0.5e-6 l=3.66e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 3350.0 0 1 {name=l217 lab=em}
C {lab_pin.sym} 1260.0 3410.0 0 1 {name=l218 lab=cm}
T {takes 0.5 V off the tail to keep its VCE under the limit} 1300 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 3380 0 0 {name=QMT Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 3350.0 0 1 {name=l219 lab=cm}
C {lab_pin.sym} 1660.0 3380.0 0 0 {name=l220 lab=nb}
C {lab_pin.sym} 1700.0 3410.0 0 1 {name=l221 lab=rm}
C {lab_pin.sym} 1700.0 3380.0 0 1 {name=l222 lab=VSS}
T {0.25 mA tail} 1720 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=REM body=VSS w=1.0e-6 l=1.37e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 3610.0 0 1 {name=l223 lab=rm}
C {lab_pin.sym} 0.0 3670.0 0 1 {name=l224 lab=VSS}
T {degeneration sets the tail from the mirror} 40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3640 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 3610.0 0 1 {name=l225 lab=q1p}
C {lab_pin.sym} 420.0 3670.0 0 1 {name=l226 lab=VSS}
T {wire estimate, about 20 um of Metal2} 460 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3640 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 3610.0 0 1 {name=l227 lab=q1n}
C {lab_pin.sym} 840.0 3670.0 0 1 {name=l228 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3640 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 3610.0 0 1 {name=l229 lab=q2p}
C {lab_pin.sym} 1260.0 3670.0 0 1 {name=l230 lab=VSS}
T {wire estimate, about 35 um of Metal2 to three gates} 1300 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3640 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 3610.0 0 1 {name=l231 lab=q2n}
C {lab_pin.sym} 1680.0 3670.0 0 1 {name=l232 lab=VSS}
T {wire estimate, about 35 um of Metal2 to three gates} 1720 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CW5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 3870.0 0 1 {name=l233 lab=q3p}
C {lab_pin.sym} 0.0 3930.0 0 1 {name=l234 lab=VSS}
T {wire estimate, about 20 um of Metal2} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3900 0 0 {name=CW6 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 3870.0 0 1 {name=l235 lab=q3n}
C {lab_pin.sym} 420.0 3930.0 0 1 {name=l236 lab=VSS}
T {wire estimate, about 25 um of Metal2} 460 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3900 0 0 {name=CW7 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 3870.0 0 1 {name=l237 lab=sp}
C {lab_pin.sym} 840.0 3930.0 0 1 {name=l238 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3900 0 0 {name=CW8 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 3870.0 0 1 {name=l239 lab=sn}
C {lab_pin.sym} 1260.0 3930.0 0 1 {name=l240 lab=VSS}
T {wire estimate, about 15 um of Metal2} 1300 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3900 0 0 {name=CW9 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 3870.0 0 1 {name=l241 lab=vref}
C {lab_pin.sym} 1680.0 3930.0 0 1 {name=l242 lab=VSS}
T {wire estimate, threshold line to three latches} 1720 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=CW10 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 4130.0 0 1 {name=l243 lab=ckpl}
C {lab_pin.sym} 0.0 4190.0 0 1 {name=l244 lab=VSS}
T {wire estimate, clock line to four latches} 40 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4160 0 0 {name=CW11 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 4130.0 0 1 {name=l245 lab=ckpl2}
C {lab_pin.sym} 420.0 4190.0 0 1 {name=l246 lab=VSS}
T {wire estimate, clock line to four latches} 460 4090 0 0 0.2 0.2 {}
