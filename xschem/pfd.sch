v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=REF}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=DIV}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=WIN1}
C {ipin.sym} -560 -40 0 0 {name=p5 lab=WIN0}
C {opin.sym} -560 0 0 0 {name=p6 lab=UP}
C {opin.sym} -560 40 0 0 {name=p7 lab=UPB}
C {opin.sym} -560 80 0 0 {name=p8 lab=DN}
C {opin.sym} -560 120 0 0 {name=p9 lab=DNB}
C {opin.sym} -560 160 0 0 {name=p10 lab=WIDE}
C {iopin.sym} -560 200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -560 240 0 0 {name=p12 lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 90.0 -20.0 0 1 {name=l1 lab=QU}
C {lab_pin.sym} 90.0 0.0 0 1 {name=l2 lab=QUN}
C {lab_pin.sym} -90.0 -20.0 0 0 {name=l3 lab=REF}
C {lab_pin.sym} -90.0 0.0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -90.0 20.0 0 0 {name=l5 lab=RB}
T {UP state, UP is taken from the earlier Q_N} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 0 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 510.0 -20.0 0 1 {name=l6 lab=QD}
C {lab_pin.sym} 510.0 0.0 0 1 {name=l7 lab=QDN}
C {lab_pin.sym} 330.0 -20.0 0 0 {name=l8 lab=DIV}
C {lab_pin.sym} 330.0 0.0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 330.0 20.0 0 0 {name=l10 lab=RB}
T {DN state, as x1} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 0 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 0.0 0 1 {name=l11 lab=ENB}
C {lab_pin.sym} 800.0 0.0 0 0 {name=l12 lab=EN}
T {static, minimum size} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 1260 0 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1340.0 0.0 0 1 {name=l13 lab=RB}
C {lab_pin.sym} 1180.0 -40.0 0 0 {name=l14 lab=QU}
C {lab_pin.sym} 1180.0 0.0 0 0 {name=l15 lab=QD}
C {lab_pin.sym} 1180.0 40.0 0 0 {name=l16 lab=ENB}
T {reset when both are set or EN is low, drive 2 for the reset pins} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1680 0 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 0.0 0 1 {name=l17 lab=UP}
C {lab_pin.sym} 1640.0 0.0 0 0 {name=l18 lab=QUN}
T {filter switch gates and the pin load} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 260 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 260.0 0 1 {name=l19 lab=UPB}
C {lab_pin.sym} -40.0 260.0 0 0 {name=l20 lab=QU}
T {Q trails Q_N by about one inverter, so UP and UPB cross together} 40 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 420 260 0 0 {name=x9 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 260.0 0 1 {name=l21 lab=DN}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l22 lab=QDN}
T {as UP} 460 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 840 260 0 0 {name=x10 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 260.0 0 1 {name=l23 lab=DNB}
C {lab_pin.sym} 800.0 260.0 0 0 {name=l24 lab=QD}
T {as UPB} 880 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1260 260 0 0 {name=x12 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1320.0 260.0 0 1 {name=l25 lab=ACT}
C {lab_pin.sym} 1200.0 240.0 0 0 {name=l26 lab=QUN}
C {lab_pin.sym} 1200.0 280.0 0 0 {name=l27 lab=QDN}
T {UP or DN, into the delay line} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 260 0 0 {name=x13 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 260.0 0 1 {name=l28 lab=AD1}
C {lab_pin.sym} 1640.0 260.0 0 0 {name=l29 lab=ACT}
T {base delay} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 520 0 0 {name=x14 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 520.0 0 1 {name=l30 lab=AD2}
C {lab_pin.sym} -40.0 520.0 0 0 {name=l31 lab=AD1}
T {base delay} 40 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 420 520 0 0 {name=x15 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l32 lab=AW1}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l33 lab=AD2}
T {base delay} 460 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 520 0 0 {name=x16 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 520.0 0 1 {name=l34 lab=AW2}
C {lab_pin.sym} 800.0 520.0 0 0 {name=l35 lab=AW1}
T {code 0 tap, past the in-lock UP pulse at v = 0.7 at every corner (1.03 ns at fast)} 880 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1260 520 0 0 {name=x17 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1300.0 520.0 0 1 {name=l36 lab=AW3}
C {lab_pin.sym} 1220.0 520.0 0 0 {name=l37 lab=AW2}
T {window step, the shortest two-stage cell} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 1680 520 0 0 {name=x18 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 520.0 0 1 {name=l38 lab=ACTD}
C {lab_pin.sym} 1640.0 460.0 0 0 {name=l39 lab=AW2}
C {lab_pin.sym} 1640.0 500.0 0 0 {name=l40 lab=AW3}
C {lab_pin.sym} 1640.0 540.0 0 0 {name=l41 lab=AW4}
C {lab_pin.sym} 1640.0 580.0 0 0 {name=l42 lab=AW5}
C {lab_pin.sym} 1640.0 620.0 0 0 {name=l43 lab=WIN0}
C {lab_pin.sym} 1640.0 650.0 0 0 {name=l44 lab=WIN1}
T {WIN1 WIN0 pick the tap} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=x19 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 780.0 0 1 {name=l45 lab=BOTH}
C {lab_pin.sym} -40.0 780.0 0 0 {name=l46 lab=RB}
T {rises when both flip-flops are set} 40 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 780 0 0 {name=x20 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 510.0 760.0 0 1 {name=l47 lab=LATE}
C {lab_pin.sym} 510.0 780.0 0 1 {name=l48 lab=LATEN}
C {lab_pin.sym} 330.0 760.0 0 0 {name=l49 lab=BOTH}
C {lab_pin.sym} 330.0 780.0 0 0 {name=l50 lab=ACTD}
C {lab_pin.sym} 330.0 800.0 0 0 {name=l51 lab=EN}
T {set when the first edge led the second by more than the line delay} 460 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 840 780 0 0 {name=x21 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 900.0 780.0 0 1 {name=l52 lab=WX}
C {lab_pin.sym} 780.0 760.0 0 0 {name=l53 lab=LATE}
C {lab_pin.sym} 780.0 800.0 0 0 {name=l54 lab=ACT}
T {UP or DN still high at the falling REF edge is wide too (stalled DIV)} 880 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 780 0 0 {name=x22 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1300.0 780.0 0 1 {name=l55 lab=REFB}
C {lab_pin.sym} 1220.0 780.0 0 0 {name=l56 lab=REF}
T {the falling REF edge clocks WIDE} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1680 780 0 0 {name=x23 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1770.0 760.0 0 1 {name=l57 lab=WIDE}
C {lab_pin.sym} 1770.0 780.0 0 1 {name=l58 lab=WIDEN}
C {lab_pin.sym} 1590.0 760.0 0 0 {name=l59 lab=REFB}
C {lab_pin.sym} 1590.0 780.0 0 0 {name=l60 lab=WX}
C {lab_pin.sym} 1590.0 800.0 0 0 {name=l61 lab=EN}
T {changes 0.35 to 0.75 ns after the falling REF edge, steady at the next rising one} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1010.0 0 1 {name=l62 lab=QUN}
C {lab_pin.sym} 0.0 1070.0 0 1 {name=l63 lab=VSS}
T {wire estimate, about 25 um of Metal2} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1040 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1010.0 0 1 {name=l64 lab=QDN}
C {lab_pin.sym} 420.0 1070.0 0 1 {name=l65 lab=VSS}
T {wire estimate, about 25 um of Metal2} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1040 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1010.0 0 1 {name=l66 lab=RB}
C {lab_pin.sym} 840.0 1070.0 0 1 {name=l67 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1040 0 0 {name=CW4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1010.0 0 1 {name=l68 lab=REF}
C {lab_pin.sym} 1260.0 1070.0 0 1 {name=l69 lab=VSS}
T {wire estimate, about 20 um of Metal2} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=CW5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1010.0 0 1 {name=l70 lab=DIV}
C {lab_pin.sym} 1680.0 1070.0 0 1 {name=l71 lab=VSS}
T {wire estimate, about 12 um of Metal2} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1270.0 0 1 {name=l72 lab=UP}
C {lab_pin.sym} 0.0 1330.0 0 1 {name=l73 lab=VSS}
T {wire estimate, about 20 um of Metal2} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=CW7 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1270.0 0 1 {name=l74 lab=UPB}
C {lab_pin.sym} 420.0 1330.0 0 1 {name=l75 lab=VSS}
T {wire estimate, about 20 um of Metal2} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=CW8 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1270.0 0 1 {name=l76 lab=DN}
C {lab_pin.sym} 840.0 1330.0 0 1 {name=l77 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=CW9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1270.0 0 1 {name=l78 lab=DNB}
C {lab_pin.sym} 1260.0 1330.0 0 1 {name=l79 lab=VSS}
T {wire estimate, about 20 um of Metal2} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW10 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1270.0 0 1 {name=l80 lab=ACTD}
C {lab_pin.sym} 1680.0 1330.0 0 1 {name=l81 lab=VSS}
T {wire estimate, about 12 um of Metal2} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW11 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1530.0 0 1 {name=l82 lab=BOTH}
C {lab_pin.sym} 0.0 1590.0 0 1 {name=l83 lab=VSS}
T {wire estimate, about 12 um of Metal2} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 420 1560 0 0 {name=x24 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 1560.0 0 1 {name=l84 lab=AW4}
C {lab_pin.sym} 380.0 1560.0 0 0 {name=l85 lab=AW3}
T {window step} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 1560 0 0 {name=x25 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 1560.0 0 1 {name=l86 lab=AW5}
C {lab_pin.sym} 800.0 1560.0 0 0 {name=l87 lab=AW4}
T {window step} 880 1490 0 0 0.2 0.2 {}
