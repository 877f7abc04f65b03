v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_tspc} -620 -460 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=CK}
C {ipin.sym} -620 -400 0 0 {name=p2 lab=MI}
C {ipin.sym} -620 -370 0 0 {name=p3 lab=P}
C {opin.sym} 4680 -120 0 0 {name=p4 lab=MO}
C {opin.sym} 1300 -120 0 0 {name=p5 lab=O}
C {iopin.sym} -620 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -620 -310 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -220 -60 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, clock
spine to seven
gates, about 15 um} -340 -10 0 0 0.2 0.2 {}
N -300 -120 -220 -120 {lab=CK}
N -220 -120 -140 -120 {lab=CK}
N -220 -120 -220 -90 {lab=CK}
N -220 -30 -220 -10 {lab=VSS}
C {lab_pin.sym} -220 -10 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -120 0 1 {name=l2 sig_type=std_logic lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flop A, NAND of QAB
and QSB} -40 -386 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=QAB}
N 20 -330 20 -350 {lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 0 {name=MA2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pair, sized
for the A1 rise} 180 -386 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -300 0 0 {name=l5 sig_type=std_logic lab=QSB}
N 240 -330 240 -350 {lab=VDD}
C {lab_pin.sym} 240 -350 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -180 0 0 {name=MA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch, wide
to charge XA in half
a period} 170 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 90 -180 0 0 {name=l7 sig_type=std_logic lab=CK}
N 20 -240 130 -240 {lab=A1}
N 130 -240 240 -240 {lab=A1}
N 20 -270 20 -240 {lab=A1}
N 240 -270 240 -240 {lab=A1}
N 130 -240 130 -210 {lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -60 0 0 {name=MA4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, 0.6u
each} 170 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 90 -60 0 0 {name=l8 sig_type=std_logic lab=QAB}
N 130 -150 130 -90 {lab=XA}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 60 0 0 {name=MA5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, 0.6u
each} 170 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 90 60 0 0 {name=l9 sig_type=std_logic lab=QSB}
N 130 -30 130 30 {lab=A2}
N 130 90 130 110 {lab=VSS}
C {lab_pin.sym} 130 110 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 130 -120 460 -120 {lab=XA}
N 460 -120 460 -60 {lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=MA6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, half of
the discharge path} 580 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=MA7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast discharge keeps
the third-stage
glitch short} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MA8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the XA
device} 580 90 0 0 0.2 0.2 {}
N 460 -60 500 -60 {lab=XA}
N 540 -150 540 -120 {lab=YA}
N 540 -120 540 -90 {lab=YA}
N 540 -30 540 30 {lab=A3}
C {lab_pin.sym} 500 60 0 0 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 500 -180 0 0 {name=l12 sig_type=std_logic lab=CK}
N 540 -210 540 -230 {lab=VDD}
C {lab_pin.sym} 540 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 540 90 540 110 {lab=VSS}
C {lab_pin.sym} 540 110 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 -60 0 0 {name=CW7 C=0.5f model=cparasitic spiceprefix=X}
T {wire estimate,
dynamic node} 680 -20 0 0 0.2 0.2 {}
N 540 -120 660 -120 {lab=YA}
N 660 -120 760 -120 {lab=YA}
N 660 -120 660 -90 {lab=YA}
N 660 -30 660 -10 {lab=VSS}
C {lab_pin.sym} 660 -10 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -180 0 0 {name=MA9 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls QAB up against
the O driver gate} 880 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 0 {name=MA10 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair with the
YA device} 880 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 60 0 0 {name=MA11 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair with the
clock device} 880 90 0 0 0.2 0.2 {}
N 760 -120 760 -180 {lab=YA}
N 760 -180 800 -180 {lab=YA}
N 760 -120 760 60 {lab=YA}
N 760 60 800 60 {lab=YA}
N 840 -150 840 -120 {lab=QAB}
N 840 -120 840 -90 {lab=QAB}
N 840 -30 840 30 {lab=A4}
C {lab_pin.sym} 800 -60 0 0 {name=l16 sig_type=std_logic lab=CK}
N 840 -210 840 -230 {lab=VDD}
C {lab_pin.sym} 840 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 840 90 840 110 {lab=VSS}
C {lab_pin.sym} 840 110 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 840 -120 940 -120 {lab=QAB}
C {sg13g2_pr/cap_cpara.sym} 960 -60 0 0 {name=CW3 C=1f model=cparasitic spiceprefix=X}
T {wire estimate, about
8 um} 980 -20 0 0 0.2 0.2 {}
N 940 -120 960 -120 {lab=QAB}
N 960 -120 1060 -120 {lab=QAB}
N 960 -120 960 -90 {lab=QAB}
N 960 -30 960 -10 {lab=VSS}
C {lab_pin.sym} 960 -10 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 960 -120 960 -170 {lab=QAB}
C {lab_pin.sym} 960 -170 0 1 {name=l20 sig_type=std_logic lab=QAB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -180 0 0 {name=MO2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width
for equal edges} 1180 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -60 0 0 {name=MO1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {O drives the next
cell clock, about 20
fF} 1180 -30 0 0 0.2 0.2 {}
N 1100 -180 1060 -180 {lab=QAB}
N 1060 -180 1060 -120 {lab=QAB}
N 1100 -60 1060 -60 {lab=QAB}
N 1060 -60 1060 -120 {lab=QAB}
N 1140 -150 1140 -120 {lab=O}
N 1140 -120 1140 -90 {lab=O}
N 1140 -210 1140 -230 {lab=VDD}
C {lab_pin.sym} 1140 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1140 -30 1140 -10 {lab=VSS}
C {lab_pin.sym} 1140 -10 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 -60 0 0 {name=CW5 C=1.5f model=cparasitic spiceprefix=X}
T {wire estimate inside
the cell, about 10
um} 1240 -20 0 0 0.2 0.2 {}
N 1140 -120 1220 -120 {lab=O}
N 1220 -120 1300 -120 {lab=O}
N 1220 -120 1220 -90 {lab=O}
N 1220 -30 1220 -10 {lab=VSS}
C {lab_pin.sym} 1220 -10 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flop S, swallow flag
from O, MI and P} 1560 -386 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -300 0 0 {name=l24 sig_type=std_logic lab=O}
N 1620 -330 1620 -350 {lab=VDD}
C {lab_pin.sym} 1620 -350 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -300 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel triple,
minimum useful width} 1780 -386 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -300 0 0 {name=l26 sig_type=std_logic lab=MI}
N 1840 -330 1840 -350 {lab=VDD}
C {lab_pin.sym} 1840 -350 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -300 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P is static} 2000 -374 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -300 0 0 {name=l28 sig_type=std_logic lab=P}
N 2060 -330 2060 -350 {lab=VDD}
C {lab_pin.sym} 2060 -350 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -180 0 0 {name=MS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch, as in
flop A} 1880 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -180 0 0 {name=l30 sig_type=std_logic lab=CK}
N 1620 -240 1840 -240 {lab=S1}
N 1840 -240 2060 -240 {lab=S1}
N 1620 -270 1620 -240 {lab=S1}
N 1840 -270 1840 -240 {lab=S1}
N 2060 -270 2060 -240 {lab=S1}
N 1840 -240 1840 -210 {lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -60 0 0 {name=MS5 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series,
widened to 0.8u} 1880 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -60 0 0 {name=l31 sig_type=std_logic lab=O}
N 1840 -150 1840 -90 {lab=XS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 0 {name=MS6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 1880 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 60 0 0 {name=l32 sig_type=std_logic lab=MI}
N 1840 -30 1840 30 {lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 180 0 0 {name=MS7 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 1880 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 180 0 0 {name=l33 sig_type=std_logic lab=P}
N 1840 90 1840 150 {lab=S3}
N 1840 210 1840 230 {lab=VSS}
C {lab_pin.sym} 1840 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1840 -120 2280 -120 {lab=XS}
N 2280 -120 2280 -60 {lab=XS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -180 0 0 {name=MS8 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, as in
flop A} 2400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -60 0 0 {name=MS9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharge, as in
flop A} 2400 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 60 0 0 {name=MS10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as in flop A} 2400 90 0 0 0.2 0.2 {}
N 2280 -60 2320 -60 {lab=XS}
N 2360 -150 2360 -120 {lab=YS}
N 2360 -120 2360 -90 {lab=YS}
N 2360 -30 2360 30 {lab=S4}
C {lab_pin.sym} 2320 60 0 0 {name=l35 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2320 -180 0 0 {name=l36 sig_type=std_logic lab=CK}
N 2360 -210 2360 -230 {lab=VDD}
C {lab_pin.sym} 2360 -230 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 2360 90 2360 110 {lab=VSS}
C {lab_pin.sym} 2360 110 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2480 -60 0 0 {name=CW8 C=0.5f model=cparasitic spiceprefix=X}
T {wire estimate,
dynamic node} 2500 -20 0 0 0.2 0.2 {}
N 2360 -120 2480 -120 {lab=YS}
N 2480 -120 2580 -120 {lab=YS}
N 2480 -120 2480 -90 {lab=YS}
N 2480 -30 2480 -10 {lab=VSS}
C {lab_pin.sym} 2480 -10 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -180 0 0 {name=MS11 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as in flop A} 2700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -60 0 0 {name=MS12 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as in flop A} 2700 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 60 0 0 {name=MS13 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as in flop A} 2700 90 0 0 0.2 0.2 {}
N 2580 -120 2580 -180 {lab=YS}
N 2580 -180 2620 -180 {lab=YS}
N 2580 -120 2580 60 {lab=YS}
N 2580 60 2620 60 {lab=YS}
N 2660 -150 2660 -120 {lab=QSB}
N 2660 -120 2660 -90 {lab=QSB}
N 2660 -30 2660 30 {lab=S5}
C {lab_pin.sym} 2620 -60 0 0 {name=l40 sig_type=std_logic lab=CK}
N 2660 -210 2660 -230 {lab=VDD}
C {lab_pin.sym} 2660 -230 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 2660 90 2660 110 {lab=VSS}
C {lab_pin.sym} 2660 110 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2660 -120 2760 -120 {lab=QSB}
C {sg13g2_pr/cap_cpara.sym} 2780 -60 0 0 {name=CW4 C=1f model=cparasitic spiceprefix=X}
T {wire estimate, about
8 um} 2800 -20 0 0 0.2 0.2 {}
N 2760 -120 2780 -120 {lab=QSB}
N 2780 -120 2780 -90 {lab=QSB}
N 2780 -30 2780 -10 {lab=VSS}
C {lab_pin.sym} 2780 -10 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -120 0 1 {name=l44 sig_type=std_logic lab=QSB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -180 0 0 {name=MC2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width
for equal edges} 3160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -60 0 0 {name=MC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {local inverted clock
for flop M} 3160 -30 0 0 0.2 0.2 {}
N 3080 -180 3040 -180 {lab=CK}
N 3040 -180 3040 -120 {lab=CK}
N 3080 -60 3040 -60 {lab=CK}
N 3040 -60 3040 -120 {lab=CK}
N 3000 -120 3040 -120 {lab=CK}
N 3120 -150 3120 -120 {lab=CKB}
N 3120 -120 3120 -90 {lab=CKB}
N 3120 -210 3120 -230 {lab=VDD}
C {lab_pin.sym} 3120 -230 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 3120 -30 3120 -10 {lab=VSS}
C {lab_pin.sym} 3120 -10 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3000 -120 0 0 {name=l47 sig_type=std_logic lab=CK}
C {sg13g2_pr/cap_cpara.sym} 3200 -60 0 0 {name=CW2 C=1f model=cparasitic spiceprefix=X}
T {wire estimate, about
8 um} 3220 -20 0 0 0.2 0.2 {}
N 3120 -120 3200 -120 {lab=CKB}
N 3200 -120 3280 -120 {lab=CKB}
N 3200 -120 3200 -90 {lab=CKB}
N 3200 -30 3200 -10 {lab=VSS}
C {lab_pin.sym} 3200 -10 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -120 0 1 {name=l49 sig_type=std_logic lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MM1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flop M on the
falling clock edge,
so the MI of the
previous cell
settles one and a
half of its clock
periods before that
cell reads it} 3460 -458 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 -300 0 0 {name=l50 sig_type=std_logic lab=MI}
N 3520 -330 3520 -350 {lab=VDD}
C {lab_pin.sym} 3520 -350 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -300 0 0 {name=MM2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pair} 3680 -374 0 0 0.2 0.2 {}
C {lab_pin.sym} 3700 -300 0 0 {name=l52 sig_type=std_logic lab=O}
N 3740 -330 3740 -350 {lab=VDD}
C {lab_pin.sym} 3740 -350 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3610 -180 0 0 {name=MM3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch, as in
flop A} 3670 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3590 -180 0 0 {name=l54 sig_type=std_logic lab=CKB}
N 3520 -240 3630 -240 {lab=M1}
N 3630 -240 3740 -240 {lab=M1}
N 3520 -270 3520 -240 {lab=M1}
N 3740 -270 3740 -240 {lab=M1}
N 3630 -240 3630 -210 {lab=M1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 -60 0 0 {name=MM4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 3670 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3590 -60 0 0 {name=l55 sig_type=std_logic lab=MI}
N 3630 -150 3630 -90 {lab=XM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3610 60 0 0 {name=MM5 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 3670 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3590 60 0 0 {name=l56 sig_type=std_logic lab=O}
N 3630 -30 3630 30 {lab=M2}
N 3630 90 3630 110 {lab=VSS}
C {lab_pin.sym} 3630 110 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 3630 -120 3960 -120 {lab=XM}
N 3960 -120 3960 -60 {lab=XM}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -180 0 0 {name=MM6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, as in
flop A} 4080 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -60 0 0 {name=MM7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharge, as in
flop A} 4080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 60 0 0 {name=MM8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as in flop A} 4080 90 0 0 0.2 0.2 {}
N 3960 -60 4000 -60 {lab=XM}
N 4040 -150 4040 -120 {lab=YM}
N 4040 -120 4040 -90 {lab=YM}
N 4040 -30 4040 30 {lab=M3}
C {lab_pin.sym} 4000 60 0 0 {name=l58 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 4000 -180 0 0 {name=l59 sig_type=std_logic lab=CKB}
N 4040 -210 4040 -230 {lab=VDD}
C {lab_pin.sym} 4040 -230 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 4040 90 4040 110 {lab=VSS}
C {lab_pin.sym} 4040 110 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4160 -60 0 0 {name=CW9 C=0.5f model=cparasitic spiceprefix=X}
T {wire estimate,
dynamic node} 4180 -20 0 0 0.2 0.2 {}
N 4040 -120 4160 -120 {lab=YM}
N 4160 -120 4260 -120 {lab=YM}
N 4160 -120 4160 -90 {lab=YM}
N 4160 -30 4160 -10 {lab=VSS}
C {lab_pin.sym} 4160 -10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -180 0 0 {name=MM9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wider than in flop
A, because the MO
path sets the delay
of the loop back to
cell 2} 4380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -60 0 0 {name=MM10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {widened with MM9} 4380 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 60 0 0 {name=MM11 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {widened with MM9} 4380 90 0 0 0.2 0.2 {}
N 4260 -120 4260 -180 {lab=YM}
N 4260 -180 4300 -180 {lab=YM}
N 4260 -120 4260 60 {lab=YM}
N 4260 60 4300 60 {lab=YM}
N 4340 -150 4340 -120 {lab=QMB}
N 4340 -120 4340 -90 {lab=QMB}
N 4340 -30 4340 30 {lab=M4}
C {lab_pin.sym} 4300 -60 0 0 {name=l63 sig_type=std_logic lab=CKB}
N 4340 -210 4340 -230 {lab=VDD}
C {lab_pin.sym} 4340 -230 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 4340 90 4340 110 {lab=VSS}
C {lab_pin.sym} 4340 110 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 4340 -120 4440 -120 {lab=QMB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -180 0 0 {name=MO4 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width
for equal edges} 4560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -60 0 0 {name=MO3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MO drives the
converter or cell 3,
the pulse logic and
the DIV flop, about
140 fF in the bench} 4560 -30 0 0 0.2 0.2 {}
N 4480 -180 4440 -180 {lab=QMB}
N 4440 -180 4440 -120 {lab=QMB}
N 4480 -60 4440 -60 {lab=QMB}
N 4440 -60 4440 -120 {lab=QMB}
N 4520 -150 4520 -120 {lab=MO}
N 4520 -120 4520 -90 {lab=MO}
N 4520 -210 4520 -230 {lab=VDD}
C {lab_pin.sym} 4520 -230 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 4520 -30 4520 -10 {lab=VSS}
C {lab_pin.sym} 4520 -10 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -60 0 0 {name=CW6 C=1.5f model=cparasitic spiceprefix=X}
T {wire estimate inside
the cell, about 10
um} 4620 -20 0 0 0.2 0.2 {}
N 4520 -120 4600 -120 {lab=MO}
N 4600 -120 4680 -120 {lab=MO}
N 4600 -120 4600 -90 {lab=MO}
N 4600 -30 4600 -10 {lab=VSS}
C {lab_pin.sym} 4600 -10 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 20 -300 20 -330 {lab=VDD}
N 240 -300 240 -330 {lab=VDD}
C {lab_pin.sym} 130 -180 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -60 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 130 60 130 90 {lab=VSS}
N 540 -180 540 -210 {lab=VDD}
C {lab_pin.sym} 540 -60 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 540 60 540 90 {lab=VSS}
N 840 -180 840 -210 {lab=VDD}
C {lab_pin.sym} 840 -60 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 840 60 840 90 {lab=VSS}
N 1620 -300 1620 -330 {lab=VDD}
N 1840 -300 1840 -330 {lab=VDD}
N 2060 -300 2060 -330 {lab=VDD}
C {lab_pin.sym} 1840 -180 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -60 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 60 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1840 180 1840 210 {lab=VSS}
N 2360 -180 2360 -210 {lab=VDD}
C {lab_pin.sym} 2360 -60 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 2360 60 2360 90 {lab=VSS}
N 2660 -180 2660 -210 {lab=VDD}
C {lab_pin.sym} 2660 -60 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 2660 60 2660 90 {lab=VSS}
N 3120 -60 3120 -30 {lab=VSS}
N 3120 -180 3120 -210 {lab=VDD}
N 3520 -300 3520 -330 {lab=VDD}
N 3740 -300 3740 -330 {lab=VDD}
C {lab_pin.sym} 3630 -180 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3630 -60 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 3630 60 3630 90 {lab=VSS}
N 4040 -180 4040 -210 {lab=VDD}
C {lab_pin.sym} 4040 -60 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 4040 60 4040 90 {lab=VSS}
N 4340 -180 4340 -210 {lab=VDD}
C {lab_pin.sym} 4340 -60 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 4340 60 4340 90 {lab=VSS}
N 1140 -60 1140 -30 {lab=VSS}
N 1140 -180 1140 -210 {lab=VDD}
N 4520 -60 4520 -30 {lab=VSS}
N 4520 -180 4520 -210 {lab=VDD}
C {lab_wire.sym} 4340 -120 0 0 {name=l82 sig_type=std_logic lab=QMB}
C {lab_wire.sym} 3520 -240 0 0 {name=l83 sig_type=std_logic lab=M1}
C {lab_wire.sym} 3630 -30 0 0 {name=l84 sig_type=std_logic lab=M2}
C {lab_wire.sym} 4040 -30 0 0 {name=l85 sig_type=std_logic lab=M3}
C {lab_wire.sym} 4340 30 0 0 {name=l86 sig_type=std_logic lab=M4}
C {lab_wire.sym} 1620 -240 0 0 {name=l87 sig_type=std_logic lab=S1}
C {lab_wire.sym} 1840 30 0 0 {name=l88 sig_type=std_logic lab=S2}
C {lab_wire.sym} 1840 90 0 0 {name=l89 sig_type=std_logic lab=S3}
C {lab_wire.sym} 2360 30 0 0 {name=l90 sig_type=std_logic lab=S4}
C {lab_wire.sym} 2660 30 0 0 {name=l91 sig_type=std_logic lab=S5}
C {lab_wire.sym} 130 -120 0 0 {name=l92 sig_type=std_logic lab=XA}
C {lab_wire.sym} 130 -90 0 0 {name=l93 sig_type=std_logic lab=XA}
C {lab_wire.sym} 540 -120 0 0 {name=l94 sig_type=std_logic lab=YA}
C {lab_wire.sym} 3630 -120 0 0 {name=l95 sig_type=std_logic lab=XM}
C {lab_wire.sym} 3630 -90 0 0 {name=l96 sig_type=std_logic lab=XM}
C {lab_wire.sym} 1840 -120 0 0 {name=l97 sig_type=std_logic lab=XS}
C {lab_wire.sym} 1840 -150 0 0 {name=l98 sig_type=std_logic lab=XS}
C {lab_wire.sym} 4040 -120 0 0 {name=l99 sig_type=std_logic lab=YM}
C {lab_wire.sym} 2360 -120 0 0 {name=l100 sig_type=std_logic lab=YS}
C {lab_wire.sym} 130 -240 0 0 {name=l101 sig_type=std_logic lab=A1}
C {lab_wire.sym} 130 -30 0 0 {name=l102 sig_type=std_logic lab=A2}
C {lab_wire.sym} 540 30 0 0 {name=l103 sig_type=std_logic lab=A3}
C {lab_wire.sym} 840 -30 0 0 {name=l104 sig_type=std_logic lab=A4}
