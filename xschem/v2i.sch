v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=GAIN3}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=GAIN2}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=GAIN1}
C {ipin.sym} -560 -40 0 0 {name=p5 lab=GAIN0}
C {iopin.sym} -560 0 0 0 {name=p6 lab=IB}
C {opin.sym} -560 40 0 0 {name=p7 lab=ITUNE}
C {iopin.sym} -560 80 0 0 {name=p8 lab=VREG}
C {iopin.sym} -560 120 0 0 {name=p9 lab=VCC}
C {iopin.sym} -560 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=E1}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {IB sink} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 -30.0 0 1 {name=l5 lab=E1}
C {lab_pin.sym} 420.0 30.0 0 1 {name=l6 lab=VSS}
T {0.25 V of degeneration} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l7 lab=BP}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l9 lab=E2}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l10 lab=VSS}
T {copy of IB for the PMOS mirror. Degenerated, because its collector moves with VCC} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R2 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 -30.0 0 1 {name=l11 lab=E2}
C {lab_pin.sym} 1260.0 30.0 0 1 {name=l12 lab=VSS}
T {degeneration} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M1 w=16u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l13 lab=BP}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l16 lab=VCC}
T {mirror reference, 50 uA, long for flicker} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RF1 body=VSS w=0.5e-6 l=36e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0.0 230.0 0 1 {name=l17 lab=BP}
C {lab_pin.sym} 0.0 290.0 0 1 {name=l18 lab=BPF}
T {gate filter, about 120 kOhm, a corner near 1.3 MHz. A longer time constant than 0.12 us would still be settling when the band search counts} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CF1 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 230.0 0 1 {name=l19 lab=BPF}
C {lab_pin.sym} 420.0 290.0 0 1 {name=l20 lab=VCC}
T {1 pF to VCC, so supply steps reach gate and source alike} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M2 w=8.64u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l21 lab=ITUNE}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l22 lab=BPF}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l24 lab=VCC}
T {27 uA floor. It is all of ITUNE with VTUNE high, so it sets the ring's highest frequency at every code} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M3 w=1.92u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l25 lab=AG}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l26 lab=BPF}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l28 lab=VCC}
T {6 uA for Q3} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 260 0 0 {name=R3 body=VSS w=0.5e-6 l=20.5e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 1680.0 230.0 0 1 {name=l29 lab=AG}
C {lab_pin.sym} 1680.0 290.0 0 1 {name=l30 lab=CA}
T {drops 0.4 V, keeps Q3 under 1.5 V when cold} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q3 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l31 lab=CA}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l32 lab=BB}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l34 lab=VSS}
T {VBE reference, low density for a steep slope} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M4 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 1 {name=l35 lab=TR}
C {lab_pin.sym} 400.0 520.0 0 0 {name=l36 lab=AG}
C {lab_pin.sym} 440.0 550.0 0 1 {name=l37 lab=BB}
C {lab_pin.sym} 440.0 520.0 0 1 {name=l38 lab=VSS}
T {follower, holds BB at the VBE of Q3} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=R4 body=VSS w=1e-6 l=125e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 490.0 0 1 {name=l39 lab=BB}
C {lab_pin.sym} 840.0 550.0 0 1 {name=l40 lab=VSS}
T {VBE over 32.5 kOhm, about 20 uA at 25 C, falling when hot} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 520 0 0 {name=C4 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260.0 490.0 0 1 {name=l41 lab=AG}
C {lab_pin.sym} 1260.0 550.0 0 1 {name=l42 lab=VSS}
T {VBE loop compensation} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=M5 w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l43 lab=TR}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l44 lab=TR}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l46 lab=VCC}
T {falling reference} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RF2 body=VSS w=0.5e-6 l=36e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 0.0 750.0 0 1 {name=l47 lab=TR}
C {lab_pin.sym} 0.0 810.0 0 1 {name=l48 lab=TRF}
T {gate filter} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 780 0 0 {name=CF2 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 750.0 0 1 {name=l49 lab=TRF}
C {lab_pin.sym} 420.0 810.0 0 1 {name=l50 lab=VCC}
T {gate filter} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=M6 w=1.6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 810.0 0 1 {name=l51 lab=KD}
C {lab_pin.sym} 820.0 780.0 0 0 {name=l52 lab=BPF}
C {lab_pin.sym} 860.0 750.0 0 1 {name=l53 lab=VCC}
C {lab_pin.sym} 860.0 780.0 0 1 {name=l54 lab=VCC}
T {5 uA} 880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 750.0 0 1 {name=l55 lab=KD}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l56 lab=KD}
C {lab_pin.sym} 1280.0 810.0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1280.0 780.0 0 1 {name=l58 lab=VSS}
T {sink reference} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=R5 body=VSS w=0.5e-6 l=288e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 750.0 0 1 {name=l59 lab=VREG}
C {lab_pin.sym} 1680.0 810.0 0 1 {name=l60 lab=VR2}
T {VREG/2 divider, 150 kOhm. The pair is balanced at the preset voltage whatever VREG is} 1720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R6 body=VSS w=0.5e-6 l=288e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 1010.0 0 1 {name=l61 lab=VR2}
C {lab_pin.sym} 0.0 1070.0 0 1 {name=l62 lab=VSS}
T {VREG/2 divider} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=C6 w=31.6e-6 l=31.6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 1010.0 0 1 {name=l63 lab=VR2}
C {lab_pin.sym} 420.0 1070.0 0 1 {name=l64 lab=VSS}
T {1.5 pF, filters the divider noise, 0.11 us} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MS1 w=10.66u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1070.0 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 820.0 1040.0 0 0 {name=l66 lab=TRF}
C {lab_pin.sym} 860.0 1010.0 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 860.0 1040.0 0 1 {name=l68 lab=VCC}
T {27 uA at 25 C, falling when hot. Less the 8 uA sink, it is the centre current of the tuning branch} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=MI1 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1070.0 0 1 {name=l69 lab=D1}
C {lab_pin.sym} 1240.0 1040.0 0 0 {name=l70 lab=VTUNE}
C {lab_pin.sym} 1280.0 1010.0 0 1 {name=l71 lab=S1}
C {lab_pin.sym} 1280.0 1040.0 0 1 {name=l72 lab=VCC}
T {input. The well on VCC raises the threshold, so it stays saturated down to VTUNE = 0} 1300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MK1 w=3.18u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1010.0 0 1 {name=l73 lab=D1}
C {lab_pin.sym} 1660.0 1040.0 0 0 {name=l74 lab=KD}
C {lab_pin.sym} 1700.0 1070.0 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1700.0 1040.0 0 1 {name=l76 lab=VSS}
T {8 uA. The input current is held here, so S1 follows VTUNE and the bridge alone sets the gain} 1720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MF1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l77 lab=S1}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l80 lab=VSS}
T {feedback, takes the source current the bridge leaves} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MS2 w=10.66u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1330.0 0 1 {name=l81 lab=S2}
C {lab_pin.sym} 400.0 1300.0 0 0 {name=l82 lab=TRF}
C {lab_pin.sym} 440.0 1270.0 0 1 {name=l83 lab=VCC}
C {lab_pin.sym} 440.0 1300.0 0 1 {name=l84 lab=VCC}
T {source, matched} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MI2 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1330.0 0 1 {name=l85 lab=D2}
C {lab_pin.sym} 820.0 1300.0 0 0 {name=l86 lab=VR2}
C {lab_pin.sym} 860.0 1270.0 0 1 {name=l87 lab=S2}
C {lab_pin.sym} 860.0 1300.0 0 1 {name=l88 lab=VCC}
T {reference input} 880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MK2 w=3.18u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 1270.0 0 1 {name=l89 lab=D2}
C {lab_pin.sym} 1240.0 1300.0 0 0 {name=l90 lab=KD}
C {lab_pin.sym} 1280.0 1330.0 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1280.0 1300.0 0 1 {name=l92 lab=VSS}
T {sink, matched} 1300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1300 0 0 {name=MF2 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 1270.0 0 1 {name=l93 lab=S2}
C {lab_pin.sym} 1660.0 1300.0 0 0 {name=l94 lab=D2}
C {lab_pin.sym} 1700.0 1330.0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700.0 1300.0 0 1 {name=l96 lab=VSS}
T {feedback, matched} 1720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MO w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l97 lab=PO}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l98 lab=D1}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l100 lab=VSS}
T {copy of MF1. Its drain sits near S1, as the drain of MF1 does} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MP w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 1590.0 0 1 {name=l101 lab=PO}
C {lab_pin.sym} 400.0 1560.0 0 0 {name=l102 lab=PO}
C {lab_pin.sym} 440.0 1530.0 0 1 {name=l103 lab=VCC}
C {lab_pin.sym} 440.0 1560.0 0 1 {name=l104 lab=VCC}
T {output mirror} 460 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MQ w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 1590.0 0 1 {name=l105 lab=ITUNE}
C {lab_pin.sym} 820.0 1560.0 0 0 {name=l106 lab=PO}
C {lab_pin.sym} 860.0 1530.0 0 1 {name=l107 lab=VCC}
C {lab_pin.sym} 860.0 1560.0 0 1 {name=l108 lab=VCC}
T {output mirror} 880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1560 0 0 {name=RA16 body=VSS w=1e-6 l=45.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1530.0 0 1 {name=l109 lab=S1}
C {lab_pin.sym} 1260.0 1590.0 0 1 {name=l110 lab=A15}
T {bridge end, 11699 Ohm. Twice this sets the gain of code 15} 1300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1560 0 0 {name=RA15 body=VSS w=1e-6 l=3.58e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 1530.0 0 1 {name=l111 lab=A15}
C {lab_pin.sym} 1680.0 1590.0 0 1 {name=l112 lab=A14}
T {990 Ohm, removed by MW15. Segment lengths come from simulation with the switches in place, so that each code has 1.08 times the gain of the one below} 1720 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RA14 body=VSS w=1e-6 l=4.10e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 1790.0 0 1 {name=l113 lab=A14}
C {lab_pin.sym} 0.0 1850.0 0 1 {name=l114 lab=A13}
T {1123 Ohm} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=RA13 body=VSS w=1e-6 l=4.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 1790.0 0 1 {name=l115 lab=A13}
C {lab_pin.sym} 420.0 1850.0 0 1 {name=l116 lab=A12}
T {1169 Ohm} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1820 0 0 {name=RA12 body=VSS w=1e-6 l=4.95e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 1790.0 0 1 {name=l117 lab=A12}
C {lab_pin.sym} 840.0 1850.0 0 1 {name=l118 lab=A11}
T {1342 Ohm} 880 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1820 0 0 {name=RA11 body=VSS w=1e-6 l=5.23e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 1790.0 0 1 {name=l119 lab=A11}
C {lab_pin.sym} 1260.0 1850.0 0 1 {name=l120 lab=A10}
T {1413 Ohm} 1300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1820 0 0 {name=RA10 body=VSS w=1e-6 l=5.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 1790.0 0 1 {name=l121 lab=A10}
C {lab_pin.sym} 1680.0 1850.0 0 1 {name=l122 lab=A9}
T {1580 Ohm} 1720 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RA9 body=VSS w=1e-6 l=6.26e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 2050.0 0 1 {name=l123 lab=A9}
C {lab_pin.sym} 0.0 2110.0 0 1 {name=l124 lab=A8}
T {1678 Ohm} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2080 0 0 {name=RA8 body=VSS w=1e-6 l=7.13e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 2050.0 0 1 {name=l125 lab=A8}
C {lab_pin.sym} 420.0 2110.0 0 1 {name=l126 lab=A7}
T {1901 Ohm} 460 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2080 0 0 {name=RA7 body=VSS w=1e-6 l=7.66e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2050.0 0 1 {name=l127 lab=A7}
C {lab_pin.sym} 840.0 2110.0 0 1 {name=l128 lab=A6}
T {2037 Ohm} 880 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2080 0 0 {name=RA6 body=VSS w=1e-6 l=8.54e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2050.0 0 1 {name=l129 lab=A6}
C {lab_pin.sym} 1260.0 2110.0 0 1 {name=l130 lab=A5}
T {2264 Ohm} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=RA5 body=VSS w=1e-6 l=9.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 2050.0 0 1 {name=l131 lab=A5}
C {lab_pin.sym} 1680.0 2110.0 0 1 {name=l132 lab=A4}
T {2454 Ohm} 1720 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RA4 body=VSS w=1e-6 l=10.40e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 2310.0 0 1 {name=l133 lab=A4}
C {lab_pin.sym} 0.0 2370.0 0 1 {name=l134 lab=A3}
T {2741 Ohm} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2340 0 0 {name=RA3 body=VSS w=1e-6 l=11.37e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 2310.0 0 1 {name=l135 lab=A3}
C {lab_pin.sym} 420.0 2370.0 0 1 {name=l136 lab=A2}
T {2990 Ohm} 460 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2340 0 0 {name=RA2 body=VSS w=1e-6 l=12.67e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2310.0 0 1 {name=l137 lab=A2}
C {lab_pin.sym} 840.0 2370.0 0 1 {name=l138 lab=A1}
T {3324 Ohm} 880 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2340 0 0 {name=RA1 body=VSS w=1e-6 l=15.05e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2310.0 0 1 {name=l139 lab=A1}
C {lab_pin.sym} 1260.0 2370.0 0 1 {name=l140 lab=MID}
T {3935 Ohm} 1300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2340 0 0 {name=RB16 body=VSS w=1e-6 l=45.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 2310.0 0 1 {name=l141 lab=S2}
C {lab_pin.sym} 1680.0 2370.0 0 1 {name=l142 lab=B15}
T {mirror of RA16} 1720 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RB15 body=VSS w=1e-6 l=3.58e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 2570.0 0 1 {name=l143 lab=B15}
C {lab_pin.sym} 0.0 2630.0 0 1 {name=l144 lab=B14}
T {mirror of RA15} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2600 0 0 {name=RB14 body=VSS w=1e-6 l=4.10e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 2570.0 0 1 {name=l145 lab=B14}
C {lab_pin.sym} 420.0 2630.0 0 1 {name=l146 lab=B13}
T {mirror of RA14} 460 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2600 0 0 {name=RB13 body=VSS w=1e-6 l=4.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2570.0 0 1 {name=l147 lab=B13}
C {lab_pin.sym} 840.0 2630.0 0 1 {name=l148 lab=B12}
T {mirror of RA13} 880 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2600 0 0 {name=RB12 body=VSS w=1e-6 l=4.95e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2570.0 0 1 {name=l149 lab=B12}
C {lab_pin.sym} 1260.0 2630.0 0 1 {name=l150 lab=B11}
T {mirror of RA12} 1300 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2600 0 0 {name=RB11 body=VSS w=1e-6 l=5.23e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 2570.0 0 1 {name=l151 lab=B11}
C {lab_pin.sym} 1680.0 2630.0 0 1 {name=l152 lab=B10}
T {mirror of RA11} 1720 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RB10 body=VSS w=1e-6 l=5.88e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 2830.0 0 1 {name=l153 lab=B10}
C {lab_pin.sym} 0.0 2890.0 0 1 {name=l154 lab=B9}
T {mirror of RA10} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2860 0 0 {name=RB9 body=VSS w=1e-6 l=6.26e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 2830.0 0 1 {name=l155 lab=B9}
C {lab_pin.sym} 420.0 2890.0 0 1 {name=l156 lab=B8}
T {mirror of RA9} 460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2860 0 0 {name=RB8 body=VSS w=1e-6 l=7.13e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 2830.0 0 1 {name=l157 lab=B8}
C {lab_pin.sym} 840.0 2890.0 0 1 {name=l158 lab=B7}
T {mirror of RA8} 880 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2860 0 0 {name=RB7 body=VSS w=1e-6 l=7.66e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 2830.0 0 1 {name=l159 lab=B7}
C {lab_pin.sym} 1260.0 2890.0 0 1 {name=l160 lab=B6}
T {mirror of RA7} 1300 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2860 0 0 {name=RB6 body=VSS w=1e-6 l=8.54e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 2830.0 0 1 {name=l161 lab=B6}
C {lab_pin.sym} 1680.0 2890.0 0 1 {name=l162 lab=B5}
T {mirror of RA6} 1720 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=RB5 body=VSS w=1e-6 l=9.28e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 0.0 3090.0 0 1 {name=l163 lab=B5}
C {lab_pin.sym} 0.0 3150.0 0 1 {name=l164 lab=B4}
T {mirror of RA5} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3120 0 0 {name=RB4 body=VSS w=1e-6 l=10.40e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 420.0 3090.0 0 1 {name=l165 lab=B4}
C {lab_pin.sym} 420.0 3150.0 0 1 {name=l166 lab=B3}
T {mirror of RA4} 460 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3120 0 0 {name=RB3 body=VSS w=1e-6 l=11.37e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 840.0 3090.0 0 1 {name=l167 lab=B3}
C {lab_pin.sym} 840.0 3150.0 0 1 {name=l168 lab=B2}
T {mirror of RA3} 880 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3120 0 0 {name=RB2 body=VSS w=1e-6 l=12.67e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1260.0 3090.0 0 1 {name=l169 lab=B2}
C {lab_pin.sym} 1260.0 3150.0 0 1 {name=l170 lab=B1}
T {mirror of RA2} 1300 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3120 0 0 {name=RB1 body=VSS w=1e-6 l=15.05e-6 m=1 b=0 model=rppd spiceprefix=X}
C {lab_pin.sym} 1680.0 3090.0 0 1 {name=l171 lab=B1}
C {lab_pin.sym} 1680.0 3150.0 0 1 {name=l172 lab=MID}
T {mirror of RA1} 1720 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MW1 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 3410.0 0 1 {name=l173 lab=A1}
C {lab_pin.sym} -20.0 3380.0 0 0 {name=l174 lab=G1}
C {lab_pin.sym} 20.0 3350.0 0 1 {name=l175 lab=B1}
C {lab_pin.sym} 20.0 3380.0 0 1 {name=l176 lab=VCC}
T {closed when every GAIN bit of its own code is high. It then shorts the bridge inside it, so code k leaves segments k+1 to 16. It carries only the difference current, none at VTUNE = VREG/2} 40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3380 0 0 {name=MU1 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 3410.0 0 1 {name=l177 lab=G1}
C {lab_pin.sym} 400.0 3380.0 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 440.0 3350.0 0 1 {name=l179 lab=VCC}
C {lab_pin.sym} 440.0 3380.0 0 1 {name=l180 lab=VCC}
T {weak pull-up to VCC, under 1 uA while the stack conducts} 460 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3380 0 0 {name=MN1_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 3350.0 0 1 {name=l181 lab=G1}
C {lab_pin.sym} 820.0 3380.0 0 0 {name=l182 lab=GAIN0}
C {lab_pin.sym} 860.0 3410.0 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 860.0 3380.0 0 1 {name=l184 lab=VSS}
T {level shifter, the stack is the AND of the switch's bits} 880 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3380 0 0 {name=MW2 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 3410.0 0 1 {name=l185 lab=A2}
C {lab_pin.sym} 1240.0 3380.0 0 0 {name=l186 lab=G2}
C {lab_pin.sym} 1280.0 3350.0 0 1 {name=l187 lab=B2}
C {lab_pin.sym} 1280.0 3380.0 0 1 {name=l188 lab=VCC}
T {closed for code 2 and the codes that hold all its bits} 1300 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3380 0 0 {name=MU2 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 3410.0 0 1 {name=l189 lab=G2}
C {lab_pin.sym} 1660.0 3380.0 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1700.0 3350.0 0 1 {name=l191 lab=VCC}
C {lab_pin.sym} 1700.0 3380.0 0 1 {name=l192 lab=VCC}
T {pull-up} 1720 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MN2_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 3610.0 0 1 {name=l193 lab=G2}
C {lab_pin.sym} -20.0 3640.0 0 0 {name=l194 lab=GAIN1}
C {lab_pin.sym} 20.0 3670.0 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20.0 3640.0 0 1 {name=l196 lab=VSS}
T {stack, GAIN1} 40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3640 0 0 {name=MW3 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 3670.0 0 1 {name=l197 lab=A3}
C {lab_pin.sym} 400.0 3640.0 0 0 {name=l198 lab=G3}
C {lab_pin.sym} 440.0 3610.0 0 1 {name=l199 lab=B3}
C {lab_pin.sym} 440.0 3640.0 0 1 {name=l200 lab=VCC}
T {closed for code 3 and the codes that hold all its bits} 460 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3640 0 0 {name=MU3 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 3670.0 0 1 {name=l201 lab=G3}
C {lab_pin.sym} 820.0 3640.0 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 860.0 3610.0 0 1 {name=l203 lab=VCC}
C {lab_pin.sym} 860.0 3640.0 0 1 {name=l204 lab=VCC}
T {pull-up} 880 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3640 0 0 {name=MN3_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 3610.0 0 1 {name=l205 lab=G3}
C {lab_pin.sym} 1240.0 3640.0 0 0 {name=l206 lab=GAIN1}
C {lab_pin.sym} 1280.0 3670.0 0 1 {name=l207 lab=N3_1}
C {lab_pin.sym} 1280.0 3640.0 0 1 {name=l208 lab=VSS}
T {stack, GAIN1 and GAIN0} 1300 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3640 0 0 {name=MN3_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 3610.0 0 1 {name=l209 lab=N3_1}
C {lab_pin.sym} 1660.0 3640.0 0 0 {name=l210 lab=GAIN0}
C {lab_pin.sym} 1700.0 3670.0 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1700.0 3640.0 0 1 {name=l212 lab=VSS}
T {stack} 1720 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MW4 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 3930.0 0 1 {name=l213 lab=A4}
C {lab_pin.sym} -20.0 3900.0 0 0 {name=l214 lab=G4}
C {lab_pin.sym} 20.0 3870.0 0 1 {name=l215 lab=B4}
C {lab_pin.sym} 20.0 3900.0 0 1 {name=l216 lab=VCC}
T {closed for code 4 and the codes that hold all its bits} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3900 0 0 {name=MU4 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 3930.0 0 1 {name=l217 lab=G4}
C {lab_pin.sym} 400.0 3900.0 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 440.0 3870.0 0 1 {name=l219 lab=VCC}
C {lab_pin.sym} 440.0 3900.0 0 1 {name=l220 lab=VCC}
T {pull-up} 460 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3900 0 0 {name=MN4_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 3870.0 0 1 {name=l221 lab=G4}
C {lab_pin.sym} 820.0 3900.0 0 0 {name=l222 lab=GAIN2}
C {lab_pin.sym} 860.0 3930.0 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 860.0 3900.0 0 1 {name=l224 lab=VSS}
T {stack, GAIN2} 880 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3900 0 0 {name=MW5 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 3930.0 0 1 {name=l225 lab=A5}
C {lab_pin.sym} 1240.0 3900.0 0 0 {name=l226 lab=G5}
C {lab_pin.sym} 1280.0 3870.0 0 1 {name=l227 lab=B5}
C {lab_pin.sym} 1280.0 3900.0 0 1 {name=l228 lab=VCC}
T {closed for code 5 and the codes that hold all its bits} 1300 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3900 0 0 {name=MU5 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 3930.0 0 1 {name=l229 lab=G5}
C {lab_pin.sym} 1660.0 3900.0 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1700.0 3870.0 0 1 {name=l231 lab=VCC}
C {lab_pin.sym} 1700.0 3900.0 0 1 {name=l232 lab=VCC}
T {pull-up} 1720 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=MN5_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 4130.0 0 1 {name=l233 lab=G5}
C {lab_pin.sym} -20.0 4160.0 0 0 {name=l234 lab=GAIN2}
C {lab_pin.sym} 20.0 4190.0 0 1 {name=l235 lab=N5_1}
C {lab_pin.sym} 20.0 4160.0 0 1 {name=l236 lab=VSS}
T {stack, GAIN2 and GAIN0} 40 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4160 0 0 {name=MN5_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 4130.0 0 1 {name=l237 lab=N5_1}
C {lab_pin.sym} 400.0 4160.0 0 0 {name=l238 lab=GAIN0}
C {lab_pin.sym} 440.0 4190.0 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 440.0 4160.0 0 1 {name=l240 lab=VSS}
T {stack} 460 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4160 0 0 {name=MW6 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 4190.0 0 1 {name=l241 lab=A6}
C {lab_pin.sym} 820.0 4160.0 0 0 {name=l242 lab=G6}
C {lab_pin.sym} 860.0 4130.0 0 1 {name=l243 lab=B6}
C {lab_pin.sym} 860.0 4160.0 0 1 {name=l244 lab=VCC}
T {closed for code 6 and the codes that hold all its bits} 880 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4160 0 0 {name=MU6 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 4190.0 0 1 {name=l245 lab=G6}
C {lab_pin.sym} 1240.0 4160.0 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 1280.0 4130.0 0 1 {name=l247 lab=VCC}
C {lab_pin.sym} 1280.0 4160.0 0 1 {name=l248 lab=VCC}
T {pull-up} 1300 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4160 0 0 {name=MN6_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 4130.0 0 1 {name=l249 lab=G6}
C {lab_pin.sym} 1660.0 4160.0 0 0 {name=l250 lab=GAIN2}
C {lab_pin.sym} 1700.0 4190.0 0 1 {name=l251 lab=N6_1}
C {lab_pin.sym} 1700.0 4160.0 0 1 {name=l252 lab=VSS}
T {stack, GAIN2 and GAIN1} 1720 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4420 0 0 {name=MN6_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 4390.0 0 1 {name=l253 lab=N6_1}
C {lab_pin.sym} -20.0 4420.0 0 0 {name=l254 lab=GAIN1}
C {lab_pin.sym} 20.0 4450.0 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 20.0 4420.0 0 1 {name=l256 lab=VSS}
T {stack} 40 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4420 0 0 {name=MW7 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 4450.0 0 1 {name=l257 lab=A7}
C {lab_pin.sym} 400.0 4420.0 0 0 {name=l258 lab=G7}
C {lab_pin.sym} 440.0 4390.0 0 1 {name=l259 lab=B7}
C {lab_pin.sym} 440.0 4420.0 0 1 {name=l260 lab=VCC}
T {closed for code 7 and the codes that hold all its bits} 460 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4420 0 0 {name=MU7 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 4450.0 0 1 {name=l261 lab=G7}
C {lab_pin.sym} 820.0 4420.0 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 860.0 4390.0 0 1 {name=l263 lab=VCC}
C {lab_pin.sym} 860.0 4420.0 0 1 {name=l264 lab=VCC}
T {pull-up} 880 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4420 0 0 {name=MN7_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 4390.0 0 1 {name=l265 lab=G7}
C {lab_pin.sym} 1240.0 4420.0 0 0 {name=l266 lab=GAIN2}
C {lab_pin.sym} 1280.0 4450.0 0 1 {name=l267 lab=N7_1}
C {lab_pin.sym} 1280.0 4420.0 0 1 {name=l268 lab=VSS}
T {stack, GAIN2 and GAIN1 and GAIN0} 1300 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4420 0 0 {name=MN7_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 4390.0 0 1 {name=l269 lab=N7_1}
C {lab_pin.sym} 1660.0 4420.0 0 0 {name=l270 lab=GAIN1}
C {lab_pin.sym} 1700.0 4450.0 0 1 {name=l271 lab=N7_2}
C {lab_pin.sym} 1700.0 4420.0 0 1 {name=l272 lab=VSS}
T {stack} 1720 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=MN7_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 4650.0 0 1 {name=l273 lab=N7_2}
C {lab_pin.sym} -20.0 4680.0 0 0 {name=l274 lab=GAIN0}
C {lab_pin.sym} 20.0 4710.0 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 20.0 4680.0 0 1 {name=l276 lab=VSS}
T {stack} 40 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4680 0 0 {name=MW8 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 4710.0 0 1 {name=l277 lab=A8}
C {lab_pin.sym} 400.0 4680.0 0 0 {name=l278 lab=G8}
C {lab_pin.sym} 440.0 4650.0 0 1 {name=l279 lab=B8}
C {lab_pin.sym} 440.0 4680.0 0 1 {name=l280 lab=VCC}
T {closed for code 8 and the codes that hold all its bits} 460 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4680 0 0 {name=MU8 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 4710.0 0 1 {name=l281 lab=G8}
C {lab_pin.sym} 820.0 4680.0 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 860.0 4650.0 0 1 {name=l283 lab=VCC}
C {lab_pin.sym} 860.0 4680.0 0 1 {name=l284 lab=VCC}
T {pull-up} 880 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4680 0 0 {name=MN8_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 4650.0 0 1 {name=l285 lab=G8}
C {lab_pin.sym} 1240.0 4680.0 0 0 {name=l286 lab=GAIN3}
C {lab_pin.sym} 1280.0 4710.0 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1280.0 4680.0 0 1 {name=l288 lab=VSS}
T {stack, GAIN3} 1300 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4680 0 0 {name=MW9 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 4710.0 0 1 {name=l289 lab=A9}
C {lab_pin.sym} 1660.0 4680.0 0 0 {name=l290 lab=G9}
C {lab_pin.sym} 1700.0 4650.0 0 1 {name=l291 lab=B9}
C {lab_pin.sym} 1700.0 4680.0 0 1 {name=l292 lab=VCC}
T {closed for code 9 and the codes that hold all its bits} 1720 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4940 0 0 {name=MU9 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20.0 4970.0 0 1 {name=l293 lab=G9}
C {lab_pin.sym} -20.0 4940.0 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 20.0 4910.0 0 1 {name=l295 lab=VCC}
C {lab_pin.sym} 20.0 4940.0 0 1 {name=l296 lab=VCC}
T {pull-up} 40 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4940 0 0 {name=MN9_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 4910.0 0 1 {name=l297 lab=G9}
C {lab_pin.sym} 400.0 4940.0 0 0 {name=l298 lab=GAIN3}
C {lab_pin.sym} 440.0 4970.0 0 1 {name=l299 lab=N9_1}
C {lab_pin.sym} 440.0 4940.0 0 1 {name=l300 lab=VSS}
T {stack, GAIN3 and GAIN0} 460 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4940 0 0 {name=MN9_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 4910.0 0 1 {name=l301 lab=N9_1}
C {lab_pin.sym} 820.0 4940.0 0 0 {name=l302 lab=GAIN0}
C {lab_pin.sym} 860.0 4970.0 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 860.0 4940.0 0 1 {name=l304 lab=VSS}
T {stack} 880 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4940 0 0 {name=MW10 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 4970.0 0 1 {name=l305 lab=A10}
C {lab_pin.sym} 1240.0 4940.0 0 0 {name=l306 lab=G10}
C {lab_pin.sym} 1280.0 4910.0 0 1 {name=l307 lab=B10}
C {lab_pin.sym} 1280.0 4940.0 0 1 {name=l308 lab=VCC}
T {closed for code 10 and the codes that hold all its bits} 1300 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4940 0 0 {name=MU10 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700.0 4970.0 0 1 {name=l309 lab=G10}
C {lab_pin.sym} 1660.0 4940.0 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 1700.0 4910.0 0 1 {name=l311 lab=VCC}
C {lab_pin.sym} 1700.0 4940.0 0 1 {name=l312 lab=VCC}
T {pull-up} 1720 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5200 0 0 {name=MN10_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5170.0 0 1 {name=l313 lab=G10}
C {lab_pin.sym} -20.0 5200.0 0 0 {name=l314 lab=GAIN3}
C {lab_pin.sym} 20.0 5230.0 0 1 {name=l315 lab=N10_1}
C {lab_pin.sym} 20.0 5200.0 0 1 {name=l316 lab=VSS}
T {stack, GAIN3 and GAIN1} 40 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5200 0 0 {name=MN10_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 5170.0 0 1 {name=l317 lab=N10_1}
C {lab_pin.sym} 400.0 5200.0 0 0 {name=l318 lab=GAIN1}
C {lab_pin.sym} 440.0 5230.0 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 440.0 5200.0 0 1 {name=l320 lab=VSS}
T {stack} 460 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5200 0 0 {name=MW11 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 5230.0 0 1 {name=l321 lab=A11}
C {lab_pin.sym} 820.0 5200.0 0 0 {name=l322 lab=G11}
C {lab_pin.sym} 860.0 5170.0 0 1 {name=l323 lab=B11}
C {lab_pin.sym} 860.0 5200.0 0 1 {name=l324 lab=VCC}
T {closed for code 11 and the codes that hold all its bits} 880 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5200 0 0 {name=MU11 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 5230.0 0 1 {name=l325 lab=G11}
C {lab_pin.sym} 1240.0 5200.0 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 1280.0 5170.0 0 1 {name=l327 lab=VCC}
C {lab_pin.sym} 1280.0 5200.0 0 1 {name=l328 lab=VCC}
T {pull-up} 1300 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5200 0 0 {name=MN11_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5170.0 0 1 {name=l329 lab=G11}
C {lab_pin.sym} 1660.0 5200.0 0 0 {name=l330 lab=GAIN3}
C {lab_pin.sym} 1700.0 5230.0 0 1 {name=l331 lab=N11_1}
C {lab_pin.sym} 1700.0 5200.0 0 1 {name=l332 lab=VSS}
T {stack, GAIN3 and GAIN1 and GAIN0} 1720 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5460 0 0 {name=MN11_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5430.0 0 1 {name=l333 lab=N11_1}
C {lab_pin.sym} -20.0 5460.0 0 0 {name=l334 lab=GAIN1}
C {lab_pin.sym} 20.0 5490.0 0 1 {name=l335 lab=N11_2}
C {lab_pin.sym} 20.0 5460.0 0 1 {name=l336 lab=VSS}
T {stack} 40 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5460 0 0 {name=MN11_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 5430.0 0 1 {name=l337 lab=N11_2}
C {lab_pin.sym} 400.0 5460.0 0 0 {name=l338 lab=GAIN0}
C {lab_pin.sym} 440.0 5490.0 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 440.0 5460.0 0 1 {name=l340 lab=VSS}
T {stack} 460 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5460 0 0 {name=MW12 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 5490.0 0 1 {name=l341 lab=A12}
C {lab_pin.sym} 820.0 5460.0 0 0 {name=l342 lab=G12}
C {lab_pin.sym} 860.0 5430.0 0 1 {name=l343 lab=B12}
C {lab_pin.sym} 860.0 5460.0 0 1 {name=l344 lab=VCC}
T {closed for code 12 and the codes that hold all its bits} 880 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5460 0 0 {name=MU12 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 5490.0 0 1 {name=l345 lab=G12}
C {lab_pin.sym} 1240.0 5460.0 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 1280.0 5430.0 0 1 {name=l347 lab=VCC}
C {lab_pin.sym} 1280.0 5460.0 0 1 {name=l348 lab=VCC}
T {pull-up} 1300 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5460 0 0 {name=MN12_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5430.0 0 1 {name=l349 lab=G12}
C {lab_pin.sym} 1660.0 5460.0 0 0 {name=l350 lab=GAIN3}
C {lab_pin.sym} 1700.0 5490.0 0 1 {name=l351 lab=N12_1}
C {lab_pin.sym} 1700.0 5460.0 0 1 {name=l352 lab=VSS}
T {stack, GAIN3 and GAIN2} 1720 5390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5720 0 0 {name=MN12_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5690.0 0 1 {name=l353 lab=N12_1}
C {lab_pin.sym} -20.0 5720.0 0 0 {name=l354 lab=GAIN2}
C {lab_pin.sym} 20.0 5750.0 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 20.0 5720.0 0 1 {name=l356 lab=VSS}
T {stack} 40 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5720 0 0 {name=MW13 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 5750.0 0 1 {name=l357 lab=A13}
C {lab_pin.sym} 400.0 5720.0 0 0 {name=l358 lab=G13}
C {lab_pin.sym} 440.0 5690.0 0 1 {name=l359 lab=B13}
C {lab_pin.sym} 440.0 5720.0 0 1 {name=l360 lab=VCC}
T {closed for code 13 and the codes that hold all its bits} 460 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5720 0 0 {name=MU13 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 5750.0 0 1 {name=l361 lab=G13}
C {lab_pin.sym} 820.0 5720.0 0 0 {name=l362 lab=VDD}
C {lab_pin.sym} 860.0 5690.0 0 1 {name=l363 lab=VCC}
C {lab_pin.sym} 860.0 5720.0 0 1 {name=l364 lab=VCC}
T {pull-up} 880 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5720 0 0 {name=MN13_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 5690.0 0 1 {name=l365 lab=G13}
C {lab_pin.sym} 1240.0 5720.0 0 0 {name=l366 lab=GAIN3}
C {lab_pin.sym} 1280.0 5750.0 0 1 {name=l367 lab=N13_1}
C {lab_pin.sym} 1280.0 5720.0 0 1 {name=l368 lab=VSS}
T {stack, GAIN3 and GAIN2 and GAIN0} 1300 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5720 0 0 {name=MN13_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5690.0 0 1 {name=l369 lab=N13_1}
C {lab_pin.sym} 1660.0 5720.0 0 0 {name=l370 lab=GAIN2}
C {lab_pin.sym} 1700.0 5750.0 0 1 {name=l371 lab=N13_2}
C {lab_pin.sym} 1700.0 5720.0 0 1 {name=l372 lab=VSS}
T {stack} 1720 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5980 0 0 {name=MN13_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 5950.0 0 1 {name=l373 lab=N13_2}
C {lab_pin.sym} -20.0 5980.0 0 0 {name=l374 lab=GAIN0}
C {lab_pin.sym} 20.0 6010.0 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 20.0 5980.0 0 1 {name=l376 lab=VSS}
T {stack} 40 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5980 0 0 {name=MW14 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 6010.0 0 1 {name=l377 lab=A14}
C {lab_pin.sym} 400.0 5980.0 0 0 {name=l378 lab=G14}
C {lab_pin.sym} 440.0 5950.0 0 1 {name=l379 lab=B14}
C {lab_pin.sym} 440.0 5980.0 0 1 {name=l380 lab=VCC}
T {closed for code 14 and the codes that hold all its bits} 460 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5980 0 0 {name=MU14 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 6010.0 0 1 {name=l381 lab=G14}
C {lab_pin.sym} 820.0 5980.0 0 0 {name=l382 lab=VDD}
C {lab_pin.sym} 860.0 5950.0 0 1 {name=l383 lab=VCC}
C {lab_pin.sym} 860.0 5980.0 0 1 {name=l384 lab=VCC}
T {pull-up} 880 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5980 0 0 {name=MN14_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 5950.0 0 1 {name=l385 lab=G14}
C {lab_pin.sym} 1240.0 5980.0 0 0 {name=l386 lab=GAIN3}
C {lab_pin.sym} 1280.0 6010.0 0 1 {name=l387 lab=N14_1}
C {lab_pin.sym} 1280.0 5980.0 0 1 {name=l388 lab=VSS}
T {stack, GAIN3 and GAIN2 and GAIN1} 1300 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5980 0 0 {name=MN14_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 5950.0 0 1 {name=l389 lab=N14_1}
C {lab_pin.sym} 1660.0 5980.0 0 0 {name=l390 lab=GAIN2}
C {lab_pin.sym} 1700.0 6010.0 0 1 {name=l391 lab=N14_2}
C {lab_pin.sym} 1700.0 5980.0 0 1 {name=l392 lab=VSS}
T {stack} 1720 5910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6240 0 0 {name=MN14_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 6210.0 0 1 {name=l393 lab=N14_2}
C {lab_pin.sym} -20.0 6240.0 0 0 {name=l394 lab=GAIN1}
C {lab_pin.sym} 20.0 6270.0 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 20.0 6240.0 0 1 {name=l396 lab=VSS}
T {stack} 40 6170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6240 0 0 {name=MW15 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440.0 6270.0 0 1 {name=l397 lab=A15}
C {lab_pin.sym} 400.0 6240.0 0 0 {name=l398 lab=G15}
C {lab_pin.sym} 440.0 6210.0 0 1 {name=l399 lab=B15}
C {lab_pin.sym} 440.0 6240.0 0 1 {name=l400 lab=VCC}
T {outermost switch. 40 um keeps its resistance a small part of the bridge at code 15, and the segment values include it} 460 6170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 6240 0 0 {name=MU15 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 6270.0 0 1 {name=l401 lab=G15}
C {lab_pin.sym} 820.0 6240.0 0 0 {name=l402 lab=VDD}
C {lab_pin.sym} 860.0 6210.0 0 1 {name=l403 lab=VCC}
C {lab_pin.sym} 860.0 6240.0 0 1 {name=l404 lab=VCC}
T {pull-up} 880 6170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 6240 0 0 {name=MN15_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 6210.0 0 1 {name=l405 lab=G15}
C {lab_pin.sym} 1240.0 6240.0 0 0 {name=l406 lab=GAIN3}
C {lab_pin.sym} 1280.0 6270.0 0 1 {name=l407 lab=N15_1}
C {lab_pin.sym} 1280.0 6240.0 0 1 {name=l408 lab=VSS}
T {stack, GAIN3 and GAIN2 and GAIN1 and GAIN0} 1300 6170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6240 0 0 {name=MN15_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 6210.0 0 1 {name=l409 lab=N15_1}
C {lab_pin.sym} 1660.0 6240.0 0 0 {name=l410 lab=GAIN2}
C {lab_pin.sym} 1700.0 6270.0 0 1 {name=l411 lab=N15_2}
C {lab_pin.sym} 1700.0 6240.0 0 1 {name=l412 lab=VSS}
T {stack} 1720 6170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6500 0 0 {name=MN15_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 6470.0 0 1 {name=l413 lab=N15_2}
C {lab_pin.sym} -20.0 6500.0 0 0 {name=l414 lab=GAIN1}
C {lab_pin.sym} 20.0 6530.0 0 1 {name=l415 lab=N15_3}
C {lab_pin.sym} 20.0 6500.0 0 1 {name=l416 lab=VSS}
T {stack} 40 6430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 6500 0 0 {name=MN15_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 6470.0 0 1 {name=l417 lab=N15_3}
C {lab_pin.sym} 400.0 6500.0 0 0 {name=l418 lab=GAIN0}
C {lab_pin.sym} 440.0 6530.0 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 440.0 6500.0 0 1 {name=l420 lab=VSS}
T {stack} 460 6430 0 0 0.2 0.2 {}
