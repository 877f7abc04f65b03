v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_tspc (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=MI}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=P}
C {opin.sym} -560 -80 0 0 {name=p4 lab=MO}
C {opin.sym} -560 -40 0 0 {name=p5 lab=O}
C {iopin.sym} -560 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=QAB}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VDD}
T {flop A, NAND of QAB and QSB} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MA2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=QSB}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VDD}
T {parallel pair, sized for the A1 rise} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=XA}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l11 lab=A1}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VDD}
T {clock switch, wide to charge XA in half a period} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MA4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l13 lab=XA}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=QAB}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l15 lab=A2}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VSS}
T {series pair, 0.6u each} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MA5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l17 lab=A2}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 lab=QSB}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l20 lab=VSS}
T {series pair, 0.6u each} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MA6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l21 lab=YA}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l24 lab=VDD}
T {precharge, half of the discharge path} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MA7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l25 lab=YA}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l26 lab=XA}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l27 lab=A3}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l28 lab=VSS}
T {fast discharge keeps the third-stage glitch short} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MA8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l29 lab=A3}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l32 lab=VSS}
T {same as the XA device} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MA9 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l33 lab=QAB}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l34 lab=YA}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l36 lab=VDD}
T {pulls QAB up against the O driver gate} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MA10 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l37 lab=QAB}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l39 lab=A4}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l40 lab=VSS}
T {series pair with the YA device} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MA11 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l41 lab=A4}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l42 lab=YA}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l44 lab=VSS}
T {series pair with the clock device} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l45 lab=S1}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l46 lab=O}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l48 lab=VDD}
T {flop S, swallow flag from O, MI and P} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 550.0 0 1 {name=l49 lab=S1}
C {lab_pin.sym} 820.0 520.0 0 0 {name=l50 lab=MI}
C {lab_pin.sym} 860.0 490.0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 860.0 520.0 0 1 {name=l52 lab=VDD}
T {parallel triple, minimum useful width} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l53 lab=S1}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l54 lab=P}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l56 lab=VDD}
T {P is static} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l57 lab=XS}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l60 lab=VDD}
T {clock switch, as in flop A} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS5 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l61 lab=XS}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l62 lab=O}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l63 lab=S2}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l64 lab=VSS}
T {three in series, widened to 0.8u} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MS6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 750.0 0 1 {name=l65 lab=S2}
C {lab_pin.sym} 400.0 780.0 0 0 {name=l66 lab=MI}
C {lab_pin.sym} 440.0 810.0 0 1 {name=l67 lab=S3}
C {lab_pin.sym} 440.0 780.0 0 1 {name=l68 lab=VSS}
T {three in series} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MS7 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l69 lab=S3}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l70 lab=P}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l72 lab=VSS}
T {three in series} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MS8 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l73 lab=YS}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l76 lab=VDD}
T {precharge, as in flop A} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MS9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 750.0 0 1 {name=l77 lab=YS}
C {lab_pin.sym} 1660.0 780.0 0 0 {name=l78 lab=XS}
C {lab_pin.sym} 1700.0 810.0 0 1 {name=l79 lab=S4}
C {lab_pin.sym} 1700.0 780.0 0 1 {name=l80 lab=VSS}
T {discharge, as in flop A} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l81 lab=S4}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l84 lab=VSS}
T {as in flop A} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MS11 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1070.0 0 1 {name=l85 lab=QSB}
C {lab_pin.sym} 400.0 1040.0 0 0 {name=l86 lab=YS}
C {lab_pin.sym} 440.0 1010.0 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 440.0 1040.0 0 1 {name=l88 lab=VDD}
T {as in flop A} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MS12 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l89 lab=QSB}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l91 lab=S5}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l92 lab=VSS}
T {as in flop A} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MS13 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1010.0 0 1 {name=l93 lab=S5}
C {lab_pin.sym} 1240.0 1040.0 0 0 {name=l94 lab=YS}
C {lab_pin.sym} 1280.0 1070.0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1280.0 1040.0 0 1 {name=l96 lab=VSS}
T {as in flop A} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l97 lab=CKB}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l100 lab=VSS}
T {local inverted clock for flop M} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MC2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l101 lab=CKB}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l102 lab=CK}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l104 lab=VDD}
T {twice the n width for equal edges} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MM1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l105 lab=M1}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l106 lab=MI}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l108 lab=VDD}
T {flop M on the falling clock edge, so the MI of the previous cell settles one and a half of its clock periods before that cell reads it} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MM2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1330.0 0 1 {name=l109 lab=M1}
C {lab_pin.sym} 820.0 1300.0 0 0 {name=l110 lab=O}
C {lab_pin.sym} 860.0 1270.0 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 860.0 1300.0 0 1 {name=l112 lab=VDD}
T {parallel pair} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MM3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1330.0 0 1 {name=l113 lab=XM}
C {lab_pin.sym} 1240.0 1300.0 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 1280.0 1270.0 0 1 {name=l115 lab=M1}
C {lab_pin.sym} 1280.0 1300.0 0 1 {name=l116 lab=VDD}
T {clock switch, as in flop A} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MM4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1270.0 0 1 {name=l117 lab=XM}
C {lab_pin.sym} 1660.0 1300.0 0 0 {name=l118 lab=MI}
C {lab_pin.sym} 1700.0 1330.0 0 1 {name=l119 lab=M2}
C {lab_pin.sym} 1700.0 1300.0 0 1 {name=l120 lab=VSS}
T {series pair} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MM5 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l121 lab=M2}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l122 lab=O}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l124 lab=VSS}
T {series pair} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MM6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1590.0 0 1 {name=l125 lab=YM}
C {lab_pin.sym} 400.0 1560.0 0 0 {name=l126 lab=CKB}
C {lab_pin.sym} 440.0 1530.0 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 440.0 1560.0 0 1 {name=l128 lab=VDD}
T {precharge, as in flop A} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MM7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1530.0 0 1 {name=l129 lab=YM}
C {lab_pin.sym} 820.0 1560.0 0 0 {name=l130 lab=XM}
C {lab_pin.sym} 860.0 1590.0 0 1 {name=l131 lab=M3}
C {lab_pin.sym} 860.0 1560.0 0 1 {name=l132 lab=VSS}
T {discharge, as in flop A} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MM8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1530.0 0 1 {name=l133 lab=M3}
C {lab_pin.sym} 1240.0 1560.0 0 0 {name=l134 lab=CKB}
C {lab_pin.sym} 1280.0 1590.0 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280.0 1560.0 0 1 {name=l136 lab=VSS}
T {as in flop A} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MM9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1590.0 0 1 {name=l137 lab=QMB}
C {lab_pin.sym} 1660.0 1560.0 0 0 {name=l138 lab=YM}
C {lab_pin.sym} 1700.0 1530.0 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1700.0 1560.0 0 1 {name=l140 lab=VDD}
T {wider than in flop A, because the MO path sets the delay of the loop back to cell 2} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MM10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1790.0 0 1 {name=l141 lab=QMB}
C {lab_pin.sym} -20.0 1820.0 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} 20.0 1850.0 0 1 {name=l143 lab=M4}
C {lab_pin.sym} 20.0 1820.0 0 1 {name=l144 lab=VSS}
T {widened with XMM9} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MM11 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1790.0 0 1 {name=l145 lab=M4}
C {lab_pin.sym} 400.0 1820.0 0 0 {name=l146 lab=YM}
C {lab_pin.sym} 440.0 1850.0 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 440.0 1820.0 0 1 {name=l148 lab=VSS}
T {widened with XMM9} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MO1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1790.0 0 1 {name=l149 lab=O}
C {lab_pin.sym} 820.0 1820.0 0 0 {name=l150 lab=QAB}
C {lab_pin.sym} 860.0 1850.0 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 860.0 1820.0 0 1 {name=l152 lab=VSS}
T {O drives the next cell clock, about 20 fF} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=MO2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1850.0 0 1 {name=l153 lab=O}
C {lab_pin.sym} 1240.0 1820.0 0 0 {name=l154 lab=QAB}
C {lab_pin.sym} 1280.0 1790.0 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1280.0 1820.0 0 1 {name=l156 lab=VDD}
T {twice the n width for equal edges} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MO3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1790.0 0 1 {name=l157 lab=MO}
C {lab_pin.sym} 1660.0 1820.0 0 0 {name=l158 lab=QMB}
C {lab_pin.sym} 1700.0 1850.0 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1700.0 1820.0 0 1 {name=l160 lab=VSS}
T {MO drives the converter or cell 3, the pulse logic and the DIV flop, about 140 fF in the bench} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MO4 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 2110.0 0 1 {name=l161 lab=MO}
C {lab_pin.sym} -20.0 2080.0 0 0 {name=l162 lab=QMB}
C {lab_pin.sym} 20.0 2050.0 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20.0 2080.0 0 1 {name=l164 lab=VDD}
T {twice the n width for equal edges} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 2050.0 0 1 {name=l165 lab=CK}
C {lab_pin.sym} 420.0 2110.0 0 1 {name=l166 lab=VSS}
T {wire estimate, clock spine to seven gates, about 15 um} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=CW2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 2050.0 0 1 {name=l167 lab=CKB}
C {lab_pin.sym} 840.0 2110.0 0 1 {name=l168 lab=VSS}
T {wire estimate, about 8 um} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=CW3 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 2050.0 0 1 {name=l169 lab=QAB}
C {lab_pin.sym} 1260.0 2110.0 0 1 {name=l170 lab=VSS}
T {wire estimate, about 8 um} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=CW4 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 2050.0 0 1 {name=l171 lab=QSB}
C {lab_pin.sym} 1680.0 2110.0 0 1 {name=l172 lab=VSS}
T {wire estimate, about 8 um} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CW5 C=1.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 2310.0 0 1 {name=l173 lab=O}
C {lab_pin.sym} 0.0 2370.0 0 1 {name=l174 lab=VSS}
T {wire estimate inside the cell, about 10 um} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2340 0 0 {name=CW6 C=1.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 2310.0 0 1 {name=l175 lab=MO}
C {lab_pin.sym} 420.0 2370.0 0 1 {name=l176 lab=VSS}
T {wire estimate inside the cell, about 10 um} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2340 0 0 {name=CW7 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 2310.0 0 1 {name=l177 lab=YA}
C {lab_pin.sym} 840.0 2370.0 0 1 {name=l178 lab=VSS}
T {wire estimate, dynamic node} 880 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=CW8 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 2310.0 0 1 {name=l179 lab=YS}
C {lab_pin.sym} 1260.0 2370.0 0 1 {name=l180 lab=VSS}
T {wire estimate, dynamic node} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=CW9 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 2310.0 0 1 {name=l181 lab=YM}
C {lab_pin.sym} 1680.0 2370.0 0 1 {name=l182 lab=VSS}
T {wire estimate, dynamic node} 1720 2270 0 0 0.2 0.2 {}
