v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf} -320 -460 0 0 0.4 0.4 {}
C {ipin.sym} -320 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -320 -370 0 0 {name=p2 lab=UPB}
C {ipin.sym} -320 -340 0 0 {name=p3 lab=DN}
C {ipin.sym} -320 -310 0 0 {name=p4 lab=DNB}
C {ipin.sym} -320 -280 0 0 {name=p5 lab=P2}
C {ipin.sym} -320 -250 0 0 {name=p6 lab=P2B}
C {ipin.sym} -320 -220 0 0 {name=p7 lab=P3}
C {ipin.sym} -320 -190 0 0 {name=p8 lab=P3B}
C {ipin.sym} 600 800 0 0 {name=p9 lab=PRESET}
C {ipin.sym} 810 200 0 0 {name=p10 lab=GAIN2}
C {ipin.sym} 590 200 0 0 {name=p11 lab=GAIN1}
C {ipin.sym} 370 200 0 0 {name=p12 lab=GAIN0}
C {opin.sym} 1760 -100 0 0 {name=p13 lab=VTUNE}
C {iopin.sym} -320 -160 0 0 {name=p14 lab=VREG}
C {iopin.sym} -320 -130 0 0 {name=p15 lab=VDD}
C {iopin.sym} -320 -100 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=MUP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 2.5 kOhm, small
next to RU} -120 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 2 0 {name=MUN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {partner of the p
switch, cancels part
of its channel charge} 350 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -300 0 0 {name=l1 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 320 -300 0 1 {name=l2 sig_type=std_logic lab=UP}
N 100 -330 100 -360 {lab=VREG}
N 100 -360 190 -360 {lab=VREG}
N 190 -360 280 -360 {lab=VREG}
N 280 -360 280 -330 {lab=VREG}
N 190 -360 190 -380 {lab=VREG}
C {lab_pin.sym} 190 -380 0 1 {name=l3 sig_type=std_logic lab=VREG}
N 100 -270 100 -240 {lab=U}
N 100 -240 280 -240 {lab=U}
N 280 -240 280 -270 {lab=U}
N 280 -240 340 -240 {lab=U}
N 340 -240 340 -120 {lab=U}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=MDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1.5 kOhm, small
next to RD} -120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 2 0 {name=MDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {partner, mirrors the
UP side so that U and
D carry equal
capacitance} 350 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 300 0 0 {name=l4 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 300 0 1 {name=l5 sig_type=std_logic lab=DNB}
N 100 270 100 240 {lab=D}
N 100 240 280 240 {lab=D}
N 280 240 280 270 {lab=D}
N 280 240 340 240 {lab=D}
N 340 240 340 120 {lab=D}
N 100 330 100 350 {lab=VSS}
C {lab_pin.sym} 100 350 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 280 330 280 350 {lab=VSS}
C {lab_pin.sym} 280 350 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 340 -90 0 0 {name=RU body=VSS w=0.5e-6 l=56.7e-6 m=1 b=0 model=rppd spiceprefix=X}
T {29 kOhm of R1 on each
side limits the
crowbar current when
UP and DN turn off a
few ps apart} 120 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 90 2 0 {name=RD body=VSS w=0.5e-6 l=56.7e-6 m=1 b=0 model=rppd spiceprefix=X}
T {equal to RU, so the
reset overlap pulls SW
to VREG/2} 140 150 0 0 0.2 0.2 {}
N 340 -60 340 0 {lab=SW}
N 340 0 340 60 {lab=SW}
C {sg13g2_pr/cap_cpara.sym} 290 60 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about
20 um of Metal2} 140 60 0 0 0.2 0.2 {}
N 290 0 340 0 {lab=SW}
N 340 0 390 0 {lab=SW}
N 290 0 290 30 {lab=SW}
N 290 90 290 110 {lab=VSS}
C {lab_pin.sym} 290 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 420 0 3 0 {name=R10 body=VSS w=0.5e-6 l=13e-6 m=1 b=0 model=rppd spiceprefix=X}
T {GAIN0 segment, 7 kOhm,
next to SW where it
counts most for sub-ns
pulses} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 1 0 {name=MG0P w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass} 470 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 3 0 {name=MG0N w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass} 470 190 0 0 0.2 0.2 {}
N 390 0 390 -140 {lab=SW}
N 390 0 390 140 {lab=SW}
N 450 0 450 -140 {lab=R1A}
N 450 0 450 140 {lab=R1A}
C {lab_pin.sym} 420 -180 0 0 {name=l9 sig_type=std_logic lab=GAIN0B}
N 420 180 420 200 {lab=GAIN0}
N 370 200 380 200 {lab=GAIN0}
N 380 200 420 200 {lab=GAIN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 280 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static} 380 320 0 0 0.2 0.2 {}
N 380 200 380 280 {lab=GAIN0}
N 460 280 490 280 {lab=GAIN0B}
C {lab_pin.sym} 490 280 0 1 {name=l10 sig_type=std_logic lab=GAIN0B}
C {sg13g2_pr/rppd.sym} 640 0 3 0 {name=R11 body=VSS w=0.5e-6 l=40e-6 m=1 b=0 model=rppd spiceprefix=X}
T {GAIN1 segment, 21 kOhm} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -160 1 0 {name=MG1P w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass} 690 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 3 0 {name=MG1N w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass} 690 190 0 0 0.2 0.2 {}
N 610 0 610 -140 {lab=R1A}
N 610 0 610 140 {lab=R1A}
N 670 0 670 -140 {lab=R1B}
N 670 0 670 140 {lab=R1B}
C {lab_pin.sym} 640 -180 0 0 {name=l11 sig_type=std_logic lab=GAIN1B}
N 640 180 640 200 {lab=GAIN1}
N 590 200 600 200 {lab=GAIN1}
N 600 200 640 200 {lab=GAIN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 280 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static} 600 320 0 0 0.2 0.2 {}
N 600 200 600 280 {lab=GAIN1}
N 680 280 710 280 {lab=GAIN1B}
C {lab_pin.sym} 710 280 0 1 {name=l12 sig_type=std_logic lab=GAIN1B}
C {sg13g2_pr/rppd.sym} 860 0 3 0 {name=R12 body=VSS w=0.5e-6 l=95e-6 m=1 b=0 model=rppd spiceprefix=X}
T {GAIN2 segment, 49
kOhm, far from SW
where a kOhm moves the
charge least} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 1 0 {name=MG2P w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass} 910 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 3 0 {name=MG2N w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass, about 0.7 kOhm
at mid-rail} 910 190 0 0 0.2 0.2 {}
N 830 0 830 -140 {lab=R1B}
N 830 0 830 140 {lab=R1B}
N 890 0 890 -140 {lab=R1C}
N 890 0 890 140 {lab=R1C}
C {lab_pin.sym} 860 -180 0 0 {name=l13 sig_type=std_logic lab=GAIN2B}
N 860 180 860 200 {lab=GAIN2}
N 810 200 820 200 {lab=GAIN2}
N 820 200 860 200 {lab=GAIN2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 860 280 0 0 {name=x1 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static, bypass p gates} 820 320 0 0 0.2 0.2 {}
N 820 200 820 280 {lab=GAIN2}
N 900 280 930 280 {lab=GAIN2B}
C {lab_pin.sym} 930 280 0 1 {name=l14 sig_type=std_logic lab=GAIN2B}
N 450 0 610 0 {lab=R1A}
N 670 0 830 0 {lab=R1B}
C {sg13g2_pr/rppd.sym} 1060 0 3 0 {name=R1 body=VSS w=0.5e-6 l=10.4e-6 m=1 b=0 model=rppd spiceprefix=X}
T {fixed part of R1 next
to C1} 1000 -70 0 0 0.2 0.2 {}
N 890 0 1030 0 {lab=R1C}
C {sg13g2_pr/cap_cmim.sym} 1120 60 0 0 {name=C1 w=7.6e-6 l=7.6e-6 m=1 model=cap_cmim spiceprefix=X}
T {88 fF plus about 12 fF
of switch, resistor
and wire on N1} 1140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 60 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
T {wire estimate} 1200 180 0 0 0.2 0.2 {}
N 1090 0 1120 0 {lab=N1}
N 1120 0 1180 0 {lab=N1}
N 1180 0 1220 0 {lab=N1}
N 1220 0 1290 0 {lab=N1}
N 1120 0 1120 30 {lab=N1}
N 1180 0 1180 30 {lab=N1}
N 1120 90 1120 110 {lab=VSS}
C {lab_pin.sym} 1120 110 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1180 90 1180 110 {lab=VSS}
C {lab_pin.sym} 1180 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -160 1 0 {name=M2P w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complementary, carries
the upper half of the
range} 1370 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 3 0 {name=M2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1.5 kOhm at
mid-rail, under a
tenth of R2} 1370 190 0 0 0.2 0.2 {}
N 1290 0 1290 -140 {lab=N1}
N 1290 0 1290 140 {lab=N1}
N 1350 0 1350 -140 {lab=N2}
N 1350 0 1350 140 {lab=N2}
N 1320 180 1320 200 {lab=P2}
C {lab_pin.sym} 1320 200 0 1 {name=l17 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1320 -180 0 0 {name=l18 sig_type=std_logic lab=P2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -120 0 0 {name=M2DP w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-size dummy for
the p device} 1500 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 120 0 0 {name=M2DN w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy, takes
back the n channel
charge sent towards
VTUNE} 1500 130 0 0 0.2 0.2 {}
N 1350 0 1440 0 {lab=N2}
N 1440 0 1490 0 {lab=N2}
N 1440 0 1440 -60 {lab=N2}
N 1440 -60 1440 -90 {lab=N2}
N 1440 -150 1480 -150 {lab=N2}
N 1480 -150 1480 -60 {lab=N2}
N 1480 -60 1440 -60 {lab=N2}
N 1440 0 1440 60 {lab=N2}
N 1440 60 1440 90 {lab=N2}
N 1440 150 1480 150 {lab=N2}
N 1480 150 1480 60 {lab=N2}
N 1480 60 1440 60 {lab=N2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 -300 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {dummy drive} 1260 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 300 0 0 {name=x5 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {each dummy follows its
own main gate, so skew
between P2 and P2B
does not matter} 1260 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -300 0 0 {name=l19 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1280 300 0 0 {name=l20 sig_type=std_logic lab=P2}
N 1360 -300 1380 -300 {lab=P2DP}
N 1380 -300 1380 -120 {lab=P2DP}
N 1380 -120 1400 -120 {lab=P2DP}
N 1360 300 1380 300 {lab=P2DN}
N 1380 300 1380 120 {lab=P2DN}
N 1380 120 1400 120 {lab=P2DN}
C {sg13g2_pr/rppd.sym} 1520 0 3 0 {name=R2 body=VSS w=0.5e-6 l=34.4e-6 m=1 b=0 model=rppd spiceprefix=X}
T {17.6 kOhm plus the
switch makes R2} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 60 0 0 {name=C2 w=11.7e-6 l=11.7e-6 m=1 model=cap_cmim spiceprefix=X}
T {207 fF, the v2i gate
(about 65 fF) and 20
fF of switches,
resistor ends and wire
make C2 about 0.29 pF} 1480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 60 0 0 {name=CW3 C=8f model=cparasitic spiceprefix=X}
T {wire estimate, about
50 um of Metal2 to the
v2i} 1680 120 0 0 0.2 0.2 {}
N 1550 0 1600 0 {lab=VTUNE}
N 1600 0 1660 0 {lab=VTUNE}
N 1660 0 1720 0 {lab=VTUNE}
N 1720 0 1790 0 {lab=VTUNE}
N 1600 0 1600 30 {lab=VTUNE}
N 1660 0 1660 30 {lab=VTUNE}
N 1720 0 1720 -100 {lab=VTUNE}
N 1720 -100 1760 -100 {lab=VTUNE}
N 1600 90 1600 110 {lab=VSS}
C {lab_pin.sym} 1600 110 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1660 90 1660 110 {lab=VSS}
C {lab_pin.sym} 1660 110 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 0 3 0 {name=R3 body=VSS w=1e-6 l=14e-6 m=1 b=0 model=rppd spiceprefix=X}
T {3.7 kOhm plus the
switch makes R3} 1780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -120 0 0 {name=M3DP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, 3u gave the
lowest ripple over
VTUNE 0.3 to 0.7 V} 2000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 120 0 0 {name=M3DN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy, takes
back the n channel
charge sent towards
VTUNE} 2000 130 0 0 0.2 0.2 {}
N 1850 0 1940 0 {lab=N3A}
N 1940 0 2050 0 {lab=N3A}
N 1940 0 1940 -60 {lab=N3A}
N 1940 -60 1940 -90 {lab=N3A}
N 1940 -150 1980 -150 {lab=N3A}
N 1980 -150 1980 -60 {lab=N3A}
N 1980 -60 1940 -60 {lab=N3A}
N 1940 0 1940 60 {lab=N3A}
N 1940 60 1940 90 {lab=N3A}
N 1940 150 1980 150 {lab=N3A}
N 1980 150 1980 60 {lab=N3A}
N 1980 60 1940 60 {lab=N3A}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 -300 0 0 {name=x8 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {dummy drive} 1760 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1820 300 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {each dummy follows its
own main gate, which
keeps the VTUNE ripple
low for 50 ps of P3 to
P3B skew} 1760 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -300 0 0 {name=l23 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 1780 300 0 0 {name=l24 sig_type=std_logic lab=P3}
N 1860 -300 1880 -300 {lab=P3DP}
N 1880 -300 1880 -120 {lab=P3DP}
N 1880 -120 1900 -120 {lab=P3DP}
N 1860 300 1880 300 {lab=P3DN}
N 1880 300 1880 120 {lab=P3DN}
N 1880 120 1900 120 {lab=P3DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -160 1 0 {name=M3P w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wider than the n
device for the upper
half of the VTUNE
range} 2130 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 3 0 {name=M3N w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 to 0.6 kOhm with
the p device, on the
C3 side of R3} 2130 190 0 0 0.2 0.2 {}
N 2050 0 2050 -140 {lab=N3A}
N 2050 0 2050 140 {lab=N3A}
N 2110 0 2110 -140 {lab=N3}
N 2110 0 2110 140 {lab=N3}
N 2080 180 2080 200 {lab=P3}
C {lab_pin.sym} 2080 200 0 1 {name=l25 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2080 -180 0 0 {name=l26 sig_type=std_logic lab=P3B}
C {sg13g2_pr/cap_cmim.sym} 2200 60 0 0 {name=C3 w=44.7e-6 l=44.7e-6 m=4 model=cap_cmim spiceprefix=X}
T {12 pF in four plates} 2220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2260 60 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
T {wire estimate across
the C3 plates} 2280 180 0 0 0.2 0.2 {}
N 2110 0 2200 0 {lab=N3}
N 2200 0 2260 0 {lab=N3}
N 2260 0 2320 0 {lab=N3}
N 2200 0 2200 30 {lab=N3}
N 2260 0 2260 30 {lab=N3}
N 2200 90 2200 110 {lab=VSS}
C {lab_pin.sym} 2200 110 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 2260 90 2260 110 {lab=VSS}
C {lab_pin.sym} 2260 110 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 570 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static} 660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=MPT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drops about as much as
the n switch below,
keeping MID at VREG/2} 940 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 570 0 0 {name=RPT body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {20 kOhm} 960 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 710 0 0 {name=RPB body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {20 kOhm, 25 uA from
VREG only while PRESET
is high} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens with the top
switch, so MID floats
at VREG/2 on release} 960 820 0 0 0.2 0.2 {}
N 600 800 680 800 {lab=PRESET}
N 680 800 880 800 {lab=PRESET}
N 680 800 680 570 {lab=PRESET}
N 760 570 820 570 {lab=PRESETB}
N 820 570 820 480 {lab=PRESETB}
N 820 480 880 480 {lab=PRESETB}
N 920 450 920 430 {lab=VREG}
C {lab_pin.sym} 920 430 0 1 {name=l29 sig_type=std_logic lab=VREG}
N 920 510 920 540 {lab=MIDT}
N 920 600 920 650 {lab=MID}
N 920 650 920 680 {lab=MID}
N 920 740 920 770 {lab=MIDB}
N 920 830 920 850 {lab=VSS}
C {lab_pin.sym} 920 850 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 550 0 0 {name=MQ1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 970 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 550 2 0 {name=MQ1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 550 0 0 {name=l31 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1300 550 0 1 {name=l32 sig_type=std_logic lab=PRESETB}
N 1220 0 1220 490 {lab=N1}
N 1220 490 1180 490 {lab=N1}
N 1180 490 1180 520 {lab=N1}
N 1220 490 1260 490 {lab=N1}
N 1260 490 1260 520 {lab=N1}
N 1180 580 1180 610 {lab=MID}
N 1180 610 1220 610 {lab=MID}
N 1220 610 1260 610 {lab=MID}
N 1260 610 1260 580 {lab=MID}
N 1220 610 1220 650 {lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 550 0 0 {name=MQ2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 1470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 550 2 0 {name=MQ2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 1840 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 550 0 0 {name=l33 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1800 550 0 1 {name=l34 sig_type=std_logic lab=PRESETB}
N 1720 0 1720 490 {lab=VTUNE}
N 1720 490 1680 490 {lab=VTUNE}
N 1680 490 1680 520 {lab=VTUNE}
N 1720 490 1760 490 {lab=VTUNE}
N 1760 490 1760 520 {lab=VTUNE}
N 1680 580 1680 610 {lab=MID}
N 1680 610 1720 610 {lab=MID}
N 1720 610 1760 610 {lab=MID}
N 1760 610 1760 580 {lab=MID}
N 1720 610 1720 650 {lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 550 0 0 {name=MQ3N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settles 12 pF within
about 0.7 us} 2070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 550 2 0 {name=MQ3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles 12 pF} 2440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 550 0 0 {name=l35 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2400 550 0 1 {name=l36 sig_type=std_logic lab=PRESETB}
N 2320 0 2320 490 {lab=N3}
N 2320 490 2280 490 {lab=N3}
N 2280 490 2280 520 {lab=N3}
N 2320 490 2360 490 {lab=N3}
N 2360 490 2360 520 {lab=N3}
N 2280 580 2280 610 {lab=MID}
N 2280 610 2320 610 {lab=MID}
N 2320 610 2360 610 {lab=MID}
N 2360 610 2360 580 {lab=MID}
N 2320 610 2320 650 {lab=MID}
N 920 650 1220 650 {lab=MID}
N 1220 650 1720 650 {lab=MID}
N 1720 650 2320 650 {lab=MID}
C {lab_pin.sym} 280 -300 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 100 300 100 330 {lab=VSS}
C {lab_pin.sym} 280 300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 140 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -140 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 140 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -140 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -140 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 140 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -140 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -120 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 140 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -140 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -120 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 920 800 920 830 {lab=VSS}
C {lab_pin.sym} 1180 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 550 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 550 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 550 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 550 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 920 770 0 0 {name=l61 sig_type=std_logic lab=MIDB}
C {lab_wire.sym} 1940 -60 0 0 {name=l62 sig_type=std_logic lab=N3A}
C {lab_wire.sym} 1120 0 0 0 {name=l63 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1350 0 0 0 {name=l64 sig_type=std_logic lab=N2}
C {lab_wire.sym} 2110 0 0 0 {name=l65 sig_type=std_logic lab=N3}
C {lab_wire.sym} 920 540 0 0 {name=l66 sig_type=std_logic lab=MIDT}
C {lab_wire.sym} 610 140 0 0 {name=l67 sig_type=std_logic lab=R1A}
C {lab_wire.sym} 830 140 0 0 {name=l68 sig_type=std_logic lab=R1B}
C {lab_wire.sym} 1030 0 0 0 {name=l69 sig_type=std_logic lab=R1C}
C {lab_wire.sym} 820 480 0 0 {name=l70 sig_type=std_logic lab=PRESETB}
C {lab_wire.sym} 1380 120 0 0 {name=l71 sig_type=std_logic lab=P2DN}
C {lab_wire.sym} 1380 -120 0 0 {name=l72 sig_type=std_logic lab=P2DP}
C {lab_wire.sym} 290 0 0 0 {name=l73 sig_type=std_logic lab=SW}
C {lab_wire.sym} 1180 610 0 0 {name=l74 sig_type=std_logic lab=MID}
C {lab_wire.sym} 1880 120 0 0 {name=l75 sig_type=std_logic lab=P3DN}
C {lab_wire.sym} 1880 -120 0 0 {name=l76 sig_type=std_logic lab=P3DP}
C {lab_wire.sym} 100 240 0 0 {name=l77 sig_type=std_logic lab=D}
C {lab_wire.sym} 100 -240 0 0 {name=l78 sig_type=std_logic lab=U}
