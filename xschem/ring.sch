v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=ITUNE}
C {iopin.sym} -560 -160 0 0 {name=p2 lab=IB}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=B2}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=B1}
C {ipin.sym} -560 -40 0 0 {name=p5 lab=B0}
C {opin.sym} -560 0 0 0 {name=p6 lab=PH0P}
C {opin.sym} -560 40 0 0 {name=p7 lab=PH0N}
C {opin.sym} -560 80 0 0 {name=p8 lab=PH1P}
C {opin.sym} -560 120 0 0 {name=p9 lab=PH1N}
C {opin.sym} -560 160 0 0 {name=p10 lab=PH2P}
C {opin.sym} -560 200 0 0 {name=p11 lab=PH2N}
C {opin.sym} -560 240 0 0 {name=p12 lab=PH3P}
C {opin.sym} -560 280 0 0 {name=p13 lab=PH3N}
C {iopin.sym} -560 320 0 0 {name=p14 lab=VCC}
C {iopin.sym} -560 360 0 0 {name=p15 lab=VDD}
C {iopin.sym} -560 400 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 body=VSS w=10e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 -30.0 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 0.0 30.0 0 1 {name=l2 lab=TOP}
T {100 Ohm lowers the ring by about 0.3 V, so that no VCE reaches 1.5 V at the fast corner} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l4 lab=IB}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=EB1}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l6 lab=VSS}
T {IB reference for the input tails} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R2 body=VSS w=1e-6 l=18.2e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 -30.0 0 1 {name=l7 lab=EB1}
C {lab_pin.sym} 840.0 30.0 0 1 {name=l8 lab=VSS}
T {0.24 V of degeneration} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l9 lab=ITUNE}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l10 lab=ITUNE}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l11 lab=EB2}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l12 lab=VSS}
T {ITUNE reference for the latch tails} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R3 body=VSS w=1e-6 l=20.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 -30.0 0 1 {name=l13 lab=EB2}
C {lab_pin.sym} 1680.0 30.0 0 1 {name=l14 lab=VSS}
T {0.26 V of degeneration, close to the input tails, so that VCC moves both tail currents alike} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q11 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l15 lab=PH0N}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l16 lab=PH3N}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l17 lab=EI0}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l18 lab=VSS}
T {input pair, one emitter at 0.5 mA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 260 0 0 {name=Q12 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l19 lab=PH0P}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l20 lab=PH3P}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l21 lab=EI0}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l22 lab=VSS}
T {input pair} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=Q13 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l23 lab=PH0N}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l24 lab=PH0P}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l25 lab=EL0}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l26 lab=VSS}
T {latch, its share of the stage current sets the delay} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 260 0 0 {name=Q14 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l27 lab=PH0P}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l28 lab=PH0N}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l29 lab=EL0}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l30 lab=VSS}
T {latch} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=Q15 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l31 lab=EI0}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l33 lab=TI0}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l34 lab=VSS}
T {input tail, 10 times IB} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R11 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l35 lab=TI0}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l36 lab=VSS}
T {input tail degeneration, 0.24 V} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 520 0 0 {name=Q16 Nx=6 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l37 lab=EL0}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l38 lab=ITUNE}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l39 lab=TL0}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l40 lab=VSS}
T {latch tail, six times ITUNE at the current density of its reference, so the ratio holds over temperature} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=R12 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 490.0 0 1 {name=l41 lab=TL0}
C {lab_pin.sym} 840.0 550.0 0 1 {name=l42 lab=VSS}
T {latch tail degeneration} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=R13 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 490.0 0 1 {name=l43 lab=TOP}
C {lab_pin.sym} 1260.0 550.0 0 1 {name=l44 lab=PH0N}
T {440 Ohm load, about 0.3 V swing. rppd, because rhigh would add a strong temperature coefficient} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R14 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 490.0 0 1 {name=l45 lab=TOP}
C {lab_pin.sym} 1680.0 550.0 0 1 {name=l46 lab=PH0P}
T {load} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C11 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 750.0 0 1 {name=l47 lab=PH0P}
C {lab_pin.sym} 0.0 810.0 0 1 {name=l48 lab=VSS}
T {fixed 14 fF, sets the band span with the bank} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 780 0 0 {name=C12 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 750.0 0 1 {name=l49 lab=PH0N}
C {lab_pin.sym} 420.0 810.0 0 1 {name=l50 lab=VSS}
T {fixed load} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=C13 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 750.0 0 1 {name=l51 lab=PH0P}
C {lab_pin.sym} 840.0 810.0 0 1 {name=l52 lab=K0P0}
T {band bit 0, 10 fF unit} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=M11 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l53 lab=K0P0}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l54 lab=SW0}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l56 lab=VSS}
T {bank switch, 4 um per unit. Its resistance follows the VCC-level gate, and a wide switch keeps that out of the frequency} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 780 0 0 {name=C14 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 750.0 0 1 {name=l57 lab=PH0N}
C {lab_pin.sym} 1680.0 810.0 0 1 {name=l58 lab=K0N0}
T {band bit 0} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l59 lab=K0N0}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l60 lab=SW0}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l62 lab=VSS}
T {bank switch} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=C15 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 1010.0 0 1 {name=l63 lab=PH0P}
C {lab_pin.sym} 420.0 1070.0 0 1 {name=l64 lab=K0P1}
T {band bit 1} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=M13 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l65 lab=K0P1}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l66 lab=SW1}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l68 lab=VSS}
T {bank switch} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=C16 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 1010.0 0 1 {name=l69 lab=PH0N}
C {lab_pin.sym} 1260.0 1070.0 0 1 {name=l70 lab=K0N1}
T {band bit 1} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=M14 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l71 lab=K0N1}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l72 lab=SW1}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l74 lab=VSS}
T {bank switch} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C17 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 1270.0 0 1 {name=l75 lab=PH0P}
C {lab_pin.sym} 0.0 1330.0 0 1 {name=l76 lab=K0P2}
T {band bit 2} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=M15 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l77 lab=K0P2}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l78 lab=SW2}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l80 lab=VSS}
T {bank switch} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=C18 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 1270.0 0 1 {name=l81 lab=PH0N}
C {lab_pin.sym} 840.0 1330.0 0 1 {name=l82 lab=K0N2}
T {band bit 2} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=M16 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1270.0 0 1 {name=l83 lab=K0N2}
C {lab_pin.sym} 1240.0 1300.0 0 0 {name=l84 lab=SW2}
C {lab_pin.sym} 1280.0 1330.0 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1280.0 1300.0 0 1 {name=l86 lab=VSS}
T {bank switch} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1270.0 0 1 {name=l87 lab=PH0P}
C {lab_pin.sym} 1680.0 1330.0 0 1 {name=l88 lab=VSS}
T {wire estimate, about 80 um of Metal2 to the next stage, buffer and bank} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1530.0 0 1 {name=l89 lab=PH0N}
C {lab_pin.sym} 0.0 1590.0 0 1 {name=l90 lab=VSS}
T {wire estimate} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1560 0 0 {name=Q21 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 1530.0 0 1 {name=l91 lab=PH1N}
C {lab_pin.sym} 400.0 1560.0 0 0 {name=l92 lab=PH0P}
C {lab_pin.sym} 440.0 1590.0 0 1 {name=l93 lab=EI1}
C {lab_pin.sym} 440.0 1560.0 0 1 {name=l94 lab=VSS}
T {input pair} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1560 0 0 {name=Q22 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 1530.0 0 1 {name=l95 lab=PH1P}
C {lab_pin.sym} 820.0 1560.0 0 0 {name=l96 lab=PH0N}
C {lab_pin.sym} 860.0 1590.0 0 1 {name=l97 lab=EI1}
C {lab_pin.sym} 860.0 1560.0 0 1 {name=l98 lab=VSS}
T {input pair} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1560 0 0 {name=Q23 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 1530.0 0 1 {name=l99 lab=PH1N}
C {lab_pin.sym} 1240.0 1560.0 0 0 {name=l100 lab=PH1P}
C {lab_pin.sym} 1280.0 1590.0 0 1 {name=l101 lab=EL1}
C {lab_pin.sym} 1280.0 1560.0 0 1 {name=l102 lab=VSS}
T {latch} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1560 0 0 {name=Q24 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 1530.0 0 1 {name=l103 lab=PH1P}
C {lab_pin.sym} 1660.0 1560.0 0 0 {name=l104 lab=PH1N}
C {lab_pin.sym} 1700.0 1590.0 0 1 {name=l105 lab=EL1}
C {lab_pin.sym} 1700.0 1560.0 0 1 {name=l106 lab=VSS}
T {latch} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q25 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1790.0 0 1 {name=l107 lab=EI1}
C {lab_pin.sym} -20.0 1820.0 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 20.0 1850.0 0 1 {name=l109 lab=TI1}
C {lab_pin.sym} 20.0 1820.0 0 1 {name=l110 lab=VSS}
T {input tail} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=R21 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 1790.0 0 1 {name=l111 lab=TI1}
C {lab_pin.sym} 420.0 1850.0 0 1 {name=l112 lab=VSS}
T {degeneration} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1820 0 0 {name=Q26 Nx=6 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 1790.0 0 1 {name=l113 lab=EL1}
C {lab_pin.sym} 820.0 1820.0 0 0 {name=l114 lab=ITUNE}
C {lab_pin.sym} 860.0 1850.0 0 1 {name=l115 lab=TL1}
C {lab_pin.sym} 860.0 1820.0 0 1 {name=l116 lab=VSS}
T {latch tail} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1820 0 0 {name=R22 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1790.0 0 1 {name=l117 lab=TL1}
C {lab_pin.sym} 1260.0 1850.0 0 1 {name=l118 lab=VSS}
T {degeneration} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1820 0 0 {name=R23 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 1790.0 0 1 {name=l119 lab=TOP}
C {lab_pin.sym} 1680.0 1850.0 0 1 {name=l120 lab=PH1N}
T {load} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R24 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 2050.0 0 1 {name=l121 lab=TOP}
C {lab_pin.sym} 0.0 2110.0 0 1 {name=l122 lab=PH1P}
T {load} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2080 0 0 {name=C21 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 2050.0 0 1 {name=l123 lab=PH1P}
C {lab_pin.sym} 420.0 2110.0 0 1 {name=l124 lab=VSS}
T {fixed load} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2080 0 0 {name=C22 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 2050.0 0 1 {name=l125 lab=PH1N}
C {lab_pin.sym} 840.0 2110.0 0 1 {name=l126 lab=VSS}
T {fixed load} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2080 0 0 {name=C23 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 2050.0 0 1 {name=l127 lab=PH1P}
C {lab_pin.sym} 1260.0 2110.0 0 1 {name=l128 lab=K1P0}
T {band bit 0} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2080 0 0 {name=M21 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2050.0 0 1 {name=l129 lab=K1P0}
C {lab_pin.sym} 1660.0 2080.0 0 0 {name=l130 lab=SW0}
C {lab_pin.sym} 1700.0 2110.0 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1700.0 2080.0 0 1 {name=l132 lab=VSS}
T {bank switch} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=C24 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 2310.0 0 1 {name=l133 lab=PH1N}
C {lab_pin.sym} 0.0 2370.0 0 1 {name=l134 lab=K1N0}
T {band bit 0} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2340 0 0 {name=M22 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 2310.0 0 1 {name=l135 lab=K1N0}
C {lab_pin.sym} 400.0 2340.0 0 0 {name=l136 lab=SW0}
C {lab_pin.sym} 440.0 2370.0 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 440.0 2340.0 0 1 {name=l138 lab=VSS}
T {bank switch} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2340 0 0 {name=C25 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 2310.0 0 1 {name=l139 lab=PH1P}
C {lab_pin.sym} 840.0 2370.0 0 1 {name=l140 lab=K1P1}
T {band bit 1} 880 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2340 0 0 {name=M23 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 2310.0 0 1 {name=l141 lab=K1P1}
C {lab_pin.sym} 1240.0 2340.0 0 0 {name=l142 lab=SW1}
C {lab_pin.sym} 1280.0 2370.0 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1280.0 2340.0 0 1 {name=l144 lab=VSS}
T {bank switch} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2340 0 0 {name=C26 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 2310.0 0 1 {name=l145 lab=PH1N}
C {lab_pin.sym} 1680.0 2370.0 0 1 {name=l146 lab=K1N1}
T {band bit 1} 1720 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=M24 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 2570.0 0 1 {name=l147 lab=K1N1}
C {lab_pin.sym} -20.0 2600.0 0 0 {name=l148 lab=SW1}
C {lab_pin.sym} 20.0 2630.0 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 20.0 2600.0 0 1 {name=l150 lab=VSS}
T {bank switch} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C27 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 2570.0 0 1 {name=l151 lab=PH1P}
C {lab_pin.sym} 420.0 2630.0 0 1 {name=l152 lab=K1P2}
T {band bit 2} 460 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=M25 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 2570.0 0 1 {name=l153 lab=K1P2}
C {lab_pin.sym} 820.0 2600.0 0 0 {name=l154 lab=SW2}
C {lab_pin.sym} 860.0 2630.0 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860.0 2600.0 0 1 {name=l156 lab=VSS}
T {bank switch} 880 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2600 0 0 {name=C28 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 2570.0 0 1 {name=l157 lab=PH1N}
C {lab_pin.sym} 1260.0 2630.0 0 1 {name=l158 lab=K1N2}
T {band bit 2} 1300 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2600 0 0 {name=M26 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2570.0 0 1 {name=l159 lab=K1N2}
C {lab_pin.sym} 1660.0 2600.0 0 0 {name=l160 lab=SW2}
C {lab_pin.sym} 1700.0 2630.0 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1700.0 2600.0 0 1 {name=l162 lab=VSS}
T {bank switch} 1720 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 2830.0 0 1 {name=l163 lab=PH1P}
C {lab_pin.sym} 0.0 2890.0 0 1 {name=l164 lab=VSS}
T {wire estimate} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2860 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 2830.0 0 1 {name=l165 lab=PH1N}
C {lab_pin.sym} 420.0 2890.0 0 1 {name=l166 lab=VSS}
T {wire estimate} 460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2860 0 0 {name=Q31 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 2830.0 0 1 {name=l167 lab=PH2N}
C {lab_pin.sym} 820.0 2860.0 0 0 {name=l168 lab=PH1P}
C {lab_pin.sym} 860.0 2890.0 0 1 {name=l169 lab=EI2}
C {lab_pin.sym} 860.0 2860.0 0 1 {name=l170 lab=VSS}
T {input pair} 880 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 2860 0 0 {name=Q32 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 2830.0 0 1 {name=l171 lab=PH2P}
C {lab_pin.sym} 1240.0 2860.0 0 0 {name=l172 lab=PH1N}
C {lab_pin.sym} 1280.0 2890.0 0 1 {name=l173 lab=EI2}
C {lab_pin.sym} 1280.0 2860.0 0 1 {name=l174 lab=VSS}
T {input pair} 1300 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2860 0 0 {name=Q33 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 2830.0 0 1 {name=l175 lab=PH2N}
C {lab_pin.sym} 1660.0 2860.0 0 0 {name=l176 lab=PH2P}
C {lab_pin.sym} 1700.0 2890.0 0 1 {name=l177 lab=EL2}
C {lab_pin.sym} 1700.0 2860.0 0 1 {name=l178 lab=VSS}
T {latch} 1720 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3120 0 0 {name=Q34 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 3090.0 0 1 {name=l179 lab=PH2P}
C {lab_pin.sym} -20.0 3120.0 0 0 {name=l180 lab=PH2N}
C {lab_pin.sym} 20.0 3150.0 0 1 {name=l181 lab=EL2}
C {lab_pin.sym} 20.0 3120.0 0 1 {name=l182 lab=VSS}
T {latch} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 3120 0 0 {name=Q35 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 3090.0 0 1 {name=l183 lab=EI2}
C {lab_pin.sym} 400.0 3120.0 0 0 {name=l184 lab=IB}
C {lab_pin.sym} 440.0 3150.0 0 1 {name=l185 lab=TI2}
C {lab_pin.sym} 440.0 3120.0 0 1 {name=l186 lab=VSS}
T {input tail} 460 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3120 0 0 {name=R31 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 3090.0 0 1 {name=l187 lab=TI2}
C {lab_pin.sym} 840.0 3150.0 0 1 {name=l188 lab=VSS}
T {degeneration} 880 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 3120 0 0 {name=Q36 Nx=6 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 3090.0 0 1 {name=l189 lab=EL2}
C {lab_pin.sym} 1240.0 3120.0 0 0 {name=l190 lab=ITUNE}
C {lab_pin.sym} 1280.0 3150.0 0 1 {name=l191 lab=TL2}
C {lab_pin.sym} 1280.0 3120.0 0 1 {name=l192 lab=VSS}
T {latch tail} 1300 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3120 0 0 {name=R32 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 3090.0 0 1 {name=l193 lab=TL2}
C {lab_pin.sym} 1680.0 3150.0 0 1 {name=l194 lab=VSS}
T {degeneration} 1720 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=R33 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 3350.0 0 1 {name=l195 lab=TOP}
C {lab_pin.sym} 0.0 3410.0 0 1 {name=l196 lab=PH2N}
T {load} 40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3380 0 0 {name=R34 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 3350.0 0 1 {name=l197 lab=TOP}
C {lab_pin.sym} 420.0 3410.0 0 1 {name=l198 lab=PH2P}
T {load} 460 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3380 0 0 {name=C31 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 3350.0 0 1 {name=l199 lab=PH2P}
C {lab_pin.sym} 840.0 3410.0 0 1 {name=l200 lab=VSS}
T {fixed load} 880 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3380 0 0 {name=C32 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 3350.0 0 1 {name=l201 lab=PH2N}
C {lab_pin.sym} 1260.0 3410.0 0 1 {name=l202 lab=VSS}
T {fixed load} 1300 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3380 0 0 {name=C33 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 3350.0 0 1 {name=l203 lab=PH2P}
C {lab_pin.sym} 1680.0 3410.0 0 1 {name=l204 lab=K2P0}
T {band bit 0} 1720 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=M31 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 3610.0 0 1 {name=l205 lab=K2P0}
C {lab_pin.sym} -20.0 3640.0 0 0 {name=l206 lab=SW0}
C {lab_pin.sym} 20.0 3670.0 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20.0 3640.0 0 1 {name=l208 lab=VSS}
T {bank switch} 40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3640 0 0 {name=C34 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 3610.0 0 1 {name=l209 lab=PH2N}
C {lab_pin.sym} 420.0 3670.0 0 1 {name=l210 lab=K2N0}
T {band bit 0} 460 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3640 0 0 {name=M32 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 3610.0 0 1 {name=l211 lab=K2N0}
C {lab_pin.sym} 820.0 3640.0 0 0 {name=l212 lab=SW0}
C {lab_pin.sym} 860.0 3670.0 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 860.0 3640.0 0 1 {name=l214 lab=VSS}
T {bank switch} 880 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3640 0 0 {name=C35 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 3610.0 0 1 {name=l215 lab=PH2P}
C {lab_pin.sym} 1260.0 3670.0 0 1 {name=l216 lab=K2P1}
T {band bit 1} 1300 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3640 0 0 {name=M33 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 3610.0 0 1 {name=l217 lab=K2P1}
C {lab_pin.sym} 1660.0 3640.0 0 0 {name=l218 lab=SW1}
C {lab_pin.sym} 1700.0 3670.0 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1700.0 3640.0 0 1 {name=l220 lab=VSS}
T {bank switch} 1720 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=C36 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 3870.0 0 1 {name=l221 lab=PH2N}
C {lab_pin.sym} 0.0 3930.0 0 1 {name=l222 lab=K2N1}
T {band bit 1} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3900 0 0 {name=M34 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 3870.0 0 1 {name=l223 lab=K2N1}
C {lab_pin.sym} 400.0 3900.0 0 0 {name=l224 lab=SW1}
C {lab_pin.sym} 440.0 3930.0 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 440.0 3900.0 0 1 {name=l226 lab=VSS}
T {bank switch} 460 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3900 0 0 {name=C37 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 3870.0 0 1 {name=l227 lab=PH2P}
C {lab_pin.sym} 840.0 3930.0 0 1 {name=l228 lab=K2P2}
T {band bit 2} 880 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3900 0 0 {name=M35 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 3870.0 0 1 {name=l229 lab=K2P2}
C {lab_pin.sym} 1240.0 3900.0 0 0 {name=l230 lab=SW2}
C {lab_pin.sym} 1280.0 3930.0 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1280.0 3900.0 0 1 {name=l232 lab=VSS}
T {bank switch} 1300 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3900 0 0 {name=C38 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 3870.0 0 1 {name=l233 lab=PH2N}
C {lab_pin.sym} 1680.0 3930.0 0 1 {name=l234 lab=K2N2}
T {band bit 2} 1720 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=M36 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 4130.0 0 1 {name=l235 lab=K2N2}
C {lab_pin.sym} -20.0 4160.0 0 0 {name=l236 lab=SW2}
C {lab_pin.sym} 20.0 4190.0 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 20.0 4160.0 0 1 {name=l238 lab=VSS}
T {bank switch} 40 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4160 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 4130.0 0 1 {name=l239 lab=PH2P}
C {lab_pin.sym} 420.0 4190.0 0 1 {name=l240 lab=VSS}
T {wire estimate} 460 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4160 0 0 {name=CW6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 4130.0 0 1 {name=l241 lab=PH2N}
C {lab_pin.sym} 840.0 4190.0 0 1 {name=l242 lab=VSS}
T {wire estimate} 880 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 4160 0 0 {name=Q41 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 4130.0 0 1 {name=l243 lab=PH3N}
C {lab_pin.sym} 1240.0 4160.0 0 0 {name=l244 lab=PH2P}
C {lab_pin.sym} 1280.0 4190.0 0 1 {name=l245 lab=EI3}
C {lab_pin.sym} 1280.0 4160.0 0 1 {name=l246 lab=VSS}
T {input pair} 1300 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 4160 0 0 {name=Q42 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 4130.0 0 1 {name=l247 lab=PH3P}
C {lab_pin.sym} 1660.0 4160.0 0 0 {name=l248 lab=PH2N}
C {lab_pin.sym} 1700.0 4190.0 0 1 {name=l249 lab=EI3}
C {lab_pin.sym} 1700.0 4160.0 0 1 {name=l250 lab=VSS}
T {input pair} 1720 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 4420 0 0 {name=Q43 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 4390.0 0 1 {name=l251 lab=PH3N}
C {lab_pin.sym} -20.0 4420.0 0 0 {name=l252 lab=PH3P}
C {lab_pin.sym} 20.0 4450.0 0 1 {name=l253 lab=EL3}
C {lab_pin.sym} 20.0 4420.0 0 1 {name=l254 lab=VSS}
T {latch} 40 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 4420 0 0 {name=Q44 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 4390.0 0 1 {name=l255 lab=PH3P}
C {lab_pin.sym} 400.0 4420.0 0 0 {name=l256 lab=PH3N}
C {lab_pin.sym} 440.0 4450.0 0 1 {name=l257 lab=EL3}
C {lab_pin.sym} 440.0 4420.0 0 1 {name=l258 lab=VSS}
T {latch} 460 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 4420 0 0 {name=Q45 Nx=4 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 4390.0 0 1 {name=l259 lab=EI3}
C {lab_pin.sym} 820.0 4420.0 0 0 {name=l260 lab=IB}
C {lab_pin.sym} 860.0 4450.0 0 1 {name=l261 lab=TI3}
C {lab_pin.sym} 860.0 4420.0 0 1 {name=l262 lab=VSS}
T {input tail} 880 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4420 0 0 {name=R41 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 4390.0 0 1 {name=l263 lab=TI3}
C {lab_pin.sym} 1260.0 4450.0 0 1 {name=l264 lab=VSS}
T {degeneration} 1300 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 4420 0 0 {name=Q46 Nx=6 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 4390.0 0 1 {name=l265 lab=EL3}
C {lab_pin.sym} 1660.0 4420.0 0 0 {name=l266 lab=ITUNE}
C {lab_pin.sym} 1700.0 4450.0 0 1 {name=l267 lab=TL3}
C {lab_pin.sym} 1700.0 4420.0 0 1 {name=l268 lab=VSS}
T {latch tail} 1720 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4680 0 0 {name=R42 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 4650.0 0 1 {name=l269 lab=TL3}
C {lab_pin.sym} 0.0 4710.0 0 1 {name=l270 lab=VSS}
T {degeneration} 40 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 4680 0 0 {name=R43 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 4650.0 0 1 {name=l271 lab=TOP}
C {lab_pin.sym} 420.0 4710.0 0 1 {name=l272 lab=PH3N}
T {load} 460 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4680 0 0 {name=R44 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 4650.0 0 1 {name=l273 lab=TOP}
C {lab_pin.sym} 840.0 4710.0 0 1 {name=l274 lab=PH3P}
T {load} 880 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 4680 0 0 {name=C41 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 4650.0 0 1 {name=l275 lab=PH3P}
C {lab_pin.sym} 1260.0 4710.0 0 1 {name=l276 lab=VSS}
T {fixed load} 1300 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 4680 0 0 {name=C42 w=3e-6 l=3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 4650.0 0 1 {name=l277 lab=PH3N}
C {lab_pin.sym} 1680.0 4710.0 0 1 {name=l278 lab=VSS}
T {fixed load} 1720 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4940 0 0 {name=C43 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 4910.0 0 1 {name=l279 lab=PH3P}
C {lab_pin.sym} 0.0 4970.0 0 1 {name=l280 lab=K3P0}
T {band bit 0} 40 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4940 0 0 {name=M41 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 4910.0 0 1 {name=l281 lab=K3P0}
C {lab_pin.sym} 400.0 4940.0 0 0 {name=l282 lab=SW0}
C {lab_pin.sym} 440.0 4970.0 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 440.0 4940.0 0 1 {name=l284 lab=VSS}
T {bank switch} 460 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 4940 0 0 {name=C44 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 4910.0 0 1 {name=l285 lab=PH3N}
C {lab_pin.sym} 840.0 4970.0 0 1 {name=l286 lab=K3N0}
T {band bit 0} 880 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4940 0 0 {name=M42 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 4910.0 0 1 {name=l287 lab=K3N0}
C {lab_pin.sym} 1240.0 4940.0 0 0 {name=l288 lab=SW0}
C {lab_pin.sym} 1280.0 4970.0 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 1280.0 4940.0 0 1 {name=l290 lab=VSS}
T {bank switch} 1300 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 4940 0 0 {name=C45 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 4910.0 0 1 {name=l291 lab=PH3P}
C {lab_pin.sym} 1680.0 4970.0 0 1 {name=l292 lab=K3P1}
T {band bit 1} 1720 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5200 0 0 {name=M43 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5170.0 0 1 {name=l293 lab=K3P1}
C {lab_pin.sym} -20.0 5200.0 0 0 {name=l294 lab=SW1}
C {lab_pin.sym} 20.0 5230.0 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 20.0 5200.0 0 1 {name=l296 lab=VSS}
T {bank switch} 40 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 5200 0 0 {name=C46 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 5170.0 0 1 {name=l297 lab=PH3N}
C {lab_pin.sym} 420.0 5230.0 0 1 {name=l298 lab=K3N1}
T {band bit 1} 460 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5200 0 0 {name=M44 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 5170.0 0 1 {name=l299 lab=K3N1}
C {lab_pin.sym} 820.0 5200.0 0 0 {name=l300 lab=SW1}
C {lab_pin.sym} 860.0 5230.0 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 860.0 5200.0 0 1 {name=l302 lab=VSS}
T {bank switch} 880 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 5200 0 0 {name=C47 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 5170.0 0 1 {name=l303 lab=PH3P}
C {lab_pin.sym} 1260.0 5230.0 0 1 {name=l304 lab=K3P2}
T {band bit 2} 1300 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5200 0 0 {name=M45 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5170.0 0 1 {name=l305 lab=K3P2}
C {lab_pin.sym} 1660.0 5200.0 0 0 {name=l306 lab=SW2}
C {lab_pin.sym} 1700.0 5230.0 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1700.0 5200.0 0 1 {name=l308 lab=VSS}
T {bank switch} 1720 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5460 0 0 {name=C48 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 5430.0 0 1 {name=l309 lab=PH3N}
C {lab_pin.sym} 0.0 5490.0 0 1 {name=l310 lab=K3N2}
T {band bit 2} 40 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5460 0 0 {name=M46 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 5430.0 0 1 {name=l311 lab=K3N2}
C {lab_pin.sym} 400.0 5460.0 0 0 {name=l312 lab=SW2}
C {lab_pin.sym} 440.0 5490.0 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 440.0 5460.0 0 1 {name=l314 lab=VSS}
T {bank switch} 460 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 5460 0 0 {name=CW7 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 5430.0 0 1 {name=l315 lab=PH3P}
C {lab_pin.sym} 840.0 5490.0 0 1 {name=l316 lab=VSS}
T {wire estimate} 880 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 5460 0 0 {name=CW8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 5430.0 0 1 {name=l317 lab=PH3N}
C {lab_pin.sym} 1260.0 5490.0 0 1 {name=l318 lab=VSS}
T {wire estimate} 1300 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 5460 0 0 {name=M1 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5490.0 0 1 {name=l319 lab=SW0}
C {lab_pin.sym} 1660.0 5460.0 0 0 {name=l320 lab=VDD}
C {lab_pin.sym} 1700.0 5430.0 0 1 {name=l321 lab=VCC}
C {lab_pin.sym} 1700.0 5460.0 0 1 {name=l322 lab=VCC}
T {weak pull-up to VCC, a few uA while B0 is high} 1720 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5720 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5690.0 0 1 {name=l323 lab=SW0}
C {lab_pin.sym} -20.0 5720.0 0 0 {name=l324 lab=B0}
C {lab_pin.sym} 20.0 5750.0 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 20.0 5720.0 0 1 {name=l326 lab=VSS}
T {level shifter, B0 high removes the capacitors} 40 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5720 0 0 {name=M3 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 5750.0 0 1 {name=l327 lab=SW1}
C {lab_pin.sym} 400.0 5720.0 0 0 {name=l328 lab=VDD}
C {lab_pin.sym} 440.0 5690.0 0 1 {name=l329 lab=VCC}
C {lab_pin.sym} 440.0 5720.0 0 1 {name=l330 lab=VCC}
T {weak pull-up} 460 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5720 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 5690.0 0 1 {name=l331 lab=SW1}
C {lab_pin.sym} 820.0 5720.0 0 0 {name=l332 lab=B1}
C {lab_pin.sym} 860.0 5750.0 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 860.0 5720.0 0 1 {name=l334 lab=VSS}
T {level shifter} 880 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5720 0 0 {name=M5 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 5750.0 0 1 {name=l335 lab=SW2}
C {lab_pin.sym} 1240.0 5720.0 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 1280.0 5690.0 0 1 {name=l337 lab=VCC}
C {lab_pin.sym} 1280.0 5720.0 0 1 {name=l338 lab=VCC}
T {weak pull-up} 1300 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5720 0 0 {name=M6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5690.0 0 1 {name=l339 lab=SW2}
C {lab_pin.sym} 1660.0 5720.0 0 0 {name=l340 lab=B2}
C {lab_pin.sym} 1700.0 5750.0 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 1700.0 5720.0 0 1 {name=l342 lab=VSS}
T {level shifter} 1720 5650 0 0 0.2 0.2 {}
