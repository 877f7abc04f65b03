v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=EN}
C {opin.sym} -560 -160 0 0 {name=p2 lab=IB0}
C {opin.sym} -560 -120 0 0 {name=p3 lab=IB1}
C {opin.sym} -560 -80 0 0 {name=p4 lab=IB2}
C {opin.sym} -560 -40 0 0 {name=p5 lab=IB3}
C {opin.sym} -560 0 0 0 {name=p6 lab=IB4}
C {opin.sym} -560 40 0 0 {name=p7 lab=IB5}
C {opin.sym} -560 80 0 0 {name=p8 lab=IB6}
C {opin.sym} -560 120 0 0 {name=p9 lab=IB7}
C {opin.sym} -560 160 0 0 {name=p10 lab=IB8}
C {opin.sym} -560 200 0 0 {name=p11 lab=IB9}
C {opin.sym} -560 240 0 0 {name=p12 lab=IB10}
C {opin.sym} -560 280 0 0 {name=p13 lab=IB11}
C {opin.sym} -560 320 0 0 {name=p14 lab=IB12}
C {opin.sym} -560 360 0 0 {name=p15 lab=IB13}
C {opin.sym} -560 400 0 0 {name=p16 lab=IB14}
C {opin.sym} -560 440 0 0 {name=p17 lab=IB15}
C {opin.sym} -560 480 0 0 {name=p18 lab=VREF}
C {iopin.sym} -560 520 0 0 {name=p19 lab=VCC}
C {iopin.sym} -560 560 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MX1 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VCC}
T {about 1 uA pull-up, the only current left when disabled} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MX2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l5 lab=X}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VSS}
T {EN at VDD level is enough for the hv gate} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MX3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VCC}
T {VCC-level enable} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MX4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=X}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VSS}
T {VCC-level enable} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN1 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l20 lab=VSS}
T {beta-multiplier diode, strong inversion} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN2 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l21 lab=PG}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l23 lab=RS}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l24 lab=VSS}
T {four times MN1} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RS body=VSS w=1e-6 l=6.9e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l25 lab=RS}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l26 lab=RT}
T {half of the 50 uA setting resistor} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 260 0 0 {name=RT body=VSS w=0.5e-6 l=133.5e-6 m=1 b=0 model=rsil spiceprefix=X}
C {lab_pin.sym} 840.0 230.0 0 1 {name=l27 lab=RT}
C {lab_pin.sym} 840.0 290.0 0 1 {name=l28 lab=VSS}
T {other half, its 3100 ppm/K offsets the fall of mobility with temperature} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l32 lab=VCC}
T {0.3 V overdrive leaves the outputs saturated up to 1.6 V} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MP2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l33 lab=NG}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l36 lab=VCC}
T {mirror} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CP w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l37 lab=PG}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l38 lab=VCC}
T {0.6 pF, holds the output gate line against pin steps} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l39 lab=NG}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l40 lab=X}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l42 lab=VSS}
T {off state} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 550.0 0 1 {name=l43 lab=PG}
C {lab_pin.sym} 820.0 520.0 0 0 {name=l44 lab=XB}
C {lab_pin.sym} 860.0 490.0 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 860.0 520.0 0 1 {name=l46 lab=VCC}
T {off state} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MS1 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l47 lab=SU}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l50 lab=VCC}
T {weak start-up pull-up} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MS2 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l51 lab=SU}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l52 lab=NG}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l54 lab=VSS}
T {a tenth of MN1, releases the start-up only once the core carries several uA} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MS3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l55 lab=SU}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l56 lab=X}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l58 lab=VSS}
T {no start-up while disabled} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MS4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 750.0 0 1 {name=l59 lab=PG}
C {lab_pin.sym} 400.0 780.0 0 0 {name=l60 lab=SU}
C {lab_pin.sym} 440.0 810.0 0 1 {name=l61 lab=NG}
C {lab_pin.sym} 440.0 780.0 0 1 {name=l62 lab=VSS}
T {start-up current into NG} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MB1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l63 lab=A}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l65 lab=VCC}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l66 lab=VCC}
T {8 uA branch, 4u/4u: PB stays below the OTA output limit cold and above the triode edge of its load with fast passives, slow MOS and 125 C} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MB2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l67 lab=B}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l69 lab=VCC}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l70 lab=VCC}
T {8 uA branch, matches MB1} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MB3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 810.0 0 1 {name=l71 lab=VREF}
C {lab_pin.sym} 1660.0 780.0 0 0 {name=l72 lab=PB}
C {lab_pin.sym} 1700.0 750.0 0 1 {name=l73 lab=VCC}
C {lab_pin.sym} 1700.0 780.0 0 1 {name=l74 lab=VCC}
T {8 uA into R3} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l75 lab=A}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l76 lab=A}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l78 lab=VSS}
T {unit emitter} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1040 0 0 {name=Q2 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440.0 1010.0 0 1 {name=l79 lab=BE}
C {lab_pin.sym} 400.0 1040.0 0 0 {name=l80 lab=BE}
C {lab_pin.sym} 440.0 1070.0 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 440.0 1040.0 0 1 {name=l82 lab=VSS}
T {eight emitters for 54 mV of delta VBE} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R1 body=VSS w=1e-6 l=78e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 1010.0 0 1 {name=l83 lab=B}
C {lab_pin.sym} 840.0 1070.0 0 1 {name=l84 lab=BE}
T {20 kOhm, PTAT part, set for a flat VREF from -40 to 125 C} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=R2A body=VSS w=0.5e-6 l=260e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1010.0 0 1 {name=l85 lab=A}
C {lab_pin.sym} 1260.0 1070.0 0 1 {name=l86 lab=VSS}
T {135 kOhm, VBE part} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=R2B body=VSS w=0.5e-6 l=260e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 1010.0 0 1 {name=l87 lab=B}
C {lab_pin.sym} 1680.0 1070.0 0 1 {name=l88 lab=VSS}
T {matches R2A} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R3 body=VSS w=0.5e-6 l=248.4e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 1270.0 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 0.0 1330.0 0 1 {name=l90 lab=VSS}
T {128 kOhm scales the branch current to 1.0 V} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1300 0 0 {name=CR w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 1270.0 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 420.0 1330.0 0 1 {name=l92 lab=VSS}
T {0.6 pF, filters the reference} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MA5 w=3.2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1330.0 0 1 {name=l93 lab=TB}
C {lab_pin.sym} 820.0 1300.0 0 0 {name=l94 lab=PG}
C {lab_pin.sym} 860.0 1270.0 0 1 {name=l95 lab=VCC}
C {lab_pin.sym} 860.0 1300.0 0 1 {name=l96 lab=VCC}
T {10 uA OTA tail from the beta core} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=MA1 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1330.0 0 1 {name=l97 lab=PB}
C {lab_pin.sym} 1240.0 1300.0 0 0 {name=l98 lab=A}
C {lab_pin.sym} 1280.0 1270.0 0 1 {name=l99 lab=TB}
C {lab_pin.sym} 1280.0 1300.0 0 1 {name=l100 lab=VCC}
T {OTA input, large for low offset against 54 mV of delta VBE} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MA2 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1330.0 0 1 {name=l101 lab=OB}
C {lab_pin.sym} 1660.0 1300.0 0 0 {name=l102 lab=B}
C {lab_pin.sym} 1700.0 1270.0 0 1 {name=l103 lab=TB}
C {lab_pin.sym} 1700.0 1300.0 0 1 {name=l104 lab=VCC}
T {OTA input} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MA3 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l105 lab=OB}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l106 lab=OB}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l107 lab=OS}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l108 lab=VSS}
T {OTA load diode on the B side for negative feedback, long for gain} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=MA4 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1530.0 0 1 {name=l109 lab=PB}
C {lab_pin.sym} 400.0 1560.0 0 0 {name=l110 lab=OB}
C {lab_pin.sym} 440.0 1590.0 0 1 {name=l111 lab=OS}
C {lab_pin.sym} 440.0 1560.0 0 1 {name=l112 lab=VSS}
T {OTA load} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1560 0 0 {name=MA6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1530.0 0 1 {name=l113 lab=OS}
C {lab_pin.sym} 820.0 1560.0 0 0 {name=l114 lab=XB}
C {lab_pin.sym} 860.0 1590.0 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 860.0 1560.0 0 1 {name=l116 lab=VSS}
T {opens the OTA when disabled, so the PB pull-up draws nothing} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1560 0 0 {name=CC w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 1530.0 0 1 {name=l117 lab=PB}
C {lab_pin.sym} 1260.0 1590.0 0 1 {name=l118 lab=VCC}
T {1 pF compensation} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MD3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1590.0 0 1 {name=l119 lab=PB}
C {lab_pin.sym} 1660.0 1560.0 0 0 {name=l120 lab=XB}
C {lab_pin.sym} 1700.0 1530.0 0 1 {name=l121 lab=VCC}
C {lab_pin.sym} 1700.0 1560.0 0 1 {name=l122 lab=VCC}
T {off state} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MS5 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 1850.0 0 1 {name=l123 lab=SV}
C {lab_pin.sym} -20.0 1820.0 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 20.0 1790.0 0 1 {name=l125 lab=VCC}
C {lab_pin.sym} 20.0 1820.0 0 1 {name=l126 lab=VCC}
T {weak start-up pull-up} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1820 0 0 {name=MS6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 1790.0 0 1 {name=l127 lab=SV}
C {lab_pin.sym} 400.0 1820.0 0 0 {name=l128 lab=VREF}
C {lab_pin.sym} 440.0 1850.0 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 440.0 1820.0 0 1 {name=l130 lab=VSS}
T {releases the start-up once VREF passes about 0.6 V} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1820 0 0 {name=MS7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 1790.0 0 1 {name=l131 lab=SV}
C {lab_pin.sym} 820.0 1820.0 0 0 {name=l132 lab=X}
C {lab_pin.sym} 860.0 1850.0 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 860.0 1820.0 0 1 {name=l134 lab=VSS}
T {no start-up while disabled} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1820 0 0 {name=MS8 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1790.0 0 1 {name=l135 lab=PB}
C {lab_pin.sym} 1240.0 1820.0 0 0 {name=l136 lab=SV}
C {lab_pin.sym} 1280.0 1850.0 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1280.0 1820.0 0 1 {name=l138 lab=VSS}
T {weak pull on PB to leave the zero state} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1820 0 0 {name=MO0 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1850.0 0 1 {name=l139 lab=IB0}
C {lab_pin.sym} 1660.0 1820.0 0 0 {name=l140 lab=PG}
C {lab_pin.sym} 1700.0 1790.0 0 1 {name=l141 lab=VCC}
C {lab_pin.sym} 1700.0 1820.0 0 1 {name=l142 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MO1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 2110.0 0 1 {name=l143 lab=IB1}
C {lab_pin.sym} -20.0 2080.0 0 0 {name=l144 lab=PG}
C {lab_pin.sym} 20.0 2050.0 0 1 {name=l145 lab=VCC}
C {lab_pin.sym} 20.0 2080.0 0 1 {name=l146 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2080 0 0 {name=MO2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 2110.0 0 1 {name=l147 lab=IB2}
C {lab_pin.sym} 400.0 2080.0 0 0 {name=l148 lab=PG}
C {lab_pin.sym} 440.0 2050.0 0 1 {name=l149 lab=VCC}
C {lab_pin.sym} 440.0 2080.0 0 1 {name=l150 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2080 0 0 {name=MO3 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 2110.0 0 1 {name=l151 lab=IB3}
C {lab_pin.sym} 820.0 2080.0 0 0 {name=l152 lab=PG}
C {lab_pin.sym} 860.0 2050.0 0 1 {name=l153 lab=VCC}
C {lab_pin.sym} 860.0 2080.0 0 1 {name=l154 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2080 0 0 {name=MO4 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 2110.0 0 1 {name=l155 lab=IB4}
C {lab_pin.sym} 1240.0 2080.0 0 0 {name=l156 lab=PG}
C {lab_pin.sym} 1280.0 2050.0 0 1 {name=l157 lab=VCC}
C {lab_pin.sym} 1280.0 2080.0 0 1 {name=l158 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2080 0 0 {name=MO5 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2110.0 0 1 {name=l159 lab=IB5}
C {lab_pin.sym} 1660.0 2080.0 0 0 {name=l160 lab=PG}
C {lab_pin.sym} 1700.0 2050.0 0 1 {name=l161 lab=VCC}
C {lab_pin.sym} 1700.0 2080.0 0 1 {name=l162 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MO6 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 2370.0 0 1 {name=l163 lab=IB6}
C {lab_pin.sym} -20.0 2340.0 0 0 {name=l164 lab=PG}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l165 lab=VCC}
C {lab_pin.sym} 20.0 2340.0 0 1 {name=l166 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2340 0 0 {name=MO7 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 2370.0 0 1 {name=l167 lab=IB7}
C {lab_pin.sym} 400.0 2340.0 0 0 {name=l168 lab=PG}
C {lab_pin.sym} 440.0 2310.0 0 1 {name=l169 lab=VCC}
C {lab_pin.sym} 440.0 2340.0 0 1 {name=l170 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2340 0 0 {name=MO8 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 2370.0 0 1 {name=l171 lab=IB8}
C {lab_pin.sym} 820.0 2340.0 0 0 {name=l172 lab=PG}
C {lab_pin.sym} 860.0 2310.0 0 1 {name=l173 lab=VCC}
C {lab_pin.sym} 860.0 2340.0 0 1 {name=l174 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 880 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MO9 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 2370.0 0 1 {name=l175 lab=IB9}
C {lab_pin.sym} 1240.0 2340.0 0 0 {name=l176 lab=PG}
C {lab_pin.sym} 1280.0 2310.0 0 1 {name=l177 lab=VCC}
C {lab_pin.sym} 1280.0 2340.0 0 1 {name=l178 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2340 0 0 {name=MO10 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2370.0 0 1 {name=l179 lab=IB10}
C {lab_pin.sym} 1660.0 2340.0 0 0 {name=l180 lab=PG}
C {lab_pin.sym} 1700.0 2310.0 0 1 {name=l181 lab=VCC}
C {lab_pin.sym} 1700.0 2340.0 0 1 {name=l182 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1720 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MO11 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 2630.0 0 1 {name=l183 lab=IB11}
C {lab_pin.sym} -20.0 2600.0 0 0 {name=l184 lab=PG}
C {lab_pin.sym} 20.0 2570.0 0 1 {name=l185 lab=VCC}
C {lab_pin.sym} 20.0 2600.0 0 1 {name=l186 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2600 0 0 {name=MO12 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 2630.0 0 1 {name=l187 lab=IB12}
C {lab_pin.sym} 400.0 2600.0 0 0 {name=l188 lab=PG}
C {lab_pin.sym} 440.0 2570.0 0 1 {name=l189 lab=VCC}
C {lab_pin.sym} 440.0 2600.0 0 1 {name=l190 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 460 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2600 0 0 {name=MO13 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 2630.0 0 1 {name=l191 lab=IB13}
C {lab_pin.sym} 820.0 2600.0 0 0 {name=l192 lab=PG}
C {lab_pin.sym} 860.0 2570.0 0 1 {name=l193 lab=VCC}
C {lab_pin.sym} 860.0 2600.0 0 1 {name=l194 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 880 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2600 0 0 {name=MO14 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 2630.0 0 1 {name=l195 lab=IB14}
C {lab_pin.sym} 1240.0 2600.0 0 0 {name=l196 lab=PG}
C {lab_pin.sym} 1280.0 2570.0 0 1 {name=l197 lab=VCC}
C {lab_pin.sym} 1280.0 2600.0 0 1 {name=l198 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1300 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2600 0 0 {name=MO15 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 2630.0 0 1 {name=l199 lab=IB15}
C {lab_pin.sym} 1660.0 2600.0 0 0 {name=l200 lab=PG}
C {lab_pin.sym} 1700.0 2570.0 0 1 {name=l201 lab=VCC}
C {lab_pin.sym} 1700.0 2600.0 0 1 {name=l202 lab=VCC}
T {50 uA output, 1:1 with MP1, short to keep the gate line near 1.5 pF} 1720 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW1 C=40f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 2830.0 0 1 {name=l203 lab=PG}
C {lab_pin.sym} 0.0 2890.0 0 1 {name=l204 lab=VSS}
T {wire estimate, gate line along sixteen outputs} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2860 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 2830.0 0 1 {name=l205 lab=VREF}
C {lab_pin.sym} 420.0 2890.0 0 1 {name=l206 lab=VSS}
T {wire estimate to the regulator} 460 2790 0 0 0.2 0.2 {}
