v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring} -960 -550 0 0 0.4 0.4 {}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=ITUNE}
C {iopin.sym} -320 0 0 0 {name=p2 lab=IB}
C {ipin.sym} -200 600 0 0 {name=p3 lab=B2}
C {ipin.sym} -420 600 0 0 {name=p4 lab=B1}
C {ipin.sym} -640 600 0 0 {name=p5 lab=B0}
C {opin.sym} 1720 -180 0 0 {name=p6 lab=PH0P}
C {opin.sym} 1740 320 0 0 {name=p7 lab=PH0N}
C {opin.sym} 3620 -180 0 0 {name=p8 lab=PH1P}
C {opin.sym} 3640 320 0 0 {name=p9 lab=PH1N}
C {opin.sym} 5520 -180 0 0 {name=p10 lab=PH2P}
C {opin.sym} 5540 320 0 0 {name=p11 lab=PH2N}
C {opin.sym} 7420 -180 0 0 {name=p12 lab=PH3P}
C {opin.sym} 7440 320 0 0 {name=p13 lab=PH3N}
C {iopin.sym} -960 -490 0 0 {name=p14 lab=VCC}
C {iopin.sym} -960 -460 0 0 {name=p15 lab=VDD}
C {iopin.sym} -960 -430 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -390 0 0 {name=R1 body=VSS w=10e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {100 Ohm lowers the ring by
about 0.3 V, so that no
VCE reaches 1.5 V at the
fast corner} -70 -470 0 0 0.2 0.2 {}
N -100 -420 -100 -440 {lab=VCC}
C {lab_pin.sym} -100 -440 0 1 {name=l1 sig_type=std_logic lab=VCC}
N -100 -360 -100 -330 {lab=TOP}
N -100 -330 7420 -330 {lab=TOP}
C {lab_pin.sym} -100 -330 0 0 {name=l2 sig_type=std_logic lab=TOP}
C {sg13g2_pr/npn13G2.sym} -220 60 0 1 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
T {IB reference for the input
tails} -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 150 0 0 {name=R2 body=VSS w=1e-6 l=18.2e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.24 V of degeneration} -630 160 0 0 0.2 0.2 {}
N -320 0 -240 0 {lab=IB}
N -240 0 -240 30 {lab=IB}
N -240 0 -160 0 {lab=IB}
N -160 0 -160 60 {lab=IB}
N -200 60 -160 60 {lab=IB}
N -160 60 -160 260 {lab=IB}
N -160 260 7300 260 {lab=IB}
N -240 90 -240 120 {lab=EB1}
N -240 180 -240 200 {lab=VSS}
C {lab_pin.sym} -240 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -20 60 0 1 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
T {ITUNE reference for the
latch tails} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 150 0 0 {name=R3 body=VSS w=1e-6 l=20.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.26 V of degeneration,
close to the input tails,
so that VCC moves both
tail currents alike} -10 190 0 0 0.2 0.2 {}
N -120 -60 -40 -60 {lab=ITUNE}
N -40 -60 -40 0 {lab=ITUNE}
N -40 0 -40 30 {lab=ITUNE}
N -40 0 40 0 {lab=ITUNE}
N 40 0 40 60 {lab=ITUNE}
N 0 60 40 60 {lab=ITUNE}
N 40 60 40 280 {lab=ITUNE}
N 40 280 7300 280 {lab=ITUNE}
N -40 90 -40 120 {lab=EB2}
N -40 180 -40 200 {lab=VSS}
C {lab_pin.sym} -40 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 440 0 0 {name=M1 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up to VCC, a few
uA while B0 is high} -620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 600 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shifter, B0 high
removes the capacitors} -600 662 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 440 0 0 {name=l5 sig_type=std_logic lab=VDD}
N -640 600 -580 600 {lab=B0}
N -540 470 -540 520 {lab=SW0}
N -540 520 -540 570 {lab=SW0}
N -540 520 -480 520 {lab=SW0}
C {lab_pin.sym} -480 520 0 1 {name=l6 sig_type=std_logic lab=SW0}
N -540 410 -540 390 {lab=VCC}
C {lab_pin.sym} -540 390 0 1 {name=l7 sig_type=std_logic lab=VCC}
N -540 630 -540 650 {lab=VSS}
C {lab_pin.sym} -540 650 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 440 0 0 {name=M3 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up} -380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 600 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shifter} -380 662 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 440 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -420 600 -360 600 {lab=B1}
N -320 470 -320 520 {lab=SW1}
N -320 520 -320 570 {lab=SW1}
N -320 520 -260 520 {lab=SW1}
C {lab_pin.sym} -260 520 0 1 {name=l10 sig_type=std_logic lab=SW1}
N -320 410 -320 390 {lab=VCC}
C {lab_pin.sym} -320 390 0 1 {name=l11 sig_type=std_logic lab=VCC}
N -320 630 -320 650 {lab=VSS}
C {lab_pin.sym} -320 650 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 440 0 0 {name=M5 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up} -160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 600 0 0 {name=M6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shifter} -160 662 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 440 0 0 {name=l13 sig_type=std_logic lab=VDD}
N -200 600 -140 600 {lab=B2}
N -100 470 -100 520 {lab=SW2}
N -100 520 -100 570 {lab=SW2}
N -100 520 -40 520 {lab=SW2}
C {lab_pin.sym} -40 520 0 1 {name=l14 sig_type=std_logic lab=SW2}
N -100 410 -100 390 {lab=VCC}
C {lab_pin.sym} -100 390 0 1 {name=l15 sig_type=std_logic lab=VCC}
N -100 630 -100 650 {lab=VSS}
C {lab_pin.sym} -100 650 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -270 0 0 {name=R13 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {440 Ohm load, about 0.3 V
swing. rppd, because rhigh
would add a strong
temperature coefficient} -30 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -270 0 0 {name=R14 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 440 -380 0 0 0.2 0.2 {}
N 200 -300 200 -330 {lab=TOP}
N 400 -300 400 -330 {lab=TOP}
C {sg13g2_pr/npn13G2.sym} 180 -100 0 0 {name=Q11 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair, one emitter at
0.5 mA} 30 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 -100 0 0 {name=Q12 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 -100 0 0 {name=Q13 Nx=1 model=npn13G2 spiceprefix=X}
T {latch, its share of the
stage current sets the
delay} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 -100 0 0 {name=Q14 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 820 -140 0 0 0.2 0.2 {}
N 200 -240 200 -200 {lab=PH0N}
N 200 -200 200 -130 {lab=PH0N}
N 200 -200 580 -200 {lab=PH0N}
N 580 -200 720 -200 {lab=PH0N}
N 720 -200 880 -200 {lab=PH0N}
N 580 -200 580 -130 {lab=PH0N}
N 720 -200 720 -100 {lab=PH0N}
N 720 -100 740 -100 {lab=PH0N}
N 400 -240 400 -180 {lab=PH0P}
N 400 -180 400 -130 {lab=PH0P}
N 400 -180 520 -180 {lab=PH0P}
N 520 -180 780 -180 {lab=PH0P}
N 780 -180 960 -180 {lab=PH0P}
N 520 -180 520 -100 {lab=PH0P}
N 520 -100 540 -100 {lab=PH0P}
N 780 -180 780 -130 {lab=PH0P}
C {sg13g2_pr/npn13G2.sym} 280 30 0 0 {name=Q15 Nx=4 model=npn13G2 spiceprefix=X}
T {input tail, 10 times IB} 270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=R11 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {input tail degeneration,
0.24 V} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 30 0 0 {name=Q16 Nx=6 model=npn13G2 spiceprefix=X}
T {latch tail, six times
ITUNE at the current
density of its reference,
so the ratio holds over
temperature} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 120 0 0 {name=R12 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
T {latch tail degeneration} 720 170 0 0 0.2 0.2 {}
N 200 -70 200 -40 {lab=EI0}
N 200 -40 300 -40 {lab=EI0}
N 300 -40 400 -40 {lab=EI0}
N 400 -40 400 -70 {lab=EI0}
N 300 -40 300 0 {lab=EI0}
N 580 -70 580 -40 {lab=EL0}
N 580 -40 680 -40 {lab=EL0}
N 680 -40 780 -40 {lab=EL0}
N 780 -40 780 -70 {lab=EL0}
N 680 -40 680 0 {lab=EL0}
N 300 60 300 90 {lab=TI0}
N 680 60 680 90 {lab=TL0}
N 260 30 240 30 {lab=IB}
N 240 30 240 260 {lab=IB}
N 640 30 620 30 {lab=ITUNE}
N 620 30 620 280 {lab=ITUNE}
N 300 150 300 170 {lab=VSS}
C {lab_pin.sym} 300 170 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 680 150 680 170 {lab=VSS}
C {lab_pin.sym} 680 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 960 -180 1100 -180 {lab=PH0P}
N 1100 -180 1280 -180 {lab=PH0P}
N 1280 -180 1460 -180 {lab=PH0P}
N 1460 -180 1620 -180 {lab=PH0P}
N 880 -200 880 320 {lab=PH0N}
N 880 320 960 320 {lab=PH0N}
N 960 320 1100 320 {lab=PH0N}
N 1100 320 1280 320 {lab=PH0N}
N 1280 320 1460 320 {lab=PH0N}
N 1460 320 1620 320 {lab=PH0N}
C {sg13g2_pr/cap_cmim.sym} 960 -120 0 0 {name=C11 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed 9 fF, sets the band
span with the bank} 870 10 0 0 0.2 0.2 {}
N 960 -180 960 -150 {lab=PH0P}
N 960 -90 960 -70 {lab=VSS}
C {lab_pin.sym} 960 -70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 380 0 0 {name=C12 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 920 440 0 0 0.2 0.2 {}
N 960 320 960 350 {lab=PH0N}
N 960 410 960 430 {lab=VSS}
C {lab_pin.sym} 960 430 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=C13 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0, 10 fF unit} 1120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -10 0 0 {name=M11 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch, 4 um per
unit. Its resistance
follows the VCC-level
gate, and a wide switch
keeps that out of the
frequency} 1040 50 0 0 0.2 0.2 {}
N 1100 -180 1100 -150 {lab=PH0P}
N 1100 -90 1100 -40 {lab=K0P0}
C {lab_pin.sym} 1060 -10 0 0 {name=l21 sig_type=std_logic lab=SW0}
N 1100 20 1100 40 {lab=VSS}
C {lab_pin.sym} 1100 40 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 380 0 0 {name=C14 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 1120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 490 0 0 {name=M12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 1120 520 0 0 0.2 0.2 {}
N 1100 320 1100 350 {lab=PH0N}
N 1100 410 1100 460 {lab=K0N0}
C {lab_pin.sym} 1060 490 0 0 {name=l23 sig_type=std_logic lab=SW0}
N 1100 520 1100 540 {lab=VSS}
C {lab_pin.sym} 1100 540 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 -120 0 0 {name=C15 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 1300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -10 0 0 {name=M13 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 1300 20 0 0 0.2 0.2 {}
N 1280 -180 1280 -150 {lab=PH0P}
N 1280 -90 1280 -40 {lab=K0P1}
C {lab_pin.sym} 1240 -10 0 0 {name=l25 sig_type=std_logic lab=SW1}
N 1280 20 1280 40 {lab=VSS}
C {lab_pin.sym} 1280 40 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 380 0 0 {name=C16 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 1300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 490 0 0 {name=M14 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 1300 520 0 0 0.2 0.2 {}
N 1280 320 1280 350 {lab=PH0N}
N 1280 410 1280 460 {lab=K0N1}
C {lab_pin.sym} 1240 490 0 0 {name=l27 sig_type=std_logic lab=SW1}
N 1280 520 1280 540 {lab=VSS}
C {lab_pin.sym} 1280 540 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 -120 0 0 {name=C17 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 1480 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -10 0 0 {name=M15 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 1480 20 0 0 0.2 0.2 {}
N 1460 -180 1460 -150 {lab=PH0P}
N 1460 -90 1460 -40 {lab=K0P2}
C {lab_pin.sym} 1420 -10 0 0 {name=l29 sig_type=std_logic lab=SW2}
N 1460 20 1460 40 {lab=VSS}
C {lab_pin.sym} 1460 40 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 380 0 0 {name=C18 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 1480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 490 0 0 {name=M16 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 1480 520 0 0 0.2 0.2 {}
N 1460 320 1460 350 {lab=PH0N}
N 1460 410 1460 460 {lab=K0N2}
C {lab_pin.sym} 1420 490 0 0 {name=l31 sig_type=std_logic lab=SW2}
N 1460 520 1460 540 {lab=VSS}
C {lab_pin.sym} 1460 540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 -120 0 0 {name=CW1 C=15f model=cparasitic spiceprefix=X}
T {wire load as drawn: 10 fF
to VSS and 2.6 fF to the
other side, counted twice} 1640 -230 0 0 0.2 0.2 {}
N 1620 -180 1620 -150 {lab=PH0P}
N 1620 -90 1620 -70 {lab=VSS}
C {lab_pin.sym} 1620 -70 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 380 0 0 {name=CW2 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 1640 320 0 0 0.2 0.2 {}
N 1620 320 1620 350 {lab=PH0N}
N 1620 410 1620 430 {lab=VSS}
C {lab_pin.sym} 1620 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1620 -180 1720 -180 {lab=PH0P}
N 1620 320 1740 320 {lab=PH0N}
N 1720 -180 1720 -100 {lab=PH0P}
N 1720 -100 2060 -100 {lab=PH0P}
N 1740 320 1740 -20 {lab=PH0N}
N 1740 -20 2240 -20 {lab=PH0N}
N 2240 -20 2240 -100 {lab=PH0N}
N 2240 -100 2260 -100 {lab=PH0N}
C {sg13g2_pr/rppd.sym} 2100 -270 0 0 {name=R23 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 2000 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -270 0 0 {name=R24 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 2340 -380 0 0 0.2 0.2 {}
N 2100 -300 2100 -330 {lab=TOP}
N 2300 -300 2300 -330 {lab=TOP}
C {sg13g2_pr/npn13G2.sym} 2080 -100 0 0 {name=Q21 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 1930 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 -100 0 0 {name=Q22 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 2340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2460 -100 0 0 {name=Q23 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 2460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2660 -100 0 0 {name=Q24 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 2720 -140 0 0 0.2 0.2 {}
N 2100 -240 2100 -200 {lab=PH1N}
N 2100 -200 2100 -130 {lab=PH1N}
N 2100 -200 2480 -200 {lab=PH1N}
N 2480 -200 2620 -200 {lab=PH1N}
N 2620 -200 2780 -200 {lab=PH1N}
N 2480 -200 2480 -130 {lab=PH1N}
N 2620 -200 2620 -100 {lab=PH1N}
N 2620 -100 2640 -100 {lab=PH1N}
N 2300 -240 2300 -180 {lab=PH1P}
N 2300 -180 2300 -130 {lab=PH1P}
N 2300 -180 2420 -180 {lab=PH1P}
N 2420 -180 2680 -180 {lab=PH1P}
N 2680 -180 2860 -180 {lab=PH1P}
N 2420 -180 2420 -100 {lab=PH1P}
N 2420 -100 2440 -100 {lab=PH1P}
N 2680 -180 2680 -130 {lab=PH1P}
C {sg13g2_pr/npn13G2.sym} 2180 30 0 0 {name=Q25 Nx=4 model=npn13G2 spiceprefix=X}
T {input tail} 2240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 120 0 0 {name=R21 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 2240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 30 0 0 {name=Q26 Nx=6 model=npn13G2 spiceprefix=X}
T {latch tail} 2620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 120 0 0 {name=R22 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 2620 170 0 0 0.2 0.2 {}
N 2100 -70 2100 -40 {lab=EI1}
N 2100 -40 2200 -40 {lab=EI1}
N 2200 -40 2300 -40 {lab=EI1}
N 2300 -40 2300 -70 {lab=EI1}
N 2200 -40 2200 0 {lab=EI1}
N 2480 -70 2480 -40 {lab=EL1}
N 2480 -40 2580 -40 {lab=EL1}
N 2580 -40 2680 -40 {lab=EL1}
N 2680 -40 2680 -70 {lab=EL1}
N 2580 -40 2580 0 {lab=EL1}
N 2200 60 2200 90 {lab=TI1}
N 2580 60 2580 90 {lab=TL1}
N 2160 30 2140 30 {lab=IB}
N 2140 30 2140 260 {lab=IB}
N 2540 30 2520 30 {lab=ITUNE}
N 2520 30 2520 280 {lab=ITUNE}
N 2200 150 2200 170 {lab=VSS}
C {lab_pin.sym} 2200 170 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 2580 150 2580 170 {lab=VSS}
C {lab_pin.sym} 2580 170 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 2860 -180 3000 -180 {lab=PH1P}
N 3000 -180 3180 -180 {lab=PH1P}
N 3180 -180 3360 -180 {lab=PH1P}
N 3360 -180 3520 -180 {lab=PH1P}
N 2780 -200 2780 320 {lab=PH1N}
N 2780 320 2860 320 {lab=PH1N}
N 2860 320 3000 320 {lab=PH1N}
N 3000 320 3180 320 {lab=PH1N}
N 3180 320 3360 320 {lab=PH1N}
N 3360 320 3520 320 {lab=PH1N}
C {sg13g2_pr/cap_cmim.sym} 2860 -120 0 0 {name=C21 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 2820 -60 0 0 0.2 0.2 {}
N 2860 -180 2860 -150 {lab=PH1P}
N 2860 -90 2860 -70 {lab=VSS}
C {lab_pin.sym} 2860 -70 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2860 380 0 0 {name=C22 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 2820 440 0 0 0.2 0.2 {}
N 2860 320 2860 350 {lab=PH1N}
N 2860 410 2860 430 {lab=VSS}
C {lab_pin.sym} 2860 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -120 0 0 {name=C23 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 3020 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -10 0 0 {name=M21 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3020 20 0 0 0.2 0.2 {}
N 3000 -180 3000 -150 {lab=PH1P}
N 3000 -90 3000 -40 {lab=K1P0}
C {lab_pin.sym} 2960 -10 0 0 {name=l39 sig_type=std_logic lab=SW0}
N 3000 20 3000 40 {lab=VSS}
C {lab_pin.sym} 3000 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 380 0 0 {name=C24 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 3020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 490 0 0 {name=M22 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3020 520 0 0 0.2 0.2 {}
N 3000 320 3000 350 {lab=PH1N}
N 3000 410 3000 460 {lab=K1N0}
C {lab_pin.sym} 2960 490 0 0 {name=l41 sig_type=std_logic lab=SW0}
N 3000 520 3000 540 {lab=VSS}
C {lab_pin.sym} 3000 540 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3180 -120 0 0 {name=C25 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 3200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 -10 0 0 {name=M23 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3200 20 0 0 0.2 0.2 {}
N 3180 -180 3180 -150 {lab=PH1P}
N 3180 -90 3180 -40 {lab=K1P1}
C {lab_pin.sym} 3140 -10 0 0 {name=l43 sig_type=std_logic lab=SW1}
N 3180 20 3180 40 {lab=VSS}
C {lab_pin.sym} 3180 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3180 380 0 0 {name=C26 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 3200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 490 0 0 {name=M24 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3200 520 0 0 0.2 0.2 {}
N 3180 320 3180 350 {lab=PH1N}
N 3180 410 3180 460 {lab=K1N1}
C {lab_pin.sym} 3140 490 0 0 {name=l45 sig_type=std_logic lab=SW1}
N 3180 520 3180 540 {lab=VSS}
C {lab_pin.sym} 3180 540 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3360 -120 0 0 {name=C27 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 3380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -10 0 0 {name=M25 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3380 20 0 0 0.2 0.2 {}
N 3360 -180 3360 -150 {lab=PH1P}
N 3360 -90 3360 -40 {lab=K1P2}
C {lab_pin.sym} 3320 -10 0 0 {name=l47 sig_type=std_logic lab=SW2}
N 3360 20 3360 40 {lab=VSS}
C {lab_pin.sym} 3360 40 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3360 380 0 0 {name=C28 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 3380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 490 0 0 {name=M26 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 3380 520 0 0 0.2 0.2 {}
N 3360 320 3360 350 {lab=PH1N}
N 3360 410 3360 460 {lab=K1N2}
C {lab_pin.sym} 3320 490 0 0 {name=l49 sig_type=std_logic lab=SW2}
N 3360 520 3360 540 {lab=VSS}
C {lab_pin.sym} 3360 540 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3520 -120 0 0 {name=CW3 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 3540 -180 0 0 0.2 0.2 {}
N 3520 -180 3520 -150 {lab=PH1P}
N 3520 -90 3520 -70 {lab=VSS}
C {lab_pin.sym} 3520 -70 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3520 380 0 0 {name=CW4 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 3540 320 0 0 0.2 0.2 {}
N 3520 320 3520 350 {lab=PH1N}
N 3520 410 3520 430 {lab=VSS}
C {lab_pin.sym} 3520 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 3520 -180 3620 -180 {lab=PH1P}
N 3520 320 3640 320 {lab=PH1N}
N 3620 -180 3620 -100 {lab=PH1P}
N 3620 -100 3960 -100 {lab=PH1P}
N 3640 320 3640 -20 {lab=PH1N}
N 3640 -20 4140 -20 {lab=PH1N}
N 4140 -20 4140 -100 {lab=PH1N}
N 4140 -100 4160 -100 {lab=PH1N}
C {sg13g2_pr/rppd.sym} 4000 -270 0 0 {name=R33 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 3900 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -270 0 0 {name=R34 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 4240 -380 0 0 0.2 0.2 {}
N 4000 -300 4000 -330 {lab=TOP}
N 4200 -300 4200 -330 {lab=TOP}
C {sg13g2_pr/npn13G2.sym} 3980 -100 0 0 {name=Q31 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 3830 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4180 -100 0 0 {name=Q32 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 4240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4360 -100 0 0 {name=Q33 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 4360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4560 -100 0 0 {name=Q34 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 4620 -140 0 0 0.2 0.2 {}
N 4000 -240 4000 -200 {lab=PH2N}
N 4000 -200 4000 -130 {lab=PH2N}
N 4000 -200 4380 -200 {lab=PH2N}
N 4380 -200 4520 -200 {lab=PH2N}
N 4520 -200 4680 -200 {lab=PH2N}
N 4380 -200 4380 -130 {lab=PH2N}
N 4520 -200 4520 -100 {lab=PH2N}
N 4520 -100 4540 -100 {lab=PH2N}
N 4200 -240 4200 -180 {lab=PH2P}
N 4200 -180 4200 -130 {lab=PH2P}
N 4200 -180 4320 -180 {lab=PH2P}
N 4320 -180 4580 -180 {lab=PH2P}
N 4580 -180 4760 -180 {lab=PH2P}
N 4320 -180 4320 -100 {lab=PH2P}
N 4320 -100 4340 -100 {lab=PH2P}
N 4580 -180 4580 -130 {lab=PH2P}
C {sg13g2_pr/npn13G2.sym} 4080 30 0 0 {name=Q35 Nx=4 model=npn13G2 spiceprefix=X}
T {input tail} 4140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 120 0 0 {name=R31 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 4140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4460 30 0 0 {name=Q36 Nx=6 model=npn13G2 spiceprefix=X}
T {latch tail} 4520 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4480 120 0 0 {name=R32 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 4520 170 0 0 0.2 0.2 {}
N 4000 -70 4000 -40 {lab=EI2}
N 4000 -40 4100 -40 {lab=EI2}
N 4100 -40 4200 -40 {lab=EI2}
N 4200 -40 4200 -70 {lab=EI2}
N 4100 -40 4100 0 {lab=EI2}
N 4380 -70 4380 -40 {lab=EL2}
N 4380 -40 4480 -40 {lab=EL2}
N 4480 -40 4580 -40 {lab=EL2}
N 4580 -40 4580 -70 {lab=EL2}
N 4480 -40 4480 0 {lab=EL2}
N 4100 60 4100 90 {lab=TI2}
N 4480 60 4480 90 {lab=TL2}
N 4060 30 4040 30 {lab=IB}
N 4040 30 4040 260 {lab=IB}
N 4440 30 4420 30 {lab=ITUNE}
N 4420 30 4420 280 {lab=ITUNE}
N 4100 150 4100 170 {lab=VSS}
C {lab_pin.sym} 4100 170 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 4480 150 4480 170 {lab=VSS}
C {lab_pin.sym} 4480 170 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 4760 -180 4900 -180 {lab=PH2P}
N 4900 -180 5080 -180 {lab=PH2P}
N 5080 -180 5260 -180 {lab=PH2P}
N 5260 -180 5420 -180 {lab=PH2P}
N 4680 -200 4680 320 {lab=PH2N}
N 4680 320 4760 320 {lab=PH2N}
N 4760 320 4900 320 {lab=PH2N}
N 4900 320 5080 320 {lab=PH2N}
N 5080 320 5260 320 {lab=PH2N}
N 5260 320 5420 320 {lab=PH2N}
C {sg13g2_pr/cap_cmim.sym} 4760 -120 0 0 {name=C31 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 4720 -60 0 0 0.2 0.2 {}
N 4760 -180 4760 -150 {lab=PH2P}
N 4760 -90 4760 -70 {lab=VSS}
C {lab_pin.sym} 4760 -70 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4760 380 0 0 {name=C32 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 4720 440 0 0 0.2 0.2 {}
N 4760 320 4760 350 {lab=PH2N}
N 4760 410 4760 430 {lab=VSS}
C {lab_pin.sym} 4760 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4900 -120 0 0 {name=C33 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 4920 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 -10 0 0 {name=M31 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 4920 20 0 0 0.2 0.2 {}
N 4900 -180 4900 -150 {lab=PH2P}
N 4900 -90 4900 -40 {lab=K2P0}
C {lab_pin.sym} 4860 -10 0 0 {name=l57 sig_type=std_logic lab=SW0}
N 4900 20 4900 40 {lab=VSS}
C {lab_pin.sym} 4900 40 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4900 380 0 0 {name=C34 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 4920 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 490 0 0 {name=M32 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 4920 520 0 0 0.2 0.2 {}
N 4900 320 4900 350 {lab=PH2N}
N 4900 410 4900 460 {lab=K2N0}
C {lab_pin.sym} 4860 490 0 0 {name=l59 sig_type=std_logic lab=SW0}
N 4900 520 4900 540 {lab=VSS}
C {lab_pin.sym} 4900 540 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5080 -120 0 0 {name=C35 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 5100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 -10 0 0 {name=M33 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 5100 20 0 0 0.2 0.2 {}
N 5080 -180 5080 -150 {lab=PH2P}
N 5080 -90 5080 -40 {lab=K2P1}
C {lab_pin.sym} 5040 -10 0 0 {name=l61 sig_type=std_logic lab=SW1}
N 5080 20 5080 40 {lab=VSS}
C {lab_pin.sym} 5080 40 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5080 380 0 0 {name=C36 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 5100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 490 0 0 {name=M34 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 5100 520 0 0 0.2 0.2 {}
N 5080 320 5080 350 {lab=PH2N}
N 5080 410 5080 460 {lab=K2N1}
C {lab_pin.sym} 5040 490 0 0 {name=l63 sig_type=std_logic lab=SW1}
N 5080 520 5080 540 {lab=VSS}
C {lab_pin.sym} 5080 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5260 -120 0 0 {name=C37 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 5280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 -10 0 0 {name=M35 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 5280 20 0 0 0.2 0.2 {}
N 5260 -180 5260 -150 {lab=PH2P}
N 5260 -90 5260 -40 {lab=K2P2}
C {lab_pin.sym} 5220 -10 0 0 {name=l65 sig_type=std_logic lab=SW2}
N 5260 20 5260 40 {lab=VSS}
C {lab_pin.sym} 5260 40 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5260 380 0 0 {name=C38 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 5280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 490 0 0 {name=M36 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 5280 520 0 0 0.2 0.2 {}
N 5260 320 5260 350 {lab=PH2N}
N 5260 410 5260 460 {lab=K2N2}
C {lab_pin.sym} 5220 490 0 0 {name=l67 sig_type=std_logic lab=SW2}
N 5260 520 5260 540 {lab=VSS}
C {lab_pin.sym} 5260 540 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5420 -120 0 0 {name=CW5 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 5440 -180 0 0 0.2 0.2 {}
N 5420 -180 5420 -150 {lab=PH2P}
N 5420 -90 5420 -70 {lab=VSS}
C {lab_pin.sym} 5420 -70 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5420 380 0 0 {name=CW6 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 5440 320 0 0 0.2 0.2 {}
N 5420 320 5420 350 {lab=PH2N}
N 5420 410 5420 430 {lab=VSS}
C {lab_pin.sym} 5420 430 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 5420 -180 5520 -180 {lab=PH2P}
N 5420 320 5540 320 {lab=PH2N}
N 5520 -180 5520 -100 {lab=PH2P}
N 5520 -100 5860 -100 {lab=PH2P}
N 5540 320 5540 -20 {lab=PH2N}
N 5540 -20 6040 -20 {lab=PH2N}
N 6040 -20 6040 -100 {lab=PH2N}
N 6040 -100 6060 -100 {lab=PH2N}
C {sg13g2_pr/rppd.sym} 5900 -270 0 0 {name=R43 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 5800 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6100 -270 0 0 {name=R44 body=VSS w=2e-6 l=3.1e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 6140 -380 0 0 0.2 0.2 {}
N 5900 -300 5900 -330 {lab=TOP}
N 6100 -300 6100 -330 {lab=TOP}
C {sg13g2_pr/npn13G2.sym} 5880 -100 0 0 {name=Q41 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 5730 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6080 -100 0 0 {name=Q42 Nx=1 model=npn13G2 spiceprefix=X}
T {input pair} 6140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6260 -100 0 0 {name=Q43 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 6260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6460 -100 0 0 {name=Q44 Nx=1 model=npn13G2 spiceprefix=X}
T {latch} 6520 -140 0 0 0.2 0.2 {}
N 5900 -240 5900 -200 {lab=PH3N}
N 5900 -200 5900 -130 {lab=PH3N}
N 5900 -200 6280 -200 {lab=PH3N}
N 6280 -200 6420 -200 {lab=PH3N}
N 6420 -200 6580 -200 {lab=PH3N}
N 6280 -200 6280 -130 {lab=PH3N}
N 6420 -200 6420 -100 {lab=PH3N}
N 6420 -100 6440 -100 {lab=PH3N}
N 6100 -240 6100 -180 {lab=PH3P}
N 6100 -180 6100 -130 {lab=PH3P}
N 6100 -180 6220 -180 {lab=PH3P}
N 6220 -180 6480 -180 {lab=PH3P}
N 6480 -180 6660 -180 {lab=PH3P}
N 6220 -180 6220 -100 {lab=PH3P}
N 6220 -100 6240 -100 {lab=PH3P}
N 6480 -180 6480 -130 {lab=PH3P}
C {sg13g2_pr/npn13G2.sym} 5980 30 0 0 {name=Q45 Nx=4 model=npn13G2 spiceprefix=X}
T {input tail} 6040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 120 0 0 {name=R41 body=VSS w=4e-6 l=5.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 6040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6360 30 0 0 {name=Q46 Nx=6 model=npn13G2 spiceprefix=X}
T {latch tail} 6420 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6380 120 0 0 {name=R42 body=VSS w=4e-6 l=13.8e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 6420 170 0 0 0.2 0.2 {}
N 5900 -70 5900 -40 {lab=EI3}
N 5900 -40 6000 -40 {lab=EI3}
N 6000 -40 6100 -40 {lab=EI3}
N 6100 -40 6100 -70 {lab=EI3}
N 6000 -40 6000 0 {lab=EI3}
N 6280 -70 6280 -40 {lab=EL3}
N 6280 -40 6380 -40 {lab=EL3}
N 6380 -40 6480 -40 {lab=EL3}
N 6480 -40 6480 -70 {lab=EL3}
N 6380 -40 6380 0 {lab=EL3}
N 6000 60 6000 90 {lab=TI3}
N 6380 60 6380 90 {lab=TL3}
N 5960 30 5940 30 {lab=IB}
N 5940 30 5940 260 {lab=IB}
N 6340 30 6320 30 {lab=ITUNE}
N 6320 30 6320 280 {lab=ITUNE}
N 6000 150 6000 170 {lab=VSS}
C {lab_pin.sym} 6000 170 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 6380 150 6380 170 {lab=VSS}
C {lab_pin.sym} 6380 170 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 6660 -180 6800 -180 {lab=PH3P}
N 6800 -180 6980 -180 {lab=PH3P}
N 6980 -180 7160 -180 {lab=PH3P}
N 7160 -180 7320 -180 {lab=PH3P}
N 6580 -200 6580 320 {lab=PH3N}
N 6580 320 6660 320 {lab=PH3N}
N 6660 320 6800 320 {lab=PH3N}
N 6800 320 6980 320 {lab=PH3N}
N 6980 320 7160 320 {lab=PH3N}
N 7160 320 7320 320 {lab=PH3N}
C {sg13g2_pr/cap_cmim.sym} 6660 -120 0 0 {name=C41 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 6620 -60 0 0 0.2 0.2 {}
N 6660 -180 6660 -150 {lab=PH3P}
N 6660 -90 6660 -70 {lab=VSS}
C {lab_pin.sym} 6660 -70 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6660 380 0 0 {name=C42 w=2.395e-6 l=2.395e-6 m=1 model=cap_cmim spiceprefix=X}
T {fixed load} 6620 440 0 0 0.2 0.2 {}
N 6660 320 6660 350 {lab=PH3N}
N 6660 410 6660 430 {lab=VSS}
C {lab_pin.sym} 6660 430 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6800 -120 0 0 {name=C43 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 6820 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6780 -10 0 0 {name=M41 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 6820 20 0 0 0.2 0.2 {}
N 6800 -180 6800 -150 {lab=PH3P}
N 6800 -90 6800 -40 {lab=K3P0}
C {lab_pin.sym} 6760 -10 0 0 {name=l75 sig_type=std_logic lab=SW0}
N 6800 20 6800 40 {lab=VSS}
C {lab_pin.sym} 6800 40 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6800 380 0 0 {name=C44 w=2.55e-6 l=2.55e-6 m=1 model=cap_cmim spiceprefix=X}
T {band bit 0} 6820 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6780 490 0 0 {name=M42 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 6820 520 0 0 0.2 0.2 {}
N 6800 320 6800 350 {lab=PH3N}
N 6800 410 6800 460 {lab=K3N0}
C {lab_pin.sym} 6760 490 0 0 {name=l77 sig_type=std_logic lab=SW0}
N 6800 520 6800 540 {lab=VSS}
C {lab_pin.sym} 6800 540 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6980 -120 0 0 {name=C45 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 7000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6960 -10 0 0 {name=M43 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 7000 20 0 0 0.2 0.2 {}
N 6980 -180 6980 -150 {lab=PH3P}
N 6980 -90 6980 -40 {lab=K3P1}
C {lab_pin.sym} 6940 -10 0 0 {name=l79 sig_type=std_logic lab=SW1}
N 6980 20 6980 40 {lab=VSS}
C {lab_pin.sym} 6980 40 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6980 380 0 0 {name=C46 w=2.55e-6 l=2.55e-6 m=2 model=cap_cmim spiceprefix=X}
T {band bit 1} 7000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6960 490 0 0 {name=M44 w=4u l=0.45u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 7000 520 0 0 0.2 0.2 {}
N 6980 320 6980 350 {lab=PH3N}
N 6980 410 6980 460 {lab=K3N1}
C {lab_pin.sym} 6940 490 0 0 {name=l81 sig_type=std_logic lab=SW1}
N 6980 520 6980 540 {lab=VSS}
C {lab_pin.sym} 6980 540 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7160 -120 0 0 {name=C47 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 7180 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7140 -10 0 0 {name=M45 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 7180 20 0 0 0.2 0.2 {}
N 7160 -180 7160 -150 {lab=PH3P}
N 7160 -90 7160 -40 {lab=K3P2}
C {lab_pin.sym} 7120 -10 0 0 {name=l83 sig_type=std_logic lab=SW2}
N 7160 20 7160 40 {lab=VSS}
C {lab_pin.sym} 7160 40 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7160 380 0 0 {name=C48 w=2.55e-6 l=2.55e-6 m=4 model=cap_cmim spiceprefix=X}
T {band bit 2} 7180 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7140 490 0 0 {name=M46 w=4u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {bank switch} 7180 520 0 0 0.2 0.2 {}
N 7160 320 7160 350 {lab=PH3N}
N 7160 410 7160 460 {lab=K3N2}
C {lab_pin.sym} 7120 490 0 0 {name=l85 sig_type=std_logic lab=SW2}
N 7160 520 7160 540 {lab=VSS}
C {lab_pin.sym} 7160 540 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7320 -120 0 0 {name=CW7 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 7340 -180 0 0 0.2 0.2 {}
N 7320 -180 7320 -150 {lab=PH3P}
N 7320 -90 7320 -70 {lab=VSS}
C {lab_pin.sym} 7320 -70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7320 380 0 0 {name=CW8 C=15f model=cparasitic spiceprefix=X}
T {wire estimate} 7340 320 0 0 0.2 0.2 {}
N 7320 320 7320 350 {lab=PH3N}
N 7320 410 7320 430 {lab=VSS}
C {lab_pin.sym} 7320 430 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 7320 -180 7420 -180 {lab=PH3P}
N 7320 320 7440 320 {lab=PH3N}
C {lab_pin.sym} 360 -100 0 0 {name=l89 sig_type=std_logic lab=PH3P}
C {lab_pin.sym} 160 -100 0 0 {name=l90 sig_type=std_logic lab=PH3N}
C {lab_pin.sym} -240 60 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 60 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -100 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -100 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 30 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 30 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1100 -10 1100 20 {lab=VSS}
N 1100 490 1100 520 {lab=VSS}
N 1280 -10 1280 20 {lab=VSS}
N 1280 490 1280 520 {lab=VSS}
N 1460 -10 1460 20 {lab=VSS}
N 1460 490 1460 520 {lab=VSS}
C {lab_pin.sym} 2100 -100 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -100 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -100 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 30 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 30 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 3000 -10 3000 20 {lab=VSS}
N 3000 490 3000 520 {lab=VSS}
N 3180 -10 3180 20 {lab=VSS}
N 3180 490 3180 520 {lab=VSS}
N 3360 -10 3360 20 {lab=VSS}
N 3360 490 3360 520 {lab=VSS}
C {lab_pin.sym} 4000 -100 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 -100 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 -100 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 -100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 30 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 30 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 4900 -10 4900 20 {lab=VSS}
N 4900 490 4900 520 {lab=VSS}
N 5080 -10 5080 20 {lab=VSS}
N 5080 490 5080 520 {lab=VSS}
N 5260 -10 5260 20 {lab=VSS}
N 5260 490 5260 520 {lab=VSS}
C {lab_pin.sym} 5900 -100 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6280 -100 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480 -100 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6000 30 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6380 30 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 6800 -10 6800 20 {lab=VSS}
N 6800 490 6800 520 {lab=VSS}
N 6980 -10 6980 20 {lab=VSS}
N 6980 490 6980 520 {lab=VSS}
N 7160 -10 7160 20 {lab=VSS}
N 7160 490 7160 520 {lab=VSS}
N -540 440 -540 410 {lab=VCC}
N -540 600 -540 630 {lab=VSS}
N -320 440 -320 410 {lab=VCC}
N -320 600 -320 630 {lab=VSS}
N -100 440 -100 410 {lab=VCC}
N -100 600 -100 630 {lab=VSS}
C {lab_wire.sym} 1100 410 0 0 {name=l117 sig_type=std_logic lab=K0N0}
C {lab_wire.sym} 1280 410 0 0 {name=l118 sig_type=std_logic lab=K0N1}
C {lab_wire.sym} 1460 410 0 0 {name=l119 sig_type=std_logic lab=K0N2}
C {lab_wire.sym} 1100 -90 0 0 {name=l120 sig_type=std_logic lab=K0P0}
C {lab_wire.sym} 1280 -90 0 0 {name=l121 sig_type=std_logic lab=K0P1}
C {lab_wire.sym} 1460 -90 0 0 {name=l122 sig_type=std_logic lab=K0P2}
C {lab_wire.sym} 3000 410 0 0 {name=l123 sig_type=std_logic lab=K1N0}
C {lab_wire.sym} 3180 410 0 0 {name=l124 sig_type=std_logic lab=K1N1}
C {lab_wire.sym} 3360 410 0 0 {name=l125 sig_type=std_logic lab=K1N2}
C {lab_wire.sym} 3000 -90 0 0 {name=l126 sig_type=std_logic lab=K1P0}
C {lab_wire.sym} 3180 -90 0 0 {name=l127 sig_type=std_logic lab=K1P1}
C {lab_wire.sym} 3360 -90 0 0 {name=l128 sig_type=std_logic lab=K1P2}
C {lab_wire.sym} 4900 410 0 0 {name=l129 sig_type=std_logic lab=K2N0}
C {lab_wire.sym} 5080 410 0 0 {name=l130 sig_type=std_logic lab=K2N1}
C {lab_wire.sym} 5260 410 0 0 {name=l131 sig_type=std_logic lab=K2N2}
C {lab_wire.sym} 4900 -90 0 0 {name=l132 sig_type=std_logic lab=K2P0}
C {lab_wire.sym} 5080 -90 0 0 {name=l133 sig_type=std_logic lab=K2P1}
C {lab_wire.sym} 5260 -90 0 0 {name=l134 sig_type=std_logic lab=K2P2}
C {lab_wire.sym} 6800 410 0 0 {name=l135 sig_type=std_logic lab=K3N0}
C {lab_wire.sym} 6980 410 0 0 {name=l136 sig_type=std_logic lab=K3N1}
C {lab_wire.sym} 7160 410 0 0 {name=l137 sig_type=std_logic lab=K3N2}
C {lab_wire.sym} -240 90 0 0 {name=l138 sig_type=std_logic lab=EB1}
C {lab_wire.sym} -40 90 0 0 {name=l139 sig_type=std_logic lab=EB2}
C {lab_wire.sym} 6800 -90 0 0 {name=l140 sig_type=std_logic lab=K3P0}
C {lab_wire.sym} 6980 -90 0 0 {name=l141 sig_type=std_logic lab=K3P1}
C {lab_wire.sym} 7160 -90 0 0 {name=l142 sig_type=std_logic lab=K3P2}
C {lab_wire.sym} 200 -40 0 0 {name=l143 sig_type=std_logic lab=EI0}
C {lab_wire.sym} 2100 -40 0 0 {name=l144 sig_type=std_logic lab=EI1}
C {lab_wire.sym} 4000 -40 0 0 {name=l145 sig_type=std_logic lab=EI2}
C {lab_wire.sym} 5900 -40 0 0 {name=l146 sig_type=std_logic lab=EI3}
C {lab_wire.sym} 580 -40 0 0 {name=l147 sig_type=std_logic lab=EL0}
C {lab_wire.sym} 2480 -40 0 0 {name=l148 sig_type=std_logic lab=EL1}
C {lab_wire.sym} 4380 -40 0 0 {name=l149 sig_type=std_logic lab=EL2}
C {lab_wire.sym} 6280 -40 0 0 {name=l150 sig_type=std_logic lab=EL3}
C {lab_wire.sym} 300 60 0 0 {name=l151 sig_type=std_logic lab=TI0}
C {lab_wire.sym} 2200 60 0 0 {name=l152 sig_type=std_logic lab=TI1}
C {lab_wire.sym} 4100 60 0 0 {name=l153 sig_type=std_logic lab=TI2}
C {lab_wire.sym} 6000 60 0 0 {name=l154 sig_type=std_logic lab=TI3}
C {lab_wire.sym} 680 60 0 0 {name=l155 sig_type=std_logic lab=TL0}
C {lab_wire.sym} 2580 60 0 0 {name=l156 sig_type=std_logic lab=TL1}
C {lab_wire.sym} 4480 60 0 0 {name=l157 sig_type=std_logic lab=TL2}
C {lab_wire.sym} 6380 60 0 0 {name=l158 sig_type=std_logic lab=TL3}
