v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -120 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -120 100 0 0 {name=p2 lab=INN}
C {opin.sym} 2000 -50 0 0 {name=p3 lab=OUT}
C {iopin.sym} 20 340 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -370 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QFP1 Nx=1 model=npn13G2 spiceprefix=X}
T {first follower} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=RFP1 body=VSS w=0.5e-6 l=58.82e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.05 mA} -160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -140 0 0 {name=QFP2 Nx=1 model=npn13G2 spiceprefix=X}
T {second follower,
collector on VDD to
stay under the VCE
limit} 210 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 -40 0 0 {name=RFP2 body=VSS w=0.5e-6 l=25.33e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.05 mA} 220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -30 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 320 10 0 0 0.2 0.2 {}
N -120 -200 -20 -200 {lab=INP}
N 20 -230 20 -250 {lab=VCC}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=VCC}
N 180 -170 180 -190 {lab=VDD}
C {lab_pin.sym} 180 -190 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -170 20 -140 {lab=ip1}
N 20 -140 20 -110 {lab=ip1}
N 20 -140 140 -140 {lab=ip1}
N 180 -110 180 -90 {lab=ip2}
N 180 -90 180 -70 {lab=ip2}
N 180 -90 300 -90 {lab=ip2}
N 300 -90 300 -60 {lab=ip2}
N 20 -50 20 -30 {lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 180 -10 180 10 {lab=VSS}
C {lab_pin.sym} 180 10 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 300 0 300 20 {lab=VSS}
C {lab_pin.sym} 300 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QFN1 Nx=1 model=npn13G2 spiceprefix=X}
T {first follower} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 220 0 0 {name=RFN1 body=VSS w=0.5e-6 l=58.82e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.05 mA} -160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 160 0 0 {name=QFN2 Nx=1 model=npn13G2 spiceprefix=X}
T {second follower,
collector on VDD to
stay under the VCE
limit} 210 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 260 0 0 {name=RFN2 body=VSS w=0.5e-6 l=25.33e-6 m=1 b=0 model=rppd spiceprefix=X}
T {about 0.05 mA} 220 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 270 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 320 310 0 0 0.2 0.2 {}
N -120 100 -20 100 {lab=INN}
N 20 70 20 50 {lab=VCC}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=VCC}
N 180 130 180 110 {lab=VDD}
C {lab_pin.sym} 180 110 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 130 20 160 {lab=in1}
N 20 160 20 190 {lab=in1}
N 20 160 140 160 {lab=in1}
N 180 190 180 210 {lab=in2}
N 180 210 180 230 {lab=in2}
N 180 210 300 210 {lab=in2}
N 300 210 300 240 {lab=in2}
N 20 250 20 270 {lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 180 290 180 310 {lab=VSS}
C {lab_pin.sym} 180 310 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 300 300 300 320 {lab=VSS}
C {lab_pin.sym} 300 320 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 300 -90 520 -90 {lab=ip2}
N 520 -90 520 -160 {lab=ip2}
N 300 210 840 210 {lab=in2}
N 840 210 840 -160 {lab=in2}
C {sg13g2_pr/rppd.sym} 20 430 0 0 {name=RIB body=VSS w=0.5e-6 l=5.63e-6 m=1 b=0 model=rppd spiceprefix=X}
T {lifts the IB pin 0.15
V above the mirror} 60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 530 0 1 {name=QB0 Nx=1 model=npn13G2 spiceprefix=X}
T {mirror input at 50 uA} -160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 620 0 0 {name=RB0 body=VSS w=0.5e-6 l=5.52e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.15 V degeneration,
the reference for the
sinks} -180 640 0 0 0.2 0.2 {}
N 20 340 20 400 {lab=IB}
N 20 460 20 480 {lab=nb}
N 20 480 20 500 {lab=nb}
N 20 480 100 480 {lab=nb}
N 100 480 100 530 {lab=nb}
N 100 530 60 530 {lab=nb}
N 100 480 180 480 {lab=nb}
C {lab_pin.sym} 180 480 0 1 {name=l11 sig_type=std_logic lab=nb}
N 20 560 20 590 {lab=eb0}
N 20 650 20 670 {lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 1 {name=MPT w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 mA tail} 480 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MPB w=5e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode for the
tail} 920 -386 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -150 0 0 {name=QPB Nx=1 model=npn13G2 spiceprefix=X}
T {50 uA into the PMOS
bias diode} 1010 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -60 0 0 {name=RPB body=VSS w=0.5e-6 l=5.52e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration sets 50
uA from the mirror} 1020 -40 0 0 0.2 0.2 {}
N 680 -330 680 -350 {lab=VCC}
C {lab_pin.sym} 680 -350 0 1 {name=l13 sig_type=std_logic lab=VCC}
N 980 -330 980 -350 {lab=VCC}
C {lab_pin.sym} 980 -350 0 1 {name=l14 sig_type=std_logic lab=VCC}
N 720 -300 880 -300 {lab=pb}
N 880 -300 940 -300 {lab=pb}
N 980 -270 980 -240 {lab=pb}
N 980 -240 880 -240 {lab=pb}
N 880 -240 880 -300 {lab=pb}
N 980 -240 980 -180 {lab=pb}
C {lab_pin.sym} 940 -150 0 0 {name=l15 sig_type=std_logic lab=nb}
N 980 -120 980 -90 {lab=rpb}
N 980 -30 980 -10 {lab=VSS}
C {lab_pin.sym} 980 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -160 0 0 {name=MPA w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair steers the
tail down into the VDD
domain} 430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -160 0 1 {name=MPB2 w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair steers the
tail down into the VDD
domain} 845 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -170 0 0 {name=CW3 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about
15 um of Metal2} 640 -80 0 0 0.2 0.2 {}
N 680 -270 680 -230 {lab=ps}
N 680 -230 600 -230 {lab=ps}
N 600 -230 600 -190 {lab=ps}
N 680 -230 700 -230 {lab=ps}
N 700 -230 780 -230 {lab=ps}
N 780 -230 780 -190 {lab=ps}
N 700 -230 700 -200 {lab=ps}
N 700 -140 700 -120 {lab=VSS}
C {lab_pin.sym} 700 -120 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 520 -160 560 -160 {lab=ip2}
N 840 -160 820 -160 {lab=in2}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=MNA w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode holds sa near
0.5 V, safe for thin
oxide} 410 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 1 {name=MNB w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode holds sb near
0.5 V, safe for thin
oxide} 760 100 0 0 0.2 0.2 {}
N 600 -130 600 -20 {lab=sa}
N 600 -20 600 10 {lab=sa}
N 600 -20 540 -20 {lab=sa}
N 540 -20 540 40 {lab=sa}
N 540 40 560 40 {lab=sa}
N 780 -130 780 -20 {lab=sb}
N 780 -20 780 10 {lab=sb}
N 780 -20 820 -20 {lab=sb}
N 820 -20 820 40 {lab=sb}
N 600 70 600 90 {lab=VSS}
C {lab_pin.sym} 600 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 780 70 780 90 {lab=VSS}
C {lab_pin.sym} 780 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 1 {name=MPC w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode} 1100 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -160 0 0 {name=MPZ w=2.6e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pushes z up, 30
percent wider than its
diode so that both
edges of z come
equally late} 1520 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=MNC w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies the INP side
current one to one} 1310 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 40 0 0 {name=MNZ w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls z down with the
INN side current, one to
one so that z slews in
about 0.1 ns} 1510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 10 0 0 {name=CW4 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2} 330 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 10 0 0 {name=CW5 C=4f model=cparasitic spiceprefix=X}
T {wire estimate, about
25 um of Metal2} 900 50 0 0 0.2 0.2 {}
N 1280 -190 1280 -210 {lab=VDD}
C {lab_pin.sym} 1280 -210 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 1480 -190 1480 -210 {lab=VDD}
C {lab_pin.sym} 1480 -210 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1320 -160 1380 -160 {lab=pc}
N 1380 -160 1440 -160 {lab=pc}
N 1280 -130 1280 -100 {lab=pc}
N 1280 -100 1380 -100 {lab=pc}
N 1380 -100 1380 -160 {lab=pc}
N 1280 -100 1280 10 {lab=pc}
N 820 -20 880 -20 {lab=sb}
N 820 40 820 100 {lab=sb}
N 820 100 1200 100 {lab=sb}
N 1200 100 1200 40 {lab=sb}
N 1200 40 1240 40 {lab=sb}
N 880 40 880 60 {lab=VSS}
C {lab_pin.sym} 880 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 540 -20 480 -20 {lab=sa}
N 540 40 540 140 {lab=sa}
N 540 140 1400 140 {lab=sa}
N 1400 140 1400 40 {lab=sa}
N 1400 40 1440 40 {lab=sa}
N 480 40 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1480 -130 1480 -50 {lab=z}
N 1480 -50 1480 10 {lab=z}
N 1280 70 1280 90 {lab=VSS}
C {lab_pin.sym} 1280 90 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1480 70 1480 90 {lab=VSS}
C {lab_pin.sym} 1480 90 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 10 0 0 {name=CW6 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about
15 um of Metal1} 1560 50 0 0 0.2 0.2 {}
N 1480 -50 1540 -50 {lab=z}
N 1540 -50 1600 -50 {lab=z}
N 1540 -50 1540 -20 {lab=z}
N 1540 40 1540 60 {lab=VSS}
C {lab_pin.sym} 1540 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -110 0 0 {name=M2P w=3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper} 1720 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 10 0 0 {name=M2N w=1.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper} 1720 20 0 0 0.2 0.2 {}
N 1640 -110 1600 -110 {lab=z}
N 1600 -110 1600 -50 {lab=z}
N 1640 10 1600 10 {lab=z}
N 1600 10 1600 -50 {lab=z}
N 1680 -80 1680 -50 {lab=y}
N 1680 -50 1680 -20 {lab=y}
N 1680 -140 1680 -160 {lab=VDD}
C {lab_pin.sym} 1680 -160 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1680 40 1680 60 {lab=VSS}
C {lab_pin.sym} 1680 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1680 -50 1760 -50 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -110 0 0 {name=M3P w=10e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 100 fF} 1880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 10 0 0 {name=M3N w=5e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 100 fF} 1880 20 0 0 0.2 0.2 {}
N 1800 -110 1760 -110 {lab=y}
N 1760 -110 1760 -50 {lab=y}
N 1800 10 1760 10 {lab=y}
N 1760 10 1760 -50 {lab=y}
N 1840 -80 1840 -50 {lab=OUT}
N 1840 -50 1840 -20 {lab=OUT}
N 1840 -140 1840 -160 {lab=VDD}
C {lab_pin.sym} 1840 -160 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1840 40 1840 60 {lab=VSS}
C {lab_pin.sym} 1840 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 10 0 0 {name=CW7 C=5f model=cparasitic spiceprefix=X}
T {wire estimate, about
35 um of Metal2} 1940 50 0 0 0.2 0.2 {}
N 1840 -50 1920 -50 {lab=OUT}
N 1920 -50 2000 -50 {lab=OUT}
N 1920 -50 1920 -20 {lab=OUT}
N 1920 40 1920 60 {lab=VSS}
C {lab_pin.sym} 1920 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -150 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 980 -300 980 -330 {lab=VCC}
N 680 -300 680 -330 {lab=VCC}
C {lab_pin.sym} 600 -160 0 1 {name=l38 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 -160 0 0 {name=l39 sig_type=std_logic lab=VCC}
N 600 40 600 70 {lab=VSS}
N 780 40 780 70 {lab=VSS}
N 1480 40 1480 70 {lab=VSS}
N 1280 40 1280 70 {lab=VSS}
N 1280 -160 1280 -190 {lab=VDD}
N 1480 -160 1480 -190 {lab=VDD}
N 1680 10 1680 40 {lab=VSS}
N 1680 -110 1680 -140 {lab=VDD}
N 1840 10 1840 40 {lab=VSS}
N 1840 -110 1840 -140 {lab=VDD}
C {lab_wire.sym} 20 590 0 0 {name=l40 sig_type=std_logic lab=eb0}
C {lab_wire.sym} 1680 -50 0 0 {name=l41 sig_type=std_logic lab=y}
C {lab_wire.sym} 1480 -50 0 0 {name=l42 sig_type=std_logic lab=z}
C {lab_wire.sym} 880 -240 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1280 -100 0 0 {name=l44 sig_type=std_logic lab=pc}
C {lab_wire.sym} 600 -230 0 0 {name=l45 sig_type=std_logic lab=ps}
C {lab_wire.sym} 1400 140 0 0 {name=l46 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1200 100 0 0 {name=l47 sig_type=std_logic lab=sb}
C {lab_wire.sym} 20 160 0 0 {name=l48 sig_type=std_logic lab=in1}
C {lab_wire.sym} 180 210 0 0 {name=l49 sig_type=std_logic lab=in2}
C {lab_wire.sym} 20 -140 0 0 {name=l50 sig_type=std_logic lab=ip1}
C {lab_wire.sym} 180 -90 0 0 {name=l51 sig_type=std_logic lab=ip2}
C {lab_wire.sym} 980 -120 0 0 {name=l52 sig_type=std_logic lab=rpb}
