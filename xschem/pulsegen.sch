v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} 1550 -120 0 0 {name=p1 lab=MO2}
C {ipin.sym} -200 600 0 0 {name=p2 lab=MO3}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=MO4}
C {opin.sym} 1200 200 0 0 {name=p4 lab=P2}
C {opin.sym} 1200 -120 0 0 {name=p5 lab=P2B}
C {opin.sym} 2150 -120 0 0 {name=p6 lab=P3}
C {opin.sym} 2150 120 0 0 {name=p7 lab=P3B}
C {iopin.sym} -400 -400 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p9 lab=VSS}
N -200 -120 -100 -120 {lab=MO4}
N -100 -120 -60 -120 {lab=MO4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width
for equal edges} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P2 is cell 4 MO
until cell 3 MO
rises} 60 -50 0 0 0.2 0.2 {}
N -20 -180 -60 -180 {lab=MO4}
N -60 -180 -60 -120 {lab=MO4}
N -20 -60 -60 -60 {lab=MO4}
N -60 -60 -60 -120 {lab=MO4}
N 20 -150 20 -120 {lab=MO4B}
N 20 -120 20 -90 {lab=MO4B}
N 20 -210 20 -230 {lab=VDD}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -30 20 -10 {lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -120 140 -120 {lab=MO4B}
C {lab_pin.sym} 140 -120 0 1 {name=l3 sig_type=std_logic lab=MO4B}
N -100 -120 -100 120 {lab=MO4}
N -100 120 20 120 {lab=MO4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass gate, p half} 100 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate in place
of an inverter, so
both gates see their
inputs at the same
time} 100 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 90 20 120 {lab=MO4}
N 20 120 20 150 {lab=MO4}
N 20 30 80 30 {lab=MO4T}
N 80 30 80 120 {lab=MO4T}
N 80 120 80 210 {lab=MO4T}
N 80 210 20 210 {lab=MO4T}
N 80 120 180 120 {lab=MO4T}
C {lab_pin.sym} 180 120 0 1 {name=l6 sig_type=std_logic lab=MO4T}
N -200 600 -100 600 {lab=MO3}
N -100 600 -60 600 {lab=MO3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width
for equal edges} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverted MO3 for the
NAND} 60 670 0 0 0.2 0.2 {}
N -20 540 -60 540 {lab=MO3}
N -60 540 -60 600 {lab=MO3}
N -20 660 -60 660 {lab=MO3}
N -60 660 -60 600 {lab=MO3}
N 20 570 20 600 {lab=MO3B}
N 20 600 20 630 {lab=MO3B}
N 20 510 20 490 {lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 690 20 710 {lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 600 140 600 {lab=MO3B}
C {lab_pin.sym} 140 600 0 1 {name=l9 sig_type=std_logic lab=MO3B}
N -100 600 -100 840 {lab=MO3}
N -100 840 20 840 {lab=MO3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M8 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p side widened for a
faster rising edge} 100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate for the
NOR} 100 920 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 780 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 20 810 20 840 {lab=MO3}
N 20 840 20 870 {lab=MO3}
N 20 750 80 750 {lab=MO3T}
N 80 750 80 840 {lab=MO3T}
N 80 840 80 930 {lab=MO3T}
N 80 930 20 930 {lab=MO3T}
N 80 840 180 840 {lab=MO3T}
C {lab_pin.sym} 180 840 0 1 {name=l12 sig_type=std_logic lab=MO3T}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M12 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, wide so
that P2B keeps pace
with P2} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=M11 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, wide so
that P2B keeps pace
with P2} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M9 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR, X2 is P2 before
the output stage} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M10 w=0.7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR, second
pull-down} 760 -50 0 0 0.2 0.2 {}
N 520 -330 520 -350 {lab=VDD}
C {lab_pin.sym} 520 -350 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 520 -270 520 -210 {lab=N1}
N 520 -150 520 -120 {lab=X2}
N 520 -120 520 -90 {lab=X2}
N 520 -120 720 -120 {lab=X2}
N 720 -120 720 -90 {lab=X2}
N 720 -120 820 -120 {lab=X2}
C {lab_pin.sym} 480 -300 0 0 {name=l14 sig_type=std_logic lab=MO3T}
C {lab_pin.sym} 480 -180 0 0 {name=l15 sig_type=std_logic lab=MO4B}
C {lab_pin.sym} 480 -60 0 0 {name=l16 sig_type=std_logic lab=MO4B}
C {lab_pin.sym} 680 -60 0 0 {name=l17 sig_type=std_logic lab=MO3T}
N 520 -30 520 -10 {lab=VSS}
C {lab_pin.sym} 520 -10 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 720 -30 720 -10 {lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 140 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND, X2B is P2B
before the output
stage} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, twice
the width} 560 390 0 0 0.2 0.2 {}
N 520 110 520 90 {lab=VDD}
C {lab_pin.sym} 520 90 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 720 110 720 90 {lab=VDD}
C {lab_pin.sym} 720 90 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 520 170 520 200 {lab=X2B}
N 520 200 520 230 {lab=X2B}
N 520 200 720 200 {lab=X2B}
N 720 200 720 170 {lab=X2B}
N 720 200 820 200 {lab=X2B}
N 520 290 520 350 {lab=N2}
N 520 410 520 430 {lab=VSS}
C {lab_pin.sym} 520 430 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 140 0 0 {name=l23 sig_type=std_logic lab=MO4T}
C {lab_pin.sym} 480 260 0 0 {name=l24 sig_type=std_logic lab=MO4T}
C {lab_pin.sym} 680 140 0 0 {name=l25 sig_type=std_logic lab=MO3B}
C {lab_pin.sym} 480 380 0 0 {name=l26 sig_type=std_logic lab=MO3B}
C {sg13g2_pr/cap_cpara.sym} 820 -60 0 0 {name=CW5 C=1f model=cparasitic spiceprefix=X}
T {wire estimate, about
8 um} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 260 0 0 {name=CW6 C=1f model=cparasitic spiceprefix=X}
T {wire estimate, about
8 um} 840 300 0 0 0.2 0.2 {}
N 820 -120 820 -90 {lab=X2}
N 820 -120 900 -120 {lab=X2}
N 900 -120 940 -120 {lab=X2}
N 820 200 820 230 {lab=X2B}
N 820 200 940 200 {lab=X2B}
N 820 -30 820 -10 {lab=VSS}
C {lab_pin.sym} 820 -10 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 820 290 820 310 {lab=VSS}
C {lab_pin.sym} 820 310 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=M20 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the P2 output
stage} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M19 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the R2 switch
gates} 1060 -50 0 0 0.2 0.2 {}
N 980 -180 940 -180 {lab=X2}
N 940 -180 940 -120 {lab=X2}
N 980 -60 940 -60 {lab=X2}
N 940 -60 940 -120 {lab=X2}
N 1020 -150 1020 -120 {lab=P2B}
N 1020 -120 1020 -90 {lab=P2B}
N 1020 -210 1020 -230 {lab=VDD}
C {lab_pin.sym} 1020 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1020 -30 1020 -10 {lab=VSS}
C {lab_pin.sym} 1020 -10 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M18 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 times the n
width keeps the
edges equal when hot} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stages cross
over, so P2 follows
X2B} 1060 270 0 0 0.2 0.2 {}
N 980 140 940 140 {lab=X2B}
N 940 140 940 200 {lab=X2B}
N 980 260 940 260 {lab=X2B}
N 940 260 940 200 {lab=X2B}
N 1020 170 1020 200 {lab=P2}
N 1020 200 1020 230 {lab=P2}
N 1020 110 1020 90 {lab=VDD}
C {lab_pin.sym} 1020 90 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1020 290 1020 310 {lab=VSS}
C {lab_pin.sym} 1020 310 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 -60 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2 to
the filter} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 260 0 0 {name=CW1 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2 to
the filter} 1140 300 0 0 0.2 0.2 {}
N 1020 -120 1120 -120 {lab=P2B}
N 1120 -120 1200 -120 {lab=P2B}
N 1120 -120 1120 -90 {lab=P2B}
N 1020 200 1120 200 {lab=P2}
N 1120 200 1200 200 {lab=P2}
N 1120 200 1120 230 {lab=P2}
N 1120 290 1120 310 {lab=VSS}
C {lab_pin.sym} 1120 310 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1120 -30 1120 -10 {lab=VSS}
C {lab_pin.sym} 1120 -10 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1550 -120 1650 -120 {lab=MO2}
N 1650 -120 1690 -120 {lab=MO2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -180 0 0 {name=M22 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong pull-up trims
the P3 width back
towards two VCO
periods} 1810 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -60 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P3 is cell 2 MO, two
VCO periods} 1810 -50 0 0 0.2 0.2 {}
N 1730 -180 1690 -180 {lab=MO2}
N 1690 -180 1690 -120 {lab=MO2}
N 1730 -60 1690 -60 {lab=MO2}
N 1690 -60 1690 -120 {lab=MO2}
N 1770 -150 1770 -120 {lab=N3}
N 1770 -120 1770 -90 {lab=N3}
N 1770 -210 1770 -230 {lab=VDD}
C {lab_pin.sym} 1770 -230 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1770 -30 1770 -10 {lab=VSS}
C {lab_pin.sym} 1770 -10 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1770 -120 1890 -120 {lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -180 0 0 {name=M24 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 times the n
width keeps the
edges equal when hot} 2010 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -60 0 0 {name=M23 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the R3 switch
gates} 2010 -50 0 0 0.2 0.2 {}
N 1930 -180 1890 -180 {lab=N3}
N 1890 -180 1890 -120 {lab=N3}
N 1930 -60 1890 -60 {lab=N3}
N 1890 -60 1890 -120 {lab=N3}
N 1970 -150 1970 -120 {lab=P3}
N 1970 -120 1970 -90 {lab=P3}
N 1970 -210 1970 -230 {lab=VDD}
C {lab_pin.sym} 1970 -230 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1970 -30 1970 -10 {lab=VSS}
C {lab_pin.sym} 1970 -10 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1650 -120 1650 120 {lab=MO2}
N 1650 120 1770 120 {lab=MO2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 60 0 0 {name=M26 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p side 2.5 times the
n side, so both
edges pass alike} 1850 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 180 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate matches
the inverter delay} 1850 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 60 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 180 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 1770 90 1770 120 {lab=MO2}
N 1770 120 1770 150 {lab=MO2}
N 1770 30 1830 30 {lab=N4}
N 1830 30 1830 120 {lab=N4}
N 1830 120 1830 210 {lab=N4}
N 1830 210 1770 210 {lab=N4}
N 1830 120 1890 120 {lab=N4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 60 0 0 {name=M28 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the P3 output
stage} 2010 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 180 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the R3 switch
gates} 2010 190 0 0 0.2 0.2 {}
N 1930 60 1890 60 {lab=N4}
N 1890 60 1890 120 {lab=N4}
N 1930 180 1890 180 {lab=N4}
N 1890 180 1890 120 {lab=N4}
N 1970 90 1970 120 {lab=P3B}
N 1970 120 1970 150 {lab=P3B}
N 1970 30 1970 10 {lab=VDD}
C {lab_pin.sym} 1970 10 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1970 210 1970 230 {lab=VSS}
C {lab_pin.sym} 1970 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2070 -60 0 0 {name=CW3 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2 to
the filter} 2090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2070 180 0 0 {name=CW4 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2 to
the filter} 2090 220 0 0 0.2 0.2 {}
N 1970 -120 2070 -120 {lab=P3}
N 2070 -120 2150 -120 {lab=P3}
N 2070 -120 2070 -90 {lab=P3}
N 1970 120 2070 120 {lab=P3B}
N 2070 120 2150 120 {lab=P3B}
N 2070 120 2070 150 {lab=P3B}
N 2070 -30 2070 -10 {lab=VSS}
C {lab_pin.sym} 2070 -10 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 2070 210 2070 230 {lab=VSS}
C {lab_pin.sym} 2070 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 20 -60 20 -30 {lab=VSS}
N 20 -180 20 -210 {lab=VDD}
N 20 660 20 690 {lab=VSS}
N 20 540 20 510 {lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 520 -60 520 -30 {lab=VSS}
N 720 -60 720 -30 {lab=VSS}
C {lab_pin.sym} 520 -180 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 520 -300 520 -330 {lab=VDD}
C {lab_pin.sym} 520 260 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 520 380 520 410 {lab=VSS}
N 520 140 520 110 {lab=VDD}
N 720 140 720 110 {lab=VDD}
N 1020 260 1020 290 {lab=VSS}
N 1020 140 1020 110 {lab=VDD}
N 1020 -60 1020 -30 {lab=VSS}
N 1020 -180 1020 -210 {lab=VDD}
N 1770 -60 1770 -30 {lab=VSS}
N 1770 -180 1770 -210 {lab=VDD}
N 1970 -60 1970 -30 {lab=VSS}
N 1970 -180 1970 -210 {lab=VDD}
C {lab_pin.sym} 1770 180 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 60 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 1970 180 1970 210 {lab=VSS}
N 1970 60 1970 30 {lab=VDD}
C {lab_wire.sym} 520 -270 0 0 {name=l53 sig_type=std_logic lab=N1}
C {lab_wire.sym} 520 290 0 0 {name=l54 sig_type=std_logic lab=N2}
C {lab_wire.sym} 1770 -120 0 0 {name=l55 sig_type=std_logic lab=N3}
C {lab_wire.sym} 1830 120 0 0 {name=l56 sig_type=std_logic lab=N4}
C {lab_wire.sym} 520 200 0 0 {name=l57 sig_type=std_logic lab=X2B}
C {lab_wire.sym} 520 -120 0 0 {name=l58 sig_type=std_logic lab=X2}
