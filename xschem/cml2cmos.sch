v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=INN}
C {opin.sym} -560 -120 0 0 {name=p3 lab=OUT}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=IB}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=VCC}
C {iopin.sym} -560 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 40 0 0 {name=p7 lab=VSS}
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
T {0.15 V degeneration, the reference for the sinks} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=QFP1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l11 lab=ip1}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l12 lab=VSS}
T {first follower} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RFP1 body=VSS w=0.5e-6 l=58.82e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 -30.0 0 1 {name=l13 lab=ip1}
C {lab_pin.sym} 1680.0 30.0 0 1 {name=l14 lab=VSS}
T {about 0.05 mA} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QFP2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l16 lab=ip1}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l17 lab=ip2}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l18 lab=VSS}
T {second follower, collector on VDD to stay under the VCE limit} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RFP2 body=VSS w=0.5e-6 l=25.33e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l19 lab=ip2}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l20 lab=VSS}
T {about 0.05 mA} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=QFN1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l23 lab=in1}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l24 lab=VSS}
T {first follower} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RFN1 body=VSS w=0.5e-6 l=58.82e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l25 lab=in1}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l26 lab=VSS}
T {about 0.05 mA} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=QFN2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l28 lab=in1}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l29 lab=in2}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l30 lab=VSS}
T {second follower, collector on VDD to stay under the VCE limit} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RFN2 body=VSS w=0.5e-6 l=25.33e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l31 lab=in2}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l32 lab=VSS}
T {about 0.05 mA} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 520 0 0 {name=QPB Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l35 lab=rpb}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l36 lab=VSS}
T {50 uA into the PMOS bias diode} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RPB body=VSS w=0.5e-6 l=5.52e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 490.0 0 1 {name=l37 lab=rpb}
C {lab_pin.sym} 840.0 550.0 0 1 {name=l38 lab=VSS}
T {degeneration sets 50 uA from the mirror} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MPB w=5e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l39 lab=pb}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l42 lab=VCC}
T {bias diode for the tail} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MPT w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l43 lab=ps}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l46 lab=VCC}
T {0.2 mA tail} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPA w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l47 lab=sa}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l48 lab=ip2}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l49 lab=ps}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l50 lab=VCC}
T {PMOS pair steers the tail down into the VDD domain} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MPB2 w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 810.0 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 400.0 780.0 0 0 {name=l52 lab=in2}
C {lab_pin.sym} 440.0 750.0 0 1 {name=l53 lab=ps}
C {lab_pin.sym} 440.0 780.0 0 1 {name=l54 lab=VCC}
T {PMOS pair steers the tail down into the VDD domain} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MNA w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l55 lab=sa}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l56 lab=sa}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l58 lab=VSS}
T {diode holds sa near 0.5 V, safe for thin oxide} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MNB w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l60 lab=sb}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l62 lab=VSS}
T {diode holds sb near 0.5 V, safe for thin oxide} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MNZ w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 750.0 0 1 {name=l63 lab=z}
C {lab_pin.sym} 1660.0 780.0 0 0 {name=l64 lab=sa}
C {lab_pin.sym} 1700.0 810.0 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1700.0 780.0 0 1 {name=l66 lab=VSS}
T {pulls z down with the INN side current} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNC w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l67 lab=pc}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l68 lab=sb}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l70 lab=VSS}
T {copies the INP side current} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPC w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1070.0 0 1 {name=l71 lab=pc}
C {lab_pin.sym} 400.0 1040.0 0 0 {name=l72 lab=pc}
C {lab_pin.sym} 440.0 1010.0 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 440.0 1040.0 0 1 {name=l74 lab=VDD}
T {PMOS diode} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MPZ w=2.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l75 lab=z}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l76 lab=pc}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l78 lab=VDD}
T {pushes z up, 15 percent wider than its diode so that both edges of z come equally late} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M2N w=1.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1010.0 0 1 {name=l79 lab=y}
C {lab_pin.sym} 1240.0 1040.0 0 0 {name=l80 lab=z}
C {lab_pin.sym} 1280.0 1070.0 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1280.0 1040.0 0 1 {name=l82 lab=VSS}
T {taper} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M2P w=3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l83 lab=y}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l84 lab=z}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l86 lab=VDD}
T {taper} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M3N w=5e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l88 lab=y}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l90 lab=VSS}
T {drives 100 fF} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M3P w=10e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l92 lab=y}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l94 lab=VDD}
T {drives 100 fF} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1270.0 0 1 {name=l95 lab=ip2}
C {lab_pin.sym} 840.0 1330.0 0 1 {name=l96 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1270.0 0 1 {name=l97 lab=in2}
C {lab_pin.sym} 1260.0 1330.0 0 1 {name=l98 lab=VSS}
T {wire estimate, about 20 um of Metal2} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1270.0 0 1 {name=l99 lab=ps}
C {lab_pin.sym} 1680.0 1330.0 0 1 {name=l100 lab=VSS}
T {wire estimate, about 15 um of Metal2} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1530.0 0 1 {name=l101 lab=sa}
C {lab_pin.sym} 0.0 1590.0 0 1 {name=l102 lab=VSS}
T {wire estimate, about 25 um of Metal2} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=CW5 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1530.0 0 1 {name=l103 lab=sb}
C {lab_pin.sym} 420.0 1590.0 0 1 {name=l104 lab=VSS}
T {wire estimate, about 25 um of Metal2} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=CW6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1530.0 0 1 {name=l105 lab=z}
C {lab_pin.sym} 840.0 1590.0 0 1 {name=l106 lab=VSS}
T {wire estimate, about 15 um of Metal1} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1530.0 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 1260.0 1590.0 0 1 {name=l108 lab=VSS}
T {wire estimate, about 35 um of Metal2} 1300 1490 0 0 0.2 0.2 {}
