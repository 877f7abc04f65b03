v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=MO2}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=MO3}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=MO4}
C {opin.sym} -560 -80 0 0 {name=p4 lab=P2}
C {opin.sym} -560 -40 0 0 {name=p5 lab=P2B}
C {opin.sym} -560 0 0 0 {name=p6 lab=P3}
C {opin.sym} -560 40 0 0 {name=p7 lab=P3B}
C {iopin.sym} -560 80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -560 120 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=MO4B}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=MO4}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {P2 is cell 4 MO until cell 3 MO rises} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=MO4B}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=MO4}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VDD}
T {twice the n width for equal edges} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l9 lab=MO3B}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=MO3}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VSS}
T {inverted MO3 for the NAND} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l13 lab=MO3B}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=MO3}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VDD}
T {twice the n width for equal edges} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l17 lab=MO4}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l19 lab=MO4T}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l20 lab=VSS}
T {pass gate in place of an inverter, so both gates see their inputs at the same time} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l21 lab=MO4}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l23 lab=MO4T}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l24 lab=VDD}
T {pass gate, p half} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l25 lab=MO3}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l27 lab=MO3T}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l28 lab=VSS}
T {pass gate for the NOR} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M8 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l29 lab=MO3}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l31 lab=MO3T}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l32 lab=VDD}
T {p side widened for a faster rising edge} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M9 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l34 lab=MO4B}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l36 lab=VSS}
T {NOR, X2 is P2 before the output stage} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M10 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l37 lab=X2}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l38 lab=MO3T}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l40 lab=VSS}
T {NOR, second pull-down} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M11 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l41 lab=X2}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l42 lab=MO4B}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l43 lab=N1}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l44 lab=VDD}
T {series pair, wide so that P2B keeps pace with P2} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M12 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l46 lab=MO3T}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l48 lab=VDD}
T {series pair, wide so that P2B keeps pace with P2} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 490.0 0 1 {name=l49 lab=X2B}
C {lab_pin.sym} 820.0 520.0 0 0 {name=l50 lab=MO4T}
C {lab_pin.sym} 860.0 550.0 0 1 {name=l51 lab=N2}
C {lab_pin.sym} 860.0 520.0 0 1 {name=l52 lab=VSS}
T {NAND, X2B is P2B before the output stage} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l53 lab=N2}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l54 lab=MO3B}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l56 lab=VSS}
T {series pair, twice the width} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l57 lab=X2B}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l58 lab=MO4T}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l60 lab=VDD}
T {NAND pull-up} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l61 lab=X2B}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l62 lab=MO3B}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l64 lab=VDD}
T {NAND pull-up} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 750.0 0 1 {name=l65 lab=P2}
C {lab_pin.sym} 400.0 780.0 0 0 {name=l66 lab=X2B}
C {lab_pin.sym} 440.0 810.0 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440.0 780.0 0 1 {name=l68 lab=VSS}
T {output stages cross over, so P2 follows X2B} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M18 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l69 lab=P2}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l70 lab=X2B}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l72 lab=VDD}
T {2.5 times the n width keeps the edges equal when hot} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M19 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l73 lab=P2B}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l74 lab=X2}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l76 lab=VSS}
T {drives the R2 switch gates} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M20 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 810.0 0 1 {name=l77 lab=P2B}
C {lab_pin.sym} 1660.0 780.0 0 0 {name=l78 lab=X2}
C {lab_pin.sym} 1700.0 750.0 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1700.0 780.0 0 1 {name=l80 lab=VDD}
T {as the P2 output stage} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l81 lab=N3}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l82 lab=MO2}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l84 lab=VSS}
T {P3 is cell 2 MO, two VCO periods} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M22 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1070.0 0 1 {name=l85 lab=N3}
C {lab_pin.sym} 400.0 1040.0 0 0 {name=l86 lab=MO2}
C {lab_pin.sym} 440.0 1010.0 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 440.0 1040.0 0 1 {name=l88 lab=VDD}
T {strong pull-up trims the P3 width back towards two VCO periods} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M23 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l89 lab=P3}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l90 lab=N3}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l92 lab=VSS}
T {drives the R3 switch gates} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=M24 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1070.0 0 1 {name=l93 lab=P3}
C {lab_pin.sym} 1240.0 1040.0 0 0 {name=l94 lab=N3}
C {lab_pin.sym} 1280.0 1010.0 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1280.0 1040.0 0 1 {name=l96 lab=VDD}
T {2.5 times the n width keeps the edges equal when hot} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l97 lab=MO2}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l99 lab=N4}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l100 lab=VSS}
T {pass gate matches the inverter delay} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M26 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l101 lab=MO2}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l103 lab=N4}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l104 lab=VDD}
T {p side 2.5 times the n side, so both edges pass alike} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l105 lab=P3B}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l106 lab=N4}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l108 lab=VSS}
T {drives the R3 switch gates} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M28 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1330.0 0 1 {name=l109 lab=P3B}
C {lab_pin.sym} 820.0 1300.0 0 0 {name=l110 lab=N4}
C {lab_pin.sym} 860.0 1270.0 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 860.0 1300.0 0 1 {name=l112 lab=VDD}
T {as the P3 output stage} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=CW1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1270.0 0 1 {name=l113 lab=P2}
C {lab_pin.sym} 1260.0 1330.0 0 1 {name=l114 lab=VSS}
T {wire estimate, about 25 um of Metal2 to the filter} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1270.0 0 1 {name=l115 lab=P2B}
C {lab_pin.sym} 1680.0 1330.0 0 1 {name=l116 lab=VSS}
T {wire estimate, about 25 um of Metal2 to the filter} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1530.0 0 1 {name=l117 lab=P3}
C {lab_pin.sym} 0.0 1590.0 0 1 {name=l118 lab=VSS}
T {wire estimate, about 25 um of Metal2 to the filter} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=CW4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1530.0 0 1 {name=l119 lab=P3B}
C {lab_pin.sym} 420.0 1590.0 0 1 {name=l120 lab=VSS}
T {wire estimate, about 25 um of Metal2 to the filter} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=CW5 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1530.0 0 1 {name=l121 lab=X2}
C {lab_pin.sym} 840.0 1590.0 0 1 {name=l122 lab=VSS}
T {wire estimate, about 8 um} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=CW6 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1530.0 0 1 {name=l123 lab=X2B}
C {lab_pin.sym} 1260.0 1590.0 0 1 {name=l124 lab=VSS}
T {wire estimate, about 8 um} 1300 1490 0 0 0.2 0.2 {}
