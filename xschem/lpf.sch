v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=UP}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=UPB}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=DN}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=DNB}
C {ipin.sym} -560 -40 0 0 {name=p5 lab=P2}
C {ipin.sym} -560 0 0 0 {name=p6 lab=P2B}
C {ipin.sym} -560 40 0 0 {name=p7 lab=P3}
C {ipin.sym} -560 80 0 0 {name=p8 lab=P3B}
C {ipin.sym} -560 120 0 0 {name=p9 lab=PRESET}
C {opin.sym} -560 280 0 0 {name=p13 lab=VTUNE}
C {iopin.sym} -560 320 0 0 {name=p14 lab=VREG}
C {iopin.sym} -560 360 0 0 {name=p15 lab=VDD}
C {iopin.sym} -560 400 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MUN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=U}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=UP}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {partner of the p switch, cancels part of its channel charge} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MUP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l5 lab=U}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=UPB}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l7 lab=VREG}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VDD}
T {about 2.5 kOhm, small next to RU} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l9 lab=D}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VSS}
T {about 1.5 kOhm, small next to RD} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l13 lab=D}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=DNB}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VDD}
T {partner, mirrors the UP side so that U and D carry equal capacitance} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RU body=VSS w=0.5e-6 l=105.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 -30.0 0 1 {name=l17 lab=U}
C {lab_pin.sym} 1680.0 30.0 0 1 {name=l18 lab=N1}
T {R1 for UP, 55 kOhm, fixed. The gain trim is in the v2i. About 10 fF sits at each end, and the switch end drains into N1 before P2} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RD body=VSS w=0.5e-6 l=105.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 230.0 0 1 {name=l19 lab=D}
C {lab_pin.sym} 0.0 290.0 0 1 {name=l20 lab=N1}
T {R1 for DN, equal to RU, so the reset overlap pulls N1 towards VREG/2} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 780 0 0 {name=C1 w=7.25e-6 l=7.25e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680.0 750.0 0 1 {name=l59 lab=N1}
C {lab_pin.sym} 1680.0 810.0 0 1 {name=l60 lab=VSS}
T {80 fF plus about 20 fF of resistor ends, switch and wire on N1} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l61 lab=N1}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l62 lab=P2}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l64 lab=VSS}
T {about 1.5 kOhm at mid-rail, under a tenth of R2} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M2P w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1070.0 0 1 {name=l65 lab=N1}
C {lab_pin.sym} 400.0 1040.0 0 0 {name=l66 lab=P2B}
C {lab_pin.sym} 440.0 1010.0 0 1 {name=l67 lab=N2}
C {lab_pin.sym} 440.0 1040.0 0 1 {name=l68 lab=VDD}
T {complementary, carries the upper half of the range} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M2DN w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l69 lab=N2}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l70 lab=P2DN}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l71 lab=N2}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l72 lab=VSS}
T {half-size dummy, takes back the n channel charge sent towards VTUNE} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=M2DP w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1070.0 0 1 {name=l73 lab=N2}
C {lab_pin.sym} 1240.0 1040.0 0 0 {name=l74 lab=P2DP}
C {lab_pin.sym} 1280.0 1010.0 0 1 {name=l75 lab=N2}
C {lab_pin.sym} 1280.0 1040.0 0 1 {name=l76 lab=VDD}
T {half-size dummy for the p device} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 1040 0 0 {name=x5 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 1040.0 0 1 {name=l77 lab=P2DN}
C {lab_pin.sym} 1640.0 1040.0 0 0 {name=l78 lab=P2}
T {each dummy follows its own main gate, so skew between P2 and P2B does not matter} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 1300.0 0 1 {name=l79 lab=P2DP}
C {lab_pin.sym} -40.0 1300.0 0 0 {name=l80 lab=P2B}
T {dummy drive} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=R2 body=VSS w=0.5e-6 l=34.4e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 1270.0 0 1 {name=l81 lab=N2}
C {lab_pin.sym} 420.0 1330.0 0 1 {name=l82 lab=VTUNE}
T {18.7 kOhm plus the switch makes R2} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=C2 w=11.7e-6 l=11.7e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840.0 1270.0 0 1 {name=l83 lab=VTUNE}
C {lab_pin.sym} 840.0 1330.0 0 1 {name=l84 lab=VSS}
T {207 fF, the v2i gate (about 65 fF) and 20 fF of switches, resistor ends and wire make C2 about 0.29 pF} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=R3 body=VSS w=1e-6 l=14e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1270.0 0 1 {name=l85 lab=VTUNE}
C {lab_pin.sym} 1260.0 1330.0 0 1 {name=l86 lab=N3A}
T {3.7 kOhm plus the switch makes R3} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M3N w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1270.0 0 1 {name=l87 lab=N3A}
C {lab_pin.sym} 1660.0 1300.0 0 0 {name=l88 lab=P3}
C {lab_pin.sym} 1700.0 1330.0 0 1 {name=l89 lab=N3}
C {lab_pin.sym} 1700.0 1300.0 0 1 {name=l90 lab=VSS}
T {0.3 to 0.6 kOhm with the p device, on the C3 side of R3} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M3P w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l91 lab=N3A}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l92 lab=P3B}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l93 lab=N3}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l94 lab=VDD}
T {wider than the n device for the upper half of the VTUNE range} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M3DN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1530.0 0 1 {name=l95 lab=N3A}
C {lab_pin.sym} 400.0 1560.0 0 0 {name=l96 lab=P3DN}
C {lab_pin.sym} 440.0 1590.0 0 1 {name=l97 lab=N3A}
C {lab_pin.sym} 440.0 1560.0 0 1 {name=l98 lab=VSS}
T {half-size dummy, takes back the n channel charge sent towards VTUNE} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M3DP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1590.0 0 1 {name=l99 lab=N3A}
C {lab_pin.sym} 820.0 1560.0 0 0 {name=l100 lab=P3DP}
C {lab_pin.sym} 860.0 1530.0 0 1 {name=l101 lab=N3A}
C {lab_pin.sym} 860.0 1560.0 0 1 {name=l102 lab=VDD}
T {dummy, 3u gave the lowest ripple over VTUNE 0.3 to 0.7 V} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 1560 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1300.0 1560.0 0 1 {name=l103 lab=P3DN}
C {lab_pin.sym} 1220.0 1560.0 0 0 {name=l104 lab=P3}
T {each dummy follows its own main gate, which keeps the VTUNE ripple low for 50 ps of P3 to P3B skew} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 1560 0 0 {name=x8 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 1560.0 0 1 {name=l105 lab=P3DP}
C {lab_pin.sym} 1640.0 1560.0 0 0 {name=l106 lab=P3B}
T {dummy drive} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C3 w=44.7e-6 l=44.7e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 1790.0 0 1 {name=l107 lab=N3}
C {lab_pin.sym} 0.0 1850.0 0 1 {name=l108 lab=VSS}
T {12 pF in four plates} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 1820 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 1820.0 0 1 {name=l109 lab=PRESETB}
C {lab_pin.sym} 380.0 1820.0 0 0 {name=l110 lab=PRESET}
T {static} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MPT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1850.0 0 1 {name=l111 lab=MIDT}
C {lab_pin.sym} 820.0 1820.0 0 0 {name=l112 lab=PRESETB}
C {lab_pin.sym} 860.0 1790.0 0 1 {name=l113 lab=VREG}
C {lab_pin.sym} 860.0 1820.0 0 1 {name=l114 lab=VDD}
T {drops about as much as the n switch below, keeping MID at VREG/2} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1820 0 0 {name=RPT body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1790.0 0 1 {name=l115 lab=MIDT}
C {lab_pin.sym} 1260.0 1850.0 0 1 {name=l116 lab=MID}
T {20 kOhm} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1820 0 0 {name=RPB body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 1790.0 0 1 {name=l117 lab=MID}
C {lab_pin.sym} 1680.0 1850.0 0 1 {name=l118 lab=MIDB}
T {20 kOhm, 25 uA from VREG only while PRESET is high} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 2050.0 0 1 {name=l119 lab=MIDB}
C {lab_pin.sym} -20.0 2080.0 0 0 {name=l120 lab=PRESET}
C {lab_pin.sym} 20.0 2110.0 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 20.0 2080.0 0 1 {name=l122 lab=VSS}
T {opens with the top switch, so MID floats at VREG/2 on release} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MQ1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 2050.0 0 1 {name=l123 lab=N1}
C {lab_pin.sym} 400.0 2080.0 0 0 {name=l124 lab=PRESET}
C {lab_pin.sym} 440.0 2110.0 0 1 {name=l125 lab=MID}
C {lab_pin.sym} 440.0 2080.0 0 1 {name=l126 lab=VSS}
T {small, N1 and VTUNE hold little charge} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MQ1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 2110.0 0 1 {name=l127 lab=N1}
C {lab_pin.sym} 820.0 2080.0 0 0 {name=l128 lab=PRESETB}
C {lab_pin.sym} 860.0 2050.0 0 1 {name=l129 lab=MID}
C {lab_pin.sym} 860.0 2080.0 0 1 {name=l130 lab=VDD}
T {small, N1 and VTUNE hold little charge} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=MQ2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 2050.0 0 1 {name=l131 lab=VTUNE}
C {lab_pin.sym} 1240.0 2080.0 0 0 {name=l132 lab=PRESET}
C {lab_pin.sym} 1280.0 2110.0 0 1 {name=l133 lab=MID}
C {lab_pin.sym} 1280.0 2080.0 0 1 {name=l134 lab=VSS}
T {small, N1 and VTUNE hold little charge} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2080 0 0 {name=MQ2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2110.0 0 1 {name=l135 lab=VTUNE}
C {lab_pin.sym} 1660.0 2080.0 0 0 {name=l136 lab=PRESETB}
C {lab_pin.sym} 1700.0 2050.0 0 1 {name=l137 lab=MID}
C {lab_pin.sym} 1700.0 2080.0 0 1 {name=l138 lab=VDD}
T {small, N1 and VTUNE hold little charge} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MQ3N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l139 lab=N3}
C {lab_pin.sym} -20.0 2340.0 0 0 {name=l140 lab=PRESET}
C {lab_pin.sym} 20.0 2370.0 0 1 {name=l141 lab=MID}
C {lab_pin.sym} 20.0 2340.0 0 1 {name=l142 lab=VSS}
T {settles 12 pF within about 0.7 us} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=MQ3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 2370.0 0 1 {name=l143 lab=N3}
C {lab_pin.sym} 400.0 2340.0 0 0 {name=l144 lab=PRESETB}
C {lab_pin.sym} 440.0 2310.0 0 1 {name=l145 lab=MID}
C {lab_pin.sym} 440.0 2340.0 0 1 {name=l146 lab=VDD}
T {settles 12 pF} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 2310.0 0 1 {name=l149 lab=N1}
C {lab_pin.sym} 1260.0 2370.0 0 1 {name=l150 lab=VSS}
T {wire estimate} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=CW3 C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 2310.0 0 1 {name=l151 lab=VTUNE}
C {lab_pin.sym} 1680.0 2370.0 0 1 {name=l152 lab=VSS}
T {wire estimate, about 50 um of Metal2 to the v2i} 1720 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 2570.0 0 1 {name=l153 lab=N3}
C {lab_pin.sym} 0.0 2630.0 0 1 {name=l154 lab=VSS}
T {wire estimate across the C3 plates} 40 2530 0 0 0.2 0.2 {}
