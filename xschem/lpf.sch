v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf} -300 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=DNB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=P2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=P2B}
C {ipin.sym} -300 240 0 0 {name=p7 lab=P3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=P3B}
C {ipin.sym} -300 320 0 0 {name=p9 lab=PRESET}
C {opin.sym} 4200 300 0 0 {name=p13 lab=VTUNE}
C {iopin.sym} -300 -60 0 0 {name=p14 lab=VREG}
C {iopin.sym} -300 -260 0 0 {name=p15 lab=VDD}
C {iopin.sym} -300 -230 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 2 1 {name=MUN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {partner of the p switch,
cancels part of its
channel charge} 420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MUP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 2.5 kOhm, small
next to RU} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1.5 kOhm, small
next to RD} 420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 2 1 {name=MDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {partner, mirrors the UP
side so that U and D
carry equal capacitance} 140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 60 3 0 {name=RU body=VSS w=0.5e-6 l=54e-6 m=1 b=0 model=rppd spiceprefix=X}
T {R1 for UP, 31 kOhm, fixed.
The gain trim is in the v2i.
About 5 fF sits at each
end, and the switch end
drains into N1 before P2} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 240 3 0 {name=RD body=VSS w=0.5e-6 l=54e-6 m=1 b=0 model=rppd spiceprefix=X}
T {R1 for DN, equal to RU,
so the reset overlap
pulls N1 towards VREG/2} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 220 0 0 {name=C1 w=7.25e-6 l=7.25e-6 m=1 model=cap_cmim spiceprefix=X}
T {80 fF plus about 20 fF
of resistor ends,
switch and wire on N1} 850 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 240 0 0 {name=M2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1.5 kOhm at
mid-rail, under a tenth
of R2} 1480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 240 2 1 {name=M2P w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complementary, carries
the upper half of the
range} 1180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 420 0 0 {name=M2DN w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy, takes
back the n channel
charge sent towards
VTUNE} 2130 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 420 2 1 {name=M2DP w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-size dummy for
the p device} 1770 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 420 0 0 {name=x5 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {each dummy follows its
own main gate, so skew
between P2 and P2B
does not matter} 1970 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 420 0 0 {name=x6 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {dummy drive} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 3 0 {name=R2 body=VSS w=0.5e-6 l=34.4e-6 m=1 b=0 model=rppd spiceprefix=X}
T {18.7 kOhm plus the switch
makes R2} 2330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 370 0 0 {name=C2 w=11.7e-6 l=11.7e-6 m=1 model=cap_cmim spiceprefix=X}
T {207 fF, the v2i gate
(about 65 fF) and 20 fF
of switches, resistor
ends and wire make C2
about 0.29 pF} 2440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 380 0 0 {name=R3 body=VSS w=1e-6 l=14e-6 m=1 b=0 model=rppd spiceprefix=X}
T {3.7 kOhm plus the switch
makes R3} 2910 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 520 0 0 {name=M3N w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 to 0.6 kOhm with the
p device, on the C3 side
of R3} 3100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 520 2 1 {name=M3P w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wider than the n
device for the upper
half of the VTUNE
range} 2640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 560 0 0 {name=M3DN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy,
takes back the n
channel charge sent
towards VTUNE} 3880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 560 2 1 {name=M3DP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, 3u gave the
lowest ripple over
VTUNE 0.3 to 0.7 V} 3520 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3800 560 0 0 {name=x7 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {each dummy follows
its own main gate,
which keeps the
VTUNE ripple low for
50 ps of P3 to P3B
skew} 3720 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3440 560 0 0 {name=x8 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {dummy drive} 3380 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 650 0 0 {name=C3 w=44.7e-6 l=44.7e-6 m=4 model=cap_cmim spiceprefix=X}
T {12 pF in four plates} 2920 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1000 0 0 {name=x4 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {static} 70 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drops about as much as the
n switch below, keeping
MID at VREG/2} 400 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1090 0 0 {name=RPT body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {20 kOhm} 350 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1210 0 0 {name=RPB body=VSS w=0.5e-6 l=38.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {20 kOhm, 25 uA from VREG
only while PRESET is high} 350 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens with the top switch,
so MID floats at VREG/2 on
release} 360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1080 0 0 {name=MQ1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1080 2 1 {name=MQ1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1080 0 0 {name=MQ2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 2740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1080 2 1 {name=MQ2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, N1 and VTUNE
hold little charge} 2540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 1080 0 0 {name=MQ3N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {settles 12 pF within
about 0.7 us} 3440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1080 2 1 {name=MQ3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles 12 pF} 3240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 220 0 0 {name=CW2 C=4f model=cparasitic spiceprefix=X}
T {wire estimate} 1020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 370 0 0 {name=CW3 C=8f model=cparasitic spiceprefix=X}
T {wire estimate, about
50 um of Metal2 to
the v2i} 2660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3080 650 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
T {wire estimate
across the C3
plates} 3060 700 0 0 0.2 0.2 {}
N -300 -60 220 -60 {}
N 220 -60 520 -60 {}
N 220 -30 220 -60 {}
N 520 -30 520 -60 {}
N 220 30 220 60 {}
N 220 60 520 60 {}
N 520 60 520 30 {}
N 180 0 160 0 {}
N 480 0 460 0 {}
N 220 0 240 0 {}
N 520 0 540 0 {}
N 220 270 220 240 {}
N 220 240 520 240 {}
N 520 240 520 270 {}
N 220 330 220 360 {}
N 220 360 520 360 {}
N 520 360 520 330 {}
N 370 360 370 380 {}
N 180 300 160 300 {}
N 480 300 460 300 {}
N 220 300 240 300 {}
N 520 300 540 300 {}
N 520 60 670 60 {}
N 520 240 670 240 {}
N 730 60 800 60 {}
N 800 60 800 240 {}
N 800 240 730 240 {}
N 800 150 1560 150 {}
N 880 150 880 190 {}
N 880 250 880 270 {}
N 1000 150 1000 190 {}
N 1000 250 1000 270 {}
N 1260 150 1260 210 {}
N 1560 150 1560 210 {}
N 1220 240 1200 240 {}
N 1520 240 1500 240 {}
N 1260 240 1280 240 {}
N 1560 240 1580 240 {}
N 1260 270 1260 300 {}
N 1260 300 1560 300 {}
N 1560 300 1560 270 {}
N 1560 300 2370 300 {}
N 1740 420 1780 420 {}
N 1660 420 1640 420 {}
N 1820 300 1820 390 {}
N 1820 450 1820 480 {}
N 1820 480 1900 480 {}
N 1900 480 1900 300 {}
N 1820 420 1840 420 {}
N 2090 420 2130 420 {}
N 2010 420 1990 420 {}
N 2170 300 2170 390 {}
N 2170 450 2170 480 {}
N 2170 480 2250 480 {}
N 2250 480 2250 300 {}
N 2170 420 2190 420 {}
N 2430 300 4200 300 {}
N 2500 300 2500 340 {}
N 2500 400 2500 420 {}
N 2700 300 2700 340 {}
N 2700 400 2700 420 {}
N 2880 300 2880 350 {}
N 2880 410 2880 460 {}
N 2880 460 2880 490 {}
N 2880 460 4000 460 {}
N 3180 460 3180 490 {}
N 2840 520 2820 520 {}
N 3140 520 3120 520 {}
N 2880 520 2900 520 {}
N 3180 520 3200 520 {}
N 2880 550 2880 580 {}
N 2880 580 3180 580 {}
N 3180 580 3180 550 {}
N 3180 580 3300 580 {}
N 2960 580 2960 620 {}
N 2960 680 2960 700 {}
N 3080 580 3080 620 {}
N 3080 680 3080 700 {}
N 3480 560 3520 560 {}
N 3400 560 3380 560 {}
N 3560 460 3560 530 {}
N 3560 590 3560 620 {}
N 3560 620 3640 620 {}
N 3640 620 3640 460 {}
N 3560 560 3580 560 {}
N 3840 560 3880 560 {}
N 3760 560 3740 560 {}
N 3920 460 3920 530 {}
N 3920 590 3920 620 {}
N 3920 620 4000 620 {}
N 4000 620 4000 460 {}
N 3920 560 3940 560 {}
N 60 1000 40 1000 {}
N 140 1000 280 1000 {}
N 320 970 320 950 {}
N 320 1000 340 1000 {}
N 320 1030 320 1060 {}
N 320 1120 320 1150 {}
N 320 1150 320 1180 {}
N 320 1150 3500 1150 {}
N 320 1240 320 1270 {}
N 280 1300 260 1300 {}
N 320 1300 320 1330 {}
N 320 1330 320 1350 {}
N 1100 150 1100 1050 {}
N 1100 1020 1300 1020 {}
N 1300 1020 1300 1050 {}
N 1100 1110 1100 1150 {}
N 1300 1110 1300 1150 {}
N 1060 1080 1040 1080 {}
N 1260 1080 1240 1080 {}
N 1100 1080 1120 1080 {}
N 1300 1080 1320 1080 {}
N 2600 300 2600 1050 {}
N 2600 1020 2800 1020 {}
N 2800 1020 2800 1050 {}
N 2600 1110 2600 1150 {}
N 2800 1110 2800 1150 {}
N 2560 1080 2540 1080 {}
N 2760 1080 2740 1080 {}
N 2600 1080 2620 1080 {}
N 2800 1080 2820 1080 {}
N 3300 580 3300 1050 {}
N 3300 1020 3500 1020 {}
N 3500 1020 3500 1050 {}
N 3300 1110 3300 1150 {}
N 3500 1110 3500 1150 {}
N 3260 1080 3240 1080 {}
N 3460 1080 3440 1080 {}
N 3300 1080 3320 1080 {}
N 3500 1080 3520 1080 {}
C {lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 460 0 0 0 {name=l2 sig_type=std_logic lab=UP}
C {lab_pin.sym} 240 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 60 0 0 {name=l5 sig_type=std_logic lab=U}
C {lab_pin.sym} 370 380 1 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 300 0 0 {name=l7 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 460 300 0 0 {name=l8 sig_type=std_logic lab=DN}
C {lab_pin.sym} 240 300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 240 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_wire.sym} 830 150 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 270 1 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 270 1 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 240 0 0 {name=l15 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1500 240 0 0 {name=l16 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 240 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 240 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1600 300 0 0 {name=l19 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1640 420 0 0 {name=l20 sig_type=std_logic lab=P2B}
C {lab_wire.sym} 1750 420 0 0 {name=l21 sig_type=std_logic lab=P2DP}
C {lab_pin.sym} 1840 420 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1990 420 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_wire.sym} 2100 420 0 0 {name=l24 sig_type=std_logic lab=P2DN}
C {lab_pin.sym} 2190 420 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2460 300 0 0 {name=l26 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2500 420 1 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 420 1 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2920 460 0 0 {name=l29 sig_type=std_logic lab=N3A}
C {lab_pin.sym} 2820 520 0 0 {name=l30 sig_type=std_logic lab=P3B}
C {lab_pin.sym} 3120 520 0 0 {name=l31 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2900 520 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 520 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2920 580 0 0 {name=l34 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2960 700 1 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 700 1 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 560 0 0 {name=l37 sig_type=std_logic lab=P3B}
C {lab_wire.sym} 3490 560 0 0 {name=l38 sig_type=std_logic lab=P3DP}
C {lab_pin.sym} 3580 560 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3740 560 0 0 {name=l40 sig_type=std_logic lab=P3}
C {lab_wire.sym} 3850 560 0 0 {name=l41 sig_type=std_logic lab=P3DN}
C {lab_pin.sym} 3940 560 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1000 0 0 {name=l43 sig_type=std_logic lab=PRESET}
C {lab_wire.sym} 200 1000 0 0 {name=l44 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 320 950 3 1 {name=l45 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 340 1000 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 320 1045 0 1 {name=l47 sig_type=std_logic lab=MIDT}
C {lab_wire.sym} 420 1150 0 0 {name=l48 sig_type=std_logic lab=MID}
C {lab_wire.sym} 320 1255 0 1 {name=l49 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 260 1300 0 0 {name=l50 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 320 1350 1 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1080 0 0 {name=l52 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 1240 1080 0 0 {name=l53 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1120 1080 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1080 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1080 0 0 {name=l56 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 2740 1080 0 0 {name=l57 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2620 1080 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1080 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 1080 0 0 {name=l60 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 3440 1080 0 0 {name=l61 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 3320 1080 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 1080 0 1 {name=l63 sig_type=std_logic lab=VSS}
