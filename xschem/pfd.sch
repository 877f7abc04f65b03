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
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 0 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 510.0 -20.0 0 1 {name=l6 lab=QD}
C {lab_pin.sym} 510.0 0.0 0 1 {name=l7 lab=QDN}
C {lab_pin.sym} 330.0 -20.0 0 0 {name=l8 lab=DIV}
C {lab_pin.sym} 330.0 0.0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 330.0 20.0 0 0 {name=l10 lab=RB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 0 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 0.0 0 1 {name=l11 lab=ENB}
C {lab_pin.sym} 800.0 0.0 0 0 {name=l12 lab=EN}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 1260 0 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1340.0 0.0 0 1 {name=l13 lab=RB}
C {lab_pin.sym} 1180.0 -40.0 0 0 {name=l14 lab=QU}
C {lab_pin.sym} 1180.0 0.0 0 0 {name=l15 lab=QD}
C {lab_pin.sym} 1180.0 40.0 0 0 {name=l16 lab=ENB}
T {the reset delay tr is this gate and the flip-flop reset, 0.36 ns at typical} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 0 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 0.0 0 1 {name=l17 lab=UPX}
C {lab_pin.sym} 1640.0 0.0 0 0 {name=l18 lab=QU}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 260 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 260.0 0 1 {name=l19 lab=UP}
C {lab_pin.sym} -40.0 260.0 0 0 {name=l20 lab=UPX}
T {one stage more than UPB, so a stronger pull-up keeps the rising edges aligned} 40 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 260 0 0 {name=x8 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 260.0 0 1 {name=l21 lab=UPB}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l22 lab=QU}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 260 0 0 {name=x9 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 260.0 0 1 {name=l23 lab=DNX}
C {lab_pin.sym} 800.0 260.0 0 0 {name=l24 lab=QD}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1260 260 0 0 {name=x10 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1300.0 260.0 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 1220.0 260.0 0 0 {name=l26 lab=DNX}
T {as UP} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 260 0 0 {name=x11 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 260.0 0 1 {name=l27 lab=DNB}
C {lab_pin.sym} 1640.0 260.0 0 0 {name=l28 lab=QD}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 520 0 0 {name=x12 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 60.0 520.0 0 1 {name=l29 lab=ACT}
C {lab_pin.sym} -60.0 500.0 0 0 {name=l30 lab=UPX}
C {lab_pin.sym} -60.0 540.0 0 0 {name=l31 lab=DNX}
T {UP or DN} 40 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 420 520 0 0 {name=x13 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l32 lab=AD1}
C {lab_pin.sym} 380.0 520.0 0 0 {name=l33 lab=ACT}
T {base delay, longer than the in-lock offset at every corner} 460 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 520 0 0 {name=x14 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 520.0 0 1 {name=l34 lab=AD2}
C {lab_pin.sym} 800.0 520.0 0 0 {name=l35 lab=AD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1260 520 0 0 {name=x15 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1300.0 520.0 0 1 {name=l36 lab=AW1}
C {lab_pin.sym} 1220.0 520.0 0 0 {name=l37 lab=AD2}
T {window step} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1680 520 0 0 {name=x16 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 520.0 0 1 {name=l38 lab=AW2}
C {lab_pin.sym} 1640.0 520.0 0 0 {name=l39 lab=AW1}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 0 780 0 0 {name=x17 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 780.0 0 1 {name=l40 lab=AW3}
C {lab_pin.sym} -40.0 780.0 0 0 {name=l41 lab=AW2}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 420 780 0 0 {name=x18 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 780.0 0 1 {name=l42 lab=ACTD}
C {lab_pin.sym} 380.0 720.0 0 0 {name=l43 lab=AD2}
C {lab_pin.sym} 380.0 760.0 0 0 {name=l44 lab=AW1}
C {lab_pin.sym} 380.0 800.0 0 0 {name=l45 lab=AW2}
C {lab_pin.sym} 380.0 840.0 0 0 {name=l46 lab=AW3}
C {lab_pin.sym} 380.0 880.0 0 0 {name=l47 lab=WIN0}
C {lab_pin.sym} 380.0 910.0 0 0 {name=l48 lab=WIN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 780 0 0 {name=x19 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 880.0 780.0 0 1 {name=l49 lab=BOTH}
C {lab_pin.sym} 800.0 780.0 0 0 {name=l50 lab=RB}
T {second edge of the pair} 880 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1260 780 0 0 {name=x20 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1350.0 760.0 0 1 {name=l51 lab=LATE}
C {lab_pin.sym} 1350.0 780.0 0 1 {name=l52 lab=LATEN}
C {lab_pin.sym} 1170.0 760.0 0 0 {name=l53 lab=BOTH}
C {lab_pin.sym} 1170.0 780.0 0 0 {name=l54 lab=ACTD}
C {lab_pin.sym} 1170.0 800.0 0 0 {name=l55 lab=EN}
T {first edge came more than W - tr before the second} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1680 780 0 0 {name=x21 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1740.0 780.0 0 1 {name=l56 lab=WX}
C {lab_pin.sym} 1620.0 760.0 0 0 {name=l57 lab=LATE}
C {lab_pin.sym} 1620.0 800.0 0 0 {name=l58 lab=QU}
T {UP still high at the falling REF edge means a stalled DIV} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1040 0 0 {name=x22 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 1040.0 0 1 {name=l59 lab=REFB}
C {lab_pin.sym} -40.0 1040.0 0 0 {name=l60 lab=REF}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 1040 0 0 {name=x23 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 510.0 1020.0 0 1 {name=l61 lab=WIDE}
C {lab_pin.sym} 510.0 1040.0 0 1 {name=l62 lab=WIDEN}
C {lab_pin.sym} 330.0 1020.0 0 0 {name=l63 lab=REFB}
C {lab_pin.sym} 330.0 1040.0 0 0 {name=l64 lab=WX}
C {lab_pin.sym} 330.0 1060.0 0 0 {name=l65 lab=EN}
T {retimed on the falling REF edge} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1040 0 0 {name=CW1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1010.0 0 1 {name=l66 lab=QU}
C {lab_pin.sym} 840.0 1070.0 0 1 {name=l67 lab=VSS}
T {wire estimate} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1040 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1010.0 0 1 {name=l68 lab=QD}
C {lab_pin.sym} 1260.0 1070.0 0 1 {name=l69 lab=VSS}
T {wire estimate} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1010.0 0 1 {name=l70 lab=RB}
C {lab_pin.sym} 1680.0 1070.0 0 1 {name=l71 lab=VSS}
T {wire estimate} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1270.0 0 1 {name=l72 lab=REF}
C {lab_pin.sym} 0.0 1330.0 0 1 {name=l73 lab=VSS}
T {wire estimate} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=CW5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1270.0 0 1 {name=l74 lab=DIV}
C {lab_pin.sym} 420.0 1330.0 0 1 {name=l75 lab=VSS}
T {wire estimate} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=CW6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1270.0 0 1 {name=l76 lab=UP}
C {lab_pin.sym} 840.0 1330.0 0 1 {name=l77 lab=VSS}
T {wire estimate} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=CW7 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 1270.0 0 1 {name=l78 lab=UPB}
C {lab_pin.sym} 1260.0 1330.0 0 1 {name=l79 lab=VSS}
T {wire estimate} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW8 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 1270.0 0 1 {name=l80 lab=DN}
C {lab_pin.sym} 1680.0 1330.0 0 1 {name=l81 lab=VSS}
T {wire estimate} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1530.0 0 1 {name=l82 lab=DNB}
C {lab_pin.sym} 0.0 1590.0 0 1 {name=l83 lab=VSS}
T {wire estimate} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=CW10 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 1530.0 0 1 {name=l84 lab=ACTD}
C {lab_pin.sym} 420.0 1590.0 0 1 {name=l85 lab=VSS}
T {wire estimate} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=CW11 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 1530.0 0 1 {name=l86 lab=BOTH}
C {lab_pin.sym} 840.0 1590.0 0 1 {name=l87 lab=VSS}
T {wire estimate} 880 1490 0 0 0.2 0.2 {}
