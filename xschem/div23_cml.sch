v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23_cml} -400 -430 0 0 0.4 0.4 {}
C {ipin.sym} 400 600 0 0 {name=p1 lab=CKP}
C {ipin.sym} 800 600 0 0 {name=p2 lab=CKN}
C {ipin.sym} -400 -370 0 0 {name=p3 lab=MIP}
C {ipin.sym} 2540 -100 0 0 {name=p4 lab=MIN}
C {ipin.sym} 1400 700 0 0 {name=p5 lab=P}
C {opin.sym} 3700 540 0 0 {name=p6 lab=MOP}
C {opin.sym} 3320 540 0 0 {name=p7 lab=MON}
C {opin.sym} 3000 540 0 0 {name=p8 lab=OP}
C {opin.sym} 2620 540 0 0 {name=p9 lab=ON}
C {iopin.sym} -100 480 0 0 {name=p10 lab=IB}
C {iopin.sym} -400 -340 0 0 {name=p11 lab=VCC}
C {iopin.sym} -400 -310 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1A Nx=1 model=npn13G2 spiceprefix=X}
T {NOR input Q2} 50 -160 0 0 0.2 0.2 {}
N 20 -130 20 -200 {lab=q1p}
C {sg13g2_pr/npn13G2.sym} 180 -100 0 0 {name=Q1B Nx=1 model=npn13G2 spiceprefix=X}
T {NOR input S holds Q2
low one more cycle} 230 -160 0 0 0.2 0.2 {}
N 200 -130 200 -200 {lab=q1p}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=Q1R Nx=1 model=npn13G2 spiceprefix=X}
T {threshold side} 410 -160 0 0 0.2 0.2 {}
N 380 -130 380 -180 {lab=q1n}
C {sg13g2_pr/npn13G2.sym} 560 -100 0 0 {name=Q1C Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 610 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 740 -100 0 0 {name=Q1D Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 790 -160 0 0 0.2 0.2 {}
N 580 -130 580 -180 {lab=q1n}
N 520 -200 520 -100 {lab=q1p}
N 520 -100 540 -100 {lab=q1p}
N 760 -130 760 -200 {lab=q1p}
N 700 -180 700 -100 {lab=q1n}
N 700 -100 720 -100 {lab=q1n}
C {sg13g2_pr/rppd.sym} 840 -270 0 0 {name=RL1P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 720 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 -270 0 0 {name=RL1N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 980 -350 0 0 0.2 0.2 {}
N 840 -240 840 -200 {lab=q1p}
N 940 -240 940 -180 {lab=q1n}
N 840 -300 840 -320 {lab=VCC}
C {lab_pin.sym} 840 -320 0 1 {name=l1 sig_type=std_logic lab=VCC}
N 940 -300 940 -320 {lab=VCC}
C {lab_pin.sym} 940 -320 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cpara.sym} 1020 -170 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -150 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 1080 -80 0 0 0.2 0.2 {}
N 1020 -140 1020 -120 {lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 1100 -120 1100 -100 {lab=VSS}
C {lab_pin.sym} 1100 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -200 200 -200 {lab=q1p}
N 200 -200 520 -200 {lab=q1p}
N 520 -200 760 -200 {lab=q1p}
N 760 -200 840 -200 {lab=q1p}
N 840 -200 1020 -200 {lab=q1p}
N 1020 -200 1160 -200 {lab=q1p}
N 380 -180 580 -180 {lab=q1n}
N 580 -180 700 -180 {lab=q1n}
N 700 -180 940 -180 {lab=q1n}
N 940 -180 1100 -180 {lab=q1n}
N 1100 -180 1200 -180 {lab=q1n}
N 20 -70 20 -40 {lab=e1t}
N 200 -70 200 -40 {lab=e1t}
N 380 -70 380 -40 {lab=e1t}
C {sg13g2_pr/npn13G2.sym} 180 40 0 0 {name=Q1E Nx=1 model=npn13G2 spiceprefix=X}
T {tracks while CK is
low} 235 52 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 650 40 0 0 {name=Q1F Nx=1 model=npn13G2 spiceprefix=X}
T {holds in the other
clock phase} 705 52 0 0 0.2 0.2 {}
N 20 -40 200 -40 {lab=e1t}
N 200 -40 380 -40 {lab=e1t}
N 200 -40 200 10 {lab=e1t}
N 580 -70 580 -40 {lab=e1h}
N 580 -40 670 -40 {lab=e1h}
N 670 -40 760 -40 {lab=e1h}
N 760 -40 760 -70 {lab=e1h}
N 670 -40 670 10 {lab=e1h}
N 200 70 200 100 {lab=t1}
N 200 100 440 100 {lab=t1}
N 440 100 670 100 {lab=t1}
N 670 100 670 70 {lab=t1}
C {sg13g2_pr/npn13G2.sym} 420 170 0 0 {name=Q1T Nx=1 model=npn13G2 spiceprefix=X}
T {0.2 mA tail} 475 182 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 260 0 0 {name=RE1 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 260 260 0 0 0.2 0.2 {}
N 440 100 440 140 {lab=t1}
N 440 200 440 230 {lab=r1}
N 440 290 440 310 {lab=VSS}
C {lab_pin.sym} 440 310 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 40 0 0 {name=l6 sig_type=std_logic lab=ckpl2}
C {lab_pin.sym} 630 40 0 0 {name=l7 sig_type=std_logic lab=ckpl}
C {lab_pin.sym} 400 170 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 160 -100 0 0 {name=l10 sig_type=std_logic lab=sp}
C {lab_pin.sym} 340 -100 0 0 {name=l11 sig_type=std_logic lab=vref}
N 1160 -200 1160 -100 {lab=q1p}
N 1160 -100 1280 -100 {lab=q1p}
N 1200 -180 1200 -60 {lab=q1n}
N 1200 -60 1440 -60 {lab=q1n}
N 1440 -60 1440 -100 {lab=q1n}
N 1440 -100 1460 -100 {lab=q1n}
C {sg13g2_pr/npn13G2.sym} 1300 -100 0 0 {name=Q2A Nx=1 model=npn13G2 spiceprefix=X}
T {data pair} 1350 -160 0 0 0.2 0.2 {}
N 1320 -130 1320 -180 {lab=q2n}
C {sg13g2_pr/npn13G2.sym} 1480 -100 0 0 {name=Q2B Nx=1 model=npn13G2 spiceprefix=X}
T {data pair} 1530 -160 0 0 0.2 0.2 {}
N 1500 -130 1500 -200 {lab=q2p}
C {sg13g2_pr/npn13G2.sym} 1860 -100 0 0 {name=Q2C Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 1910 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2040 -100 0 0 {name=Q2D Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 2090 -160 0 0 0.2 0.2 {}
N 1880 -130 1880 -180 {lab=q2n}
N 1820 -200 1820 -100 {lab=q2p}
N 1820 -100 1840 -100 {lab=q2p}
N 2060 -130 2060 -200 {lab=q2p}
N 2000 -180 2000 -100 {lab=q2n}
N 2000 -100 2020 -100 {lab=q2n}
C {sg13g2_pr/rppd.sym} 2140 -270 0 0 {name=RL2P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 2020 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 -270 0 0 {name=RL2N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 2280 -350 0 0 0.2 0.2 {}
N 2140 -240 2140 -200 {lab=q2p}
N 2240 -240 2240 -180 {lab=q2n}
N 2140 -300 2140 -320 {lab=VCC}
C {lab_pin.sym} 2140 -320 0 1 {name=l12 sig_type=std_logic lab=VCC}
N 2240 -300 2240 -320 {lab=VCC}
C {lab_pin.sym} 2240 -320 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cpara.sym} 2320 -170 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
T {wire estimate, about
35 um of Metal2 to
three gates} 2200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -150 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
T {wire estimate, about
35 um of Metal2 to
three gates} 2380 -80 0 0 0.2 0.2 {}
N 2320 -140 2320 -120 {lab=VSS}
C {lab_pin.sym} 2320 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 2400 -120 2400 -100 {lab=VSS}
C {lab_pin.sym} 2400 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1500 -200 1820 -200 {lab=q2p}
N 1820 -200 2060 -200 {lab=q2p}
N 2060 -200 2140 -200 {lab=q2p}
N 2140 -200 2320 -200 {lab=q2p}
N 2320 -200 2460 -200 {lab=q2p}
N 1320 -180 1880 -180 {lab=q2n}
N 1880 -180 2000 -180 {lab=q2n}
N 2000 -180 2240 -180 {lab=q2n}
N 2240 -180 2400 -180 {lab=q2n}
N 2400 -180 2500 -180 {lab=q2n}
N 1320 -70 1320 -40 {lab=e2t}
N 1500 -70 1500 -40 {lab=e2t}
C {sg13g2_pr/npn13G2.sym} 1480 40 0 0 {name=Q2E Nx=1 model=npn13G2 spiceprefix=X}
T {tracks while CK is
high} 1535 52 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1950 40 0 0 {name=Q2F Nx=1 model=npn13G2 spiceprefix=X}
T {holds in the other
clock phase} 2005 52 0 0 0.2 0.2 {}
N 1320 -40 1500 -40 {lab=e2t}
N 1500 -40 1500 10 {lab=e2t}
N 1880 -70 1880 -40 {lab=e2h}
N 1880 -40 1970 -40 {lab=e2h}
N 1970 -40 2060 -40 {lab=e2h}
N 2060 -40 2060 -70 {lab=e2h}
N 1970 -40 1970 10 {lab=e2h}
N 1500 70 1500 100 {lab=t2}
N 1500 100 1740 100 {lab=t2}
N 1740 100 1970 100 {lab=t2}
N 1970 100 1970 70 {lab=t2}
C {sg13g2_pr/npn13G2.sym} 1720 170 0 0 {name=Q2T Nx=1 model=npn13G2 spiceprefix=X}
T {0.2 mA tail} 1775 182 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 260 0 0 {name=RE2 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 1560 260 0 0 0.2 0.2 {}
N 1740 100 1740 140 {lab=t2}
N 1740 200 1740 230 {lab=r2}
N 1740 290 1740 310 {lab=VSS}
C {lab_pin.sym} 1740 310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 40 0 0 {name=l17 sig_type=std_logic lab=ckpl}
C {lab_pin.sym} 1930 40 0 0 {name=l18 sig_type=std_logic lab=ckpl2}
C {lab_pin.sym} 1700 170 0 0 {name=l19 sig_type=std_logic lab=nb}
N 2500 -180 2500 -60 {lab=q2n}
N 2500 -60 2740 -60 {lab=q2n}
N 2740 -60 2740 -100 {lab=q2n}
N 2740 -100 2760 -100 {lab=q2n}
N 2460 -200 2460 -260 {lab=q2p}
C {lab_pin.sym} 2460 -260 0 1 {name=l20 sig_type=std_logic lab=q2p}
C {sg13g2_pr/npn13G2.sym} 2600 -100 0 0 {name=Q3A Nx=1 model=npn13G2 spiceprefix=X}
T {NOR of the
complements gives MI
and Q2} 2650 -160 0 0 0.2 0.2 {}
N 2620 -130 2620 -200 {lab=q3p}
C {sg13g2_pr/npn13G2.sym} 2780 -100 0 0 {name=Q3B Nx=1 model=npn13G2 spiceprefix=X}
T {NOR of the
complements gives MI
and Q2} 2830 -160 0 0 0.2 0.2 {}
N 2800 -130 2800 -200 {lab=q3p}
C {sg13g2_pr/npn13G2.sym} 2960 -100 0 0 {name=Q3R Nx=1 model=npn13G2 spiceprefix=X}
T {threshold side} 3010 -160 0 0 0.2 0.2 {}
N 2980 -130 2980 -180 {lab=q3n}
C {sg13g2_pr/npn13G2.sym} 3160 -100 0 0 {name=Q3C Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 3210 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3340 -100 0 0 {name=Q3D Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 3390 -160 0 0 0.2 0.2 {}
N 3180 -130 3180 -180 {lab=q3n}
N 3120 -200 3120 -100 {lab=q3p}
N 3120 -100 3140 -100 {lab=q3p}
N 3360 -130 3360 -200 {lab=q3p}
N 3300 -180 3300 -100 {lab=q3n}
N 3300 -100 3320 -100 {lab=q3n}
C {sg13g2_pr/rppd.sym} 3440 -270 0 0 {name=RL3P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 3320 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3540 -270 0 0 {name=RL3N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 3580 -350 0 0 0.2 0.2 {}
N 3440 -240 3440 -200 {lab=q3p}
N 3540 -240 3540 -180 {lab=q3n}
N 3440 -300 3440 -320 {lab=VCC}
C {lab_pin.sym} 3440 -320 0 1 {name=l21 sig_type=std_logic lab=VCC}
N 3540 -300 3540 -320 {lab=VCC}
C {lab_pin.sym} 3540 -320 0 1 {name=l22 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cpara.sym} 3620 -170 0 0 {name=CW5 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 3500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 -150 0 0 {name=CW6 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2} 3680 -80 0 0 0.2 0.2 {}
N 3620 -140 3620 -120 {lab=VSS}
C {lab_pin.sym} 3620 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 3700 -120 3700 -100 {lab=VSS}
C {lab_pin.sym} 3700 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 2620 -200 2800 -200 {lab=q3p}
N 2800 -200 3120 -200 {lab=q3p}
N 3120 -200 3360 -200 {lab=q3p}
N 3360 -200 3440 -200 {lab=q3p}
N 3440 -200 3620 -200 {lab=q3p}
N 3620 -200 3760 -200 {lab=q3p}
N 2980 -180 3180 -180 {lab=q3n}
N 3180 -180 3300 -180 {lab=q3n}
N 3300 -180 3540 -180 {lab=q3n}
N 3540 -180 3700 -180 {lab=q3n}
N 3700 -180 3800 -180 {lab=q3n}
N 2620 -70 2620 -40 {lab=e3t}
N 2800 -70 2800 -40 {lab=e3t}
N 2980 -70 2980 -40 {lab=e3t}
C {sg13g2_pr/npn13G2.sym} 2780 40 0 0 {name=Q3E Nx=1 model=npn13G2 spiceprefix=X}
T {tracks while CK is
low} 2835 52 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3250 40 0 0 {name=Q3F Nx=1 model=npn13G2 spiceprefix=X}
T {holds in the other
clock phase} 3305 52 0 0 0.2 0.2 {}
N 2620 -40 2800 -40 {lab=e3t}
N 2800 -40 2980 -40 {lab=e3t}
N 2800 -40 2800 10 {lab=e3t}
N 3180 -70 3180 -40 {lab=e3h}
N 3180 -40 3270 -40 {lab=e3h}
N 3270 -40 3360 -40 {lab=e3h}
N 3360 -40 3360 -70 {lab=e3h}
N 3270 -40 3270 10 {lab=e3h}
N 2800 70 2800 100 {lab=t3}
N 2800 100 3040 100 {lab=t3}
N 3040 100 3270 100 {lab=t3}
N 3270 100 3270 70 {lab=t3}
C {sg13g2_pr/npn13G2.sym} 3020 170 0 0 {name=Q3T Nx=1 model=npn13G2 spiceprefix=X}
T {0.2 mA tail} 3075 182 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3040 260 0 0 {name=RE3 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 2860 260 0 0 0.2 0.2 {}
N 3040 100 3040 140 {lab=t3}
N 3040 200 3040 230 {lab=r3}
N 3040 290 3040 310 {lab=VSS}
C {lab_pin.sym} 3040 310 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 40 0 0 {name=l26 sig_type=std_logic lab=ckpl2}
C {lab_pin.sym} 3230 40 0 0 {name=l27 sig_type=std_logic lab=ckpl}
C {lab_pin.sym} 3000 170 0 0 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2940 -100 0 0 {name=l29 sig_type=std_logic lab=vref}
N 2540 -100 2580 -100 {lab=MIN}
N 3800 -180 3800 -100 {lab=q3n}
N 3800 -100 3880 -100 {lab=q3n}
N 3760 -200 3760 -260 {lab=q3p}
C {lab_pin.sym} 3760 -260 0 1 {name=l30 sig_type=std_logic lab=q3p}
C {sg13g2_pr/npn13G2.sym} 3900 -100 0 0 {name=Q4A Nx=1 model=npn13G2 spiceprefix=X}
T {NOR of the
complements gives MO
and P} 3950 -160 0 0 0.2 0.2 {}
N 3920 -130 3920 -200 {lab=sp}
C {sg13g2_pr/npn13G2.sym} 4080 -100 0 0 {name=Q4B Nx=1 model=npn13G2 spiceprefix=X}
T {NOR of the
complements gives MO
and P} 4130 -160 0 0 0.2 0.2 {}
N 4100 -130 4100 -200 {lab=sp}
C {sg13g2_pr/npn13G2.sym} 4260 -100 0 0 {name=Q4R Nx=1 model=npn13G2 spiceprefix=X}
T {threshold side} 4310 -160 0 0 0.2 0.2 {}
N 4280 -130 4280 -180 {lab=sn}
C {sg13g2_pr/npn13G2.sym} 4460 -100 0 0 {name=Q4C Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 4510 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4640 -100 0 0 {name=Q4D Nx=1 model=npn13G2 spiceprefix=X}
T {hold pair} 4690 -160 0 0 0.2 0.2 {}
N 4480 -130 4480 -180 {lab=sn}
N 4420 -200 4420 -100 {lab=sp}
N 4420 -100 4440 -100 {lab=sp}
N 4660 -130 4660 -200 {lab=sp}
N 4600 -180 4600 -100 {lab=sn}
N 4600 -100 4620 -100 {lab=sn}
C {sg13g2_pr/rppd.sym} 4740 -270 0 0 {name=RL4P body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 4620 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4840 -270 0 0 {name=RL4N body=VSS w=0.5e-6 l=2.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1500 ohm for 0.3 V
swing} 4880 -350 0 0 0.2 0.2 {}
N 4740 -240 4740 -200 {lab=sp}
N 4840 -240 4840 -180 {lab=sn}
N 4740 -300 4740 -320 {lab=VCC}
C {lab_pin.sym} 4740 -320 0 1 {name=l31 sig_type=std_logic lab=VCC}
N 4840 -300 4840 -320 {lab=VCC}
C {lab_pin.sym} 4840 -320 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cpara.sym} 4920 -170 0 0 {name=CW7 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 4800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 -150 0 0 {name=CW8 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about
15 um of Metal2} 4980 -80 0 0 0.2 0.2 {}
N 4920 -140 4920 -120 {lab=VSS}
C {lab_pin.sym} 4920 -120 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 5000 -120 5000 -100 {lab=VSS}
C {lab_pin.sym} 5000 -100 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 3920 -200 4100 -200 {lab=sp}
N 4100 -200 4420 -200 {lab=sp}
N 4420 -200 4660 -200 {lab=sp}
N 4660 -200 4740 -200 {lab=sp}
N 4740 -200 4920 -200 {lab=sp}
N 4920 -200 5060 -200 {lab=sp}
N 4280 -180 4480 -180 {lab=sn}
N 4480 -180 4600 -180 {lab=sn}
N 4600 -180 4840 -180 {lab=sn}
N 4840 -180 5000 -180 {lab=sn}
N 5000 -180 5100 -180 {lab=sn}
N 3920 -70 3920 -40 {lab=e4t}
N 4100 -70 4100 -40 {lab=e4t}
N 4280 -70 4280 -40 {lab=e4t}
C {sg13g2_pr/npn13G2.sym} 4080 40 0 0 {name=Q4E Nx=1 model=npn13G2 spiceprefix=X}
T {tracks while CK is
high} 4135 52 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4550 40 0 0 {name=Q4F Nx=1 model=npn13G2 spiceprefix=X}
T {holds in the other
clock phase} 4605 52 0 0 0.2 0.2 {}
N 3920 -40 4100 -40 {lab=e4t}
N 4100 -40 4280 -40 {lab=e4t}
N 4100 -40 4100 10 {lab=e4t}
N 4480 -70 4480 -40 {lab=e4h}
N 4480 -40 4570 -40 {lab=e4h}
N 4570 -40 4660 -40 {lab=e4h}
N 4660 -40 4660 -70 {lab=e4h}
N 4570 -40 4570 10 {lab=e4h}
N 4100 70 4100 100 {lab=t4}
N 4100 100 4340 100 {lab=t4}
N 4340 100 4570 100 {lab=t4}
N 4570 100 4570 70 {lab=t4}
C {sg13g2_pr/npn13G2.sym} 4320 170 0 0 {name=Q4T Nx=1 model=npn13G2 spiceprefix=X}
T {0.2 mA tail} 4375 182 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4340 260 0 0 {name=RE4 body=VSS w=1.0e-6 l=1.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 4160 260 0 0 0.2 0.2 {}
N 4340 100 4340 140 {lab=t4}
N 4340 200 4340 230 {lab=r4}
N 4340 290 4340 310 {lab=VSS}
C {lab_pin.sym} 4340 310 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 40 0 0 {name=l36 sig_type=std_logic lab=ckpl}
C {lab_pin.sym} 4530 40 0 0 {name=l37 sig_type=std_logic lab=ckpl2}
C {lab_pin.sym} 4300 170 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4060 -100 0 0 {name=l39 sig_type=std_logic lab=pbx}
C {lab_pin.sym} 4240 -100 0 0 {name=l40 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5060 -200 0 1 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5100 -180 0 1 {name=l42 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RIB body=VSS w=0.5e-6 l=5.63e-6 m=1 b=0 model=rppd spiceprefix=X}
T {lifts the IB pin
0.15 V above the
mirror} -200 470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 660 0 1 {name=QB0 Nx=1 model=npn13G2 spiceprefix=X}
T {mirror input at 50
uA} -180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RB0 body=VSS w=0.5e-6 l=5.52e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.15 V degeneration,
the reference for
every tail below} -220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 660 0 0 {name=CB w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
T {holds the tail bases
still against
collector kicks} 190 690 0 0 0.2 0.2 {}
N -100 480 0 480 {lab=IB}
N 0 480 0 510 {lab=IB}
N 0 570 0 600 {lab=nb}
N 0 600 0 630 {lab=nb}
N 0 600 80 600 {lab=nb}
N 80 600 80 660 {lab=nb}
N 80 660 40 660 {lab=nb}
N 80 600 160 600 {lab=nb}
N 160 600 240 600 {lab=nb}
N 160 600 160 630 {lab=nb}
C {lab_pin.sym} 240 600 0 1 {name=l43 sig_type=std_logic lab=nb}
N 0 690 0 720 {lab=eb0}
N 0 780 0 800 {lab=VSS}
C {lab_pin.sym} 0 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 160 690 160 710 {lab=VSS}
C {lab_pin.sym} 160 710 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=QEP Nx=1 model=npn13G2 spiceprefix=X}
T {shifts the clock one
Vbe down to the
lower level} 550 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 710 0 0 {name=REP body=VSS w=0.5e-6 l=24.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.12 mA} 320 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 690 0 0 {name=CW10 C=6f model=cparasitic spiceprefix=X}
T {wire estimate, clock
line to four latches} 650 710 0 0 0.2 0.2 {}
N 520 570 520 550 {lab=VCC}
C {lab_pin.sym} 520 550 0 1 {name=l46 sig_type=std_logic lab=VCC}
N 400 600 480 600 {lab=CKP}
N 520 630 520 660 {lab=ckpl}
N 520 660 520 680 {lab=ckpl}
N 520 660 620 660 {lab=ckpl}
N 620 660 700 660 {lab=ckpl}
C {lab_pin.sym} 700 660 0 1 {name=l47 sig_type=std_logic lab=ckpl}
N 520 740 520 760 {lab=VSS}
C {lab_pin.sym} 520 760 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 620 720 620 740 {lab=VSS}
C {lab_pin.sym} 620 740 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QEN Nx=1 model=npn13G2 spiceprefix=X}
T {shifts the clock one
Vbe down to the
lower level} 950 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 710 0 0 {name=REN body=VSS w=0.5e-6 l=24.68e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.12 mA} 720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 690 0 0 {name=CW11 C=6f model=cparasitic spiceprefix=X}
T {wire estimate, clock
line to four latches} 1050 710 0 0 0.2 0.2 {}
N 920 570 920 550 {lab=VCC}
C {lab_pin.sym} 920 550 0 1 {name=l50 sig_type=std_logic lab=VCC}
N 800 600 880 600 {lab=CKN}
N 920 630 920 660 {lab=ckpl2}
N 920 660 920 680 {lab=ckpl2}
N 920 660 1020 660 {lab=ckpl2}
N 1020 660 1100 660 {lab=ckpl2}
C {lab_pin.sym} 1100 660 0 1 {name=l51 sig_type=std_logic lab=ckpl2}
N 920 740 920 760 {lab=VSS}
C {lab_pin.sym} 920 760 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1020 720 1020 740 {lab=VSS}
C {lab_pin.sym} 1020 740 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1520 520 0 0 {name=RP1 body=VSS w=0.5e-6 l=14.66e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {with the 152 k
below, pbx drops 0.6
V while P is high} 1560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 610 0 0 {name=RP2 body=VSS w=0.5e-6 l=46.63e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {12 uA divider} 1560 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MP w=1e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide because
pbm rises to VCC} 1550 750 0 0 0.2 0.2 {}
N 1520 490 1520 470 {lab=VCC}
C {lab_pin.sym} 1520 470 0 1 {name=l54 sig_type=std_logic lab=VCC}
N 1520 550 1520 570 {lab=pbx}
N 1520 570 1520 580 {lab=pbx}
N 1520 570 1620 570 {lab=pbx}
C {lab_pin.sym} 1620 570 0 1 {name=l55 sig_type=std_logic lab=pbx}
N 1520 640 1520 670 {lab=pbm}
N 1400 700 1480 700 {lab=P}
N 1520 730 1520 750 {lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=RM1 body=VSS w=0.5e-6 l=6.05e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {vref is the midpoint
of the L4 outputs,
so it follows the
latch swing} 1840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2120 600 0 0 {name=RM2 body=VSS w=0.5e-6 l=6.05e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {vref is the midpoint
of the L4 outputs,
so it follows the
latch swing} 2150 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2220 630 2 0 {name=CR w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
T {averages the
threshold over a
clock cycle} 2250 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 690 0 0 {name=CW9 C=4f model=cparasitic spiceprefix=X}
T {wire estimate,
threshold line to
three latches} 2350 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 570 0 0 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 570 0 0 {name=l58 sig_type=std_logic lab=sn}
N 2000 630 2000 660 {lab=vref}
N 2000 660 2120 660 {lab=vref}
N 2120 660 2220 660 {lab=vref}
N 2220 660 2320 660 {lab=vref}
N 2320 660 2400 660 {lab=vref}
N 2120 630 2120 660 {lab=vref}
C {lab_pin.sym} 2400 660 0 1 {name=l59 sig_type=std_logic lab=vref}
N 2220 600 2220 580 {lab=VCC}
C {lab_pin.sym} 2220 580 0 1 {name=l60 sig_type=std_logic lab=VCC}
N 2320 720 2320 740 {lab=VSS}
C {lab_pin.sym} 2320 740 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 600 0 0 {name=QOA Nx=1 model=npn13G2 spiceprefix=X}
T {buffer keeps the pin
load off the latch} 2500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2900 600 0 1 {name=QOB Nx=1 model=npn13G2 spiceprefix=X}
T {buffer keeps the pin
load off the latch} 2940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 490 0 0 {name=RLON body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1600 ohm for 0.4 V
into the pin load} 2530 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 490 0 0 {name=RLOP body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1600 ohm for 0.4 V
into the pin load} 2920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 720 0 0 {name=RSO body=VSS w=0.5e-6 l=3.66e-6 m=1 b=0 model=rppd spiceprefix=X}
T {takes 0.5 V off the
tail to keep its VCE
under the limit} 2610 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2780 810 0 0 {name=QOT Nx=1 model=npn13G2 spiceprefix=X}
T {0.25 mA tail} 2835 822 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=REO body=VSS w=1.0e-6 l=1.37e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 2610 900 0 0 0.2 0.2 {}
N 2720 460 2720 440 {lab=VCC}
C {lab_pin.sym} 2720 440 0 1 {name=l62 sig_type=std_logic lab=VCC}
N 2880 460 2880 440 {lab=VCC}
C {lab_pin.sym} 2880 440 0 1 {name=l63 sig_type=std_logic lab=VCC}
N 2720 520 2720 540 {lab=ON}
N 2720 540 2720 570 {lab=ON}
N 2720 540 2620 540 {lab=ON}
N 2880 520 2880 540 {lab=OP}
N 2880 540 2880 570 {lab=OP}
N 2880 540 3000 540 {lab=OP}
C {lab_pin.sym} 2680 600 0 0 {name=l64 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 2920 600 0 1 {name=l65 sig_type=std_logic lab=q2n}
N 2720 630 2720 660 {lab=eo}
N 2720 660 2800 660 {lab=eo}
N 2800 660 2880 660 {lab=eo}
N 2880 660 2880 630 {lab=eo}
N 2800 660 2800 690 {lab=eo}
N 2800 750 2800 780 {lab=co}
N 2800 840 2800 870 {lab=ro}
C {lab_pin.sym} 2760 810 0 0 {name=l66 sig_type=std_logic lab=nb}
N 2800 930 2800 950 {lab=VSS}
C {lab_pin.sym} 2800 950 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3400 600 0 0 {name=QMA Nx=1 model=npn13G2 spiceprefix=X}
T {buffer keeps the pin
load off the latch} 3200 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 600 0 1 {name=QMB Nx=1 model=npn13G2 spiceprefix=X}
T {buffer keeps the pin
load off the latch} 3640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3420 490 0 0 {name=RLMN body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1600 ohm for 0.4 V
into the pin load} 3230 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3580 490 0 0 {name=RLMP body=VSS w=0.5e-6 l=2.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1600 ohm for 0.4 V
into the pin load} 3620 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 720 0 0 {name=RSM body=VSS w=0.5e-6 l=3.66e-6 m=1 b=0 model=rppd spiceprefix=X}
T {takes 0.5 V off the
tail to keep its VCE
under the limit} 3310 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3480 810 0 0 {name=QMT Nx=1 model=npn13G2 spiceprefix=X}
T {0.25 mA tail} 3535 822 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 900 0 0 {name=REM body=VSS w=1.0e-6 l=1.37e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets
the tail from the
mirror} 3310 900 0 0 0.2 0.2 {}
N 3420 460 3420 440 {lab=VCC}
C {lab_pin.sym} 3420 440 0 1 {name=l68 sig_type=std_logic lab=VCC}
N 3580 460 3580 440 {lab=VCC}
C {lab_pin.sym} 3580 440 0 1 {name=l69 sig_type=std_logic lab=VCC}
N 3420 520 3420 540 {lab=MON}
N 3420 540 3420 570 {lab=MON}
N 3420 540 3320 540 {lab=MON}
N 3580 520 3580 540 {lab=MOP}
N 3580 540 3580 570 {lab=MOP}
N 3580 540 3700 540 {lab=MOP}
C {lab_pin.sym} 3380 600 0 0 {name=l70 sig_type=std_logic lab=q3p}
C {lab_pin.sym} 3620 600 0 1 {name=l71 sig_type=std_logic lab=q3n}
N 3420 630 3420 660 {lab=em}
N 3420 660 3500 660 {lab=em}
N 3500 660 3580 660 {lab=em}
N 3580 660 3580 630 {lab=em}
N 3500 660 3500 690 {lab=em}
N 3500 750 3500 780 {lab=cm}
N 3500 840 3500 870 {lab=rm}
C {lab_pin.sym} 3460 810 0 0 {name=l72 sig_type=std_logic lab=nb}
N 3500 930 3500 950 {lab=VSS}
C {lab_pin.sym} 3500 950 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 660 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -100 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -100 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 40 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 40 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 170 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -100 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -100 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 40 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 40 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 170 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 -100 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -100 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 40 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3270 40 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 -100 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 -100 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 -100 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4660 -100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 40 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4570 40 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 170 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 1520 700 1520 730 {lab=VSS}
C {lab_pin.sym} 2720 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 600 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 810 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 810 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3500 750 0 0 {name=l114 sig_type=std_logic lab=cm}
C {lab_wire.sym} 2800 780 0 0 {name=l115 sig_type=std_logic lab=co}
C {lab_wire.sym} 3420 660 0 0 {name=l116 sig_type=std_logic lab=em}
C {lab_wire.sym} 2720 660 0 0 {name=l117 sig_type=std_logic lab=eo}
C {lab_wire.sym} 1200 -180 0 0 {name=l118 sig_type=std_logic lab=q1n}
C {lab_wire.sym} 1160 -100 0 0 {name=l119 sig_type=std_logic lab=q1p}
C {lab_wire.sym} 1320 -180 0 0 {name=l120 sig_type=std_logic lab=q2n}
C {lab_wire.sym} 2980 -180 0 0 {name=l121 sig_type=std_logic lab=q3n}
C {lab_wire.sym} 440 230 0 0 {name=l122 sig_type=std_logic lab=r1}
C {lab_wire.sym} 1740 230 0 0 {name=l123 sig_type=std_logic lab=r2}
C {lab_wire.sym} 3040 230 0 0 {name=l124 sig_type=std_logic lab=r3}
C {lab_wire.sym} 4340 230 0 0 {name=l125 sig_type=std_logic lab=r4}
C {lab_wire.sym} 200 100 0 0 {name=l126 sig_type=std_logic lab=t1}
C {lab_wire.sym} 1500 100 0 0 {name=l127 sig_type=std_logic lab=t2}
C {lab_wire.sym} 580 -40 0 0 {name=l128 sig_type=std_logic lab=e1h}
C {lab_wire.sym} 2800 100 0 0 {name=l129 sig_type=std_logic lab=t3}
C {lab_wire.sym} 4100 100 0 0 {name=l130 sig_type=std_logic lab=t4}
C {lab_wire.sym} 1880 -40 0 0 {name=l131 sig_type=std_logic lab=e2h}
C {lab_wire.sym} 20 -40 0 0 {name=l132 sig_type=std_logic lab=e1t}
C {lab_wire.sym} 3180 -40 0 0 {name=l133 sig_type=std_logic lab=e3h}
C {lab_wire.sym} 1320 -40 0 0 {name=l134 sig_type=std_logic lab=e2t}
C {lab_wire.sym} 4480 -40 0 0 {name=l135 sig_type=std_logic lab=e4h}
C {lab_wire.sym} 2620 -40 0 0 {name=l136 sig_type=std_logic lab=e3t}
C {lab_wire.sym} 3920 -40 0 0 {name=l137 sig_type=std_logic lab=e4t}
C {lab_wire.sym} 3500 840 0 0 {name=l138 sig_type=std_logic lab=rm}
C {lab_wire.sym} 2800 870 0 0 {name=l139 sig_type=std_logic lab=ro}
C {lab_wire.sym} 1520 670 0 0 {name=l140 sig_type=std_logic lab=pbm}
C {lab_wire.sym} 0 720 0 0 {name=l141 sig_type=std_logic lab=eb0}
