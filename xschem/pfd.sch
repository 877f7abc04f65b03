v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd} -300 -460 0 0 0.4 0.4 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=REF}
C {ipin.sym} 0 180 0 0 {name=p2 lab=DIV}
C {ipin.sym} 0 40 0 0 {name=p3 lab=EN}
C {ipin.sym} 1960 230 0 0 {name=p4 lab=WIN1}
C {ipin.sym} 1960 200 0 0 {name=p5 lab=WIN0}
C {opin.sym} 900 -200 0 0 {name=p6 lab=UP}
C {opin.sym} 900 -300 0 0 {name=p7 lab=UPB}
C {opin.sym} 900 200 0 0 {name=p8 lab=DN}
C {opin.sym} 900 360 0 0 {name=p9 lab=DNB}
C {opin.sym} 3080 100 0 0 {name=p10 lab=WIDE}
C {iopin.sym} -300 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p12 lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -200 0 0 {name=x1 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {UP state, UP is taken
from the earlier Q_N} 220 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 200 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {DN state, as x1} 220 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 210 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 200 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 100 -160 0 0 {name=CW4 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} -40 -120 0 0 0.2 0.2 {}
N 0 -220 100 -220 {lab=REF}
N 100 -220 210 -220 {lab=REF}
N 100 -220 100 -190 {lab=REF}
N 100 -130 100 -110 {lab=VSS}
C {lab_pin.sym} 100 -110 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 240 0 0 {name=CW5 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 12
um of Metal2} -40 280 0 0 0.2 0.2 {}
N 0 180 100 180 {lab=DIV}
N 100 180 210 180 {lab=DIV}
N 100 180 100 210 {lab=DIV}
N 100 270 100 290 {lab=VSS}
C {lab_pin.sym} 100 290 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 40 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static, minimum size} 20 70 0 0 0.2 0.2 {}
N 0 40 60 40 {lab=EN}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 300 0 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {reset when both are set
or EN is low, drive 2
for the reset pins} 280 70 0 0 0.2 0.2 {}
N 140 40 220 40 {lab=ENB}
N 390 -220 480 -220 {lab=QU}
N 480 -220 480 -300 {lab=QU}
N 480 -300 660 -300 {lab=QU}
N 480 -220 480 -140 {lab=QU}
N 480 -140 200 -140 {lab=QU}
N 200 -140 200 -40 {lab=QU}
N 200 -40 220 -40 {lab=QU}
N 390 180 480 180 {lab=QD}
N 480 180 480 360 {lab=QD}
N 480 360 660 360 {lab=QD}
N 480 180 480 140 {lab=QD}
N 480 140 200 140 {lab=QD}
N 200 140 200 0 {lab=QD}
N 200 0 220 0 {lab=QD}
N 380 0 440 0 {lab=RB}
N 440 0 500 0 {lab=RB}
N 500 0 560 0 {lab=RB}
N 440 0 440 -100 {lab=RB}
N 440 -100 170 -100 {lab=RB}
N 170 -100 170 -180 {lab=RB}
N 170 -180 210 -180 {lab=RB}
N 440 0 440 100 {lab=RB}
N 440 100 170 100 {lab=RB}
N 170 100 170 220 {lab=RB}
N 170 220 210 220 {lab=RB}
C {sg13g2_pr/cap_cpara.sym} 500 60 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} 440 120 0 0 0.2 0.2 {}
N 500 0 500 30 {lab=RB}
N 500 90 500 110 {lab=VSS}
C {lab_pin.sym} 500 110 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -300 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {Q trails Q_N by about
one inverter, so UP and
UPB cross together} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 -200 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {filter switch gates and
the pin load} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 200 0 0 {name=x9 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {as UP} 660 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 360 0 0 {name=x10 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {as UPB} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -140 0 0 {name=CW1 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about 25
um of Metal2} 450 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about 25
um of Metal2} 450 300 0 0 0.2 0.2 {}
N 390 -200 600 -200 {lab=QUN}
N 600 -200 660 -200 {lab=QUN}
N 600 -200 600 -170 {lab=QUN}
N 390 200 540 200 {lab=QDN}
N 540 200 600 200 {lab=QDN}
N 600 200 660 200 {lab=QDN}
N 600 200 600 230 {lab=QDN}
N 600 -110 600 -90 {lab=VSS}
C {lab_pin.sym} 600 -90 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 600 290 600 310 {lab=VSS}
C {lab_pin.sym} 600 310 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 740 -300 820 -300 {lab=UPB}
N 820 -300 900 -300 {lab=UPB}
N 740 -200 820 -200 {lab=UP}
N 820 -200 900 -200 {lab=UP}
N 740 200 820 200 {lab=DN}
N 820 200 900 200 {lab=DN}
N 740 360 820 360 {lab=DNB}
N 820 360 900 360 {lab=DNB}
C {sg13g2_pr/cap_cpara.sym} 820 -260 0 0 {name=CW7 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 -140 0 0 {name=CW6 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 260 0 0 {name=CW8 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 420 0 0 {name=CW9 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20
um of Metal2} 840 440 0 0 0.2 0.2 {}
N 820 -300 820 -290 {lab=UPB}
N 820 -200 820 -170 {lab=UP}
N 820 200 820 230 {lab=DN}
N 820 360 820 390 {lab=DNB}
N 820 -110 820 -90 {lab=VSS}
C {lab_pin.sym} 820 -90 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 820 -230 820 -210 {lab=VSS}
C {lab_pin.sym} 820 -210 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 820 290 820 310 {lab=VSS}
C {lab_pin.sym} 820 310 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 820 450 820 470 {lab=VSS}
C {lab_pin.sym} 820 470 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x19 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {rises when both
flip-flops are set} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 0 {name=CW11 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 12
um of Metal2} 720 80 0 0 0.2 0.2 {}
N 640 0 700 0 {lab=BOTH}
N 700 0 760 0 {lab=BOTH}
N 700 0 700 30 {lab=BOTH}
N 700 90 700 110 {lab=VSS}
C {lab_pin.sym} 700 110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=BOTH}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 0 0 0 {name=x12 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {UP or DN, into the delay
line} 1060 -80 0 0 0.2 0.2 {}
N 540 -200 540 -60 {lab=QUN}
N 540 -60 1000 -60 {lab=QUN}
N 1000 -60 1000 -20 {lab=QUN}
N 1000 -20 1040 -20 {lab=QUN}
N 540 200 540 60 {lab=QDN}
N 540 60 1000 60 {lab=QDN}
N 1000 60 1000 20 {lab=QDN}
N 1000 20 1040 20 {lab=QDN}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1300 0 0 0 {name=x13 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {base delay} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1440 0 0 0 {name=x14 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {base delay} 1430 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1580 0 0 0 {name=x15 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {base delay} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1720 0 0 0 {name=x16 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {code 0 tap, past the in-lock
UP pulse at v = 0.7 at every
corner (1.03 ns at fast)} 1680 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1860 0 0 0 {name=x17 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {window step, the shortest
two-stage cell} 1850 -90 0 0 0.2 0.2 {}
N 1160 0 1200 0 {lab=ACT}
N 1200 0 1260 0 {lab=ACT}
N 1200 0 1200 -100 {lab=ACT}
C {lab_pin.sym} 1200 -100 0 1 {name=l14 sig_type=std_logic lab=ACT}
N 1340 0 1400 0 {lab=AD1}
N 1480 0 1510 0 {lab=AD2}
N 1510 0 1540 0 {lab=AD2}
N 1620 0 1650 0 {lab=AW1}
N 1650 0 1680 0 {lab=AW1}
N 1760 0 1790 0 {lab=AW2}
N 1790 0 1820 0 {lab=AW2}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 2100 100 0 0 {name=x18 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {WIN1 WIN0 pick the tap} 2060 -40 0 0 0.2 0.2 {}
N 1790 0 1790 40 {lab=AW2}
N 1790 40 2060 40 {lab=AW2}
N 1900 0 1930 0 {lab=AW3}
N 1930 0 1930 80 {lab=AW3}
N 1930 80 2060 80 {lab=AW3}
N 1930 0 1930 -200 {lab=AW3}
N 1930 -200 1960 -200 {lab=AW3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 -200 0 0 {name=x24 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {window step} 1980 -250 0 0 0.2 0.2 {}
N 2040 -200 2070 -200 {lab=AW4}
N 2070 -200 2100 -200 {lab=AW4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2140 -200 0 0 {name=x25 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {window step} 2120 -250 0 0 0.2 0.2 {}
N 2180 -200 2210 -200 {lab=AW5}
C {lab_wire.sym} 2070 -200 0 0 {name=l39 sig_type=std_logic lab=AW4}
C {lab_pin.sym} 2210 -200 0 1 {name=l40 sig_type=std_logic lab=AW5}
C {lab_pin.sym} 2060 120 0 0 {name=l41 sig_type=std_logic lab=AW4}
C {lab_pin.sym} 2060 160 0 0 {name=l42 sig_type=std_logic lab=AW5}
N 1960 200 2060 200 {lab=WIN0}
N 1960 230 2060 230 {lab=WIN1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2400 100 0 0 {name=x20 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {set when the first edge
led the second by more
than the line delay} 2320 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 160 0 0 {name=CW10 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 12
um of Metal2} 2220 180 0 0 0.2 0.2 {}
N 2140 100 2200 100 {lab=ACTD}
N 2200 100 2310 100 {lab=ACTD}
N 2200 100 2200 130 {lab=ACTD}
N 2200 190 2200 210 {lab=VSS}
C {lab_pin.sym} 2200 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2310 80 0 0 {name=l16 sig_type=std_logic lab=BOTH}
C {lab_pin.sym} 2310 120 0 0 {name=l17 sig_type=std_logic lab=EN}
N 2490 100 2530 100 {lab=LATEN}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2650 100 0 0 {name=x21 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {UP or DN still high at
the falling REF edge is
wide too (stalled DIV)} 2610 20 0 0 0.2 0.2 {}
N 2490 80 2590 80 {lab=LATE}
C {lab_pin.sym} 2590 120 0 0 {name=l18 sig_type=std_logic lab=ACT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2650 250 0 0 {name=x22 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {the falling REF edge
clocks WIDE} 2610 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2610 250 0 0 {name=l19 sig_type=std_logic lab=REF}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2900 120 0 0 {name=x23 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {changes 0.35 to 0.75 ns
after the falling REF
edge, steady at the next
rising one} 2840 40 0 0 0.2 0.2 {}
N 2710 100 2760 100 {lab=WX}
N 2760 100 2760 120 {lab=WX}
N 2760 120 2810 120 {lab=WX}
N 2690 250 2780 250 {lab=REFB}
N 2780 250 2780 100 {lab=REFB}
N 2780 100 2810 100 {lab=REFB}
C {lab_pin.sym} 2810 140 0 0 {name=l20 sig_type=std_logic lab=EN}
N 2990 100 3080 100 {lab=WIDE}
N 2990 120 3030 120 {lab=WIDEN}
C {lab_wire.sym} 3030 120 0 0 {name=l21 sig_type=std_logic lab=WIDEN}
C {lab_wire.sym} 2780 100 0 0 {name=l22 sig_type=std_logic lab=REFB}
C {lab_wire.sym} 1650 0 0 0 {name=l23 sig_type=std_logic lab=AW1}
C {lab_wire.sym} 1790 0 0 0 {name=l24 sig_type=std_logic lab=AW2}
C {lab_wire.sym} 1930 0 0 0 {name=l25 sig_type=std_logic lab=AW3}
C {lab_wire.sym} 220 40 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 2590 80 0 0 {name=l27 sig_type=std_logic lab=LATE}
C {lab_wire.sym} 1000 -20 0 0 {name=l28 sig_type=std_logic lab=QUN}
C {lab_wire.sym} 600 -200 0 0 {name=l29 sig_type=std_logic lab=QUN}
C {lab_wire.sym} 200 0 0 0 {name=l30 sig_type=std_logic lab=QD}
C {lab_wire.sym} 170 -100 0 0 {name=l31 sig_type=std_logic lab=RB}
C {lab_wire.sym} 200 -140 0 0 {name=l32 sig_type=std_logic lab=QU}
C {lab_wire.sym} 2530 100 0 0 {name=l33 sig_type=std_logic lab=LATEN}
C {lab_wire.sym} 1340 0 0 0 {name=l34 sig_type=std_logic lab=AD1}
C {lab_wire.sym} 1510 0 0 0 {name=l35 sig_type=std_logic lab=AD2}
C {lab_wire.sym} 2200 100 0 0 {name=l36 sig_type=std_logic lab=ACTD}
C {lab_wire.sym} 2760 100 0 0 {name=l37 sig_type=std_logic lab=WX}
C {lab_wire.sym} 1000 20 0 0 {name=l38 sig_type=std_logic lab=QDN}
