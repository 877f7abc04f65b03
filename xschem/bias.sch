v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -120 100 0 0 {name=p1 lab=EN}
C {opin.sym} 4520 -100 0 0 {name=p2 lab=IB0}
C {opin.sym} 4780 -100 0 0 {name=p3 lab=IB1}
C {opin.sym} 5040 -100 0 0 {name=p4 lab=IB2}
C {opin.sym} 5300 -100 0 0 {name=p5 lab=IB3}
C {opin.sym} 5560 -100 0 0 {name=p6 lab=IB4}
C {opin.sym} 5820 -100 0 0 {name=p7 lab=IB5}
C {opin.sym} 6080 -100 0 0 {name=p8 lab=IB6}
C {opin.sym} 6340 -100 0 0 {name=p9 lab=IB7}
C {opin.sym} 4520 300 0 0 {name=p10 lab=IB8}
C {opin.sym} 4780 300 0 0 {name=p11 lab=IB9}
C {opin.sym} 5040 300 0 0 {name=p12 lab=IB10}
C {opin.sym} 5300 300 0 0 {name=p13 lab=IB11}
C {opin.sym} 5560 300 0 0 {name=p14 lab=IB12}
C {opin.sym} 5820 300 0 0 {name=p15 lab=IB13}
C {opin.sym} 6080 300 0 0 {name=p16 lab=IB14}
C {opin.sym} 6340 300 0 0 {name=p17 lab=IB15}
C {opin.sym} 2980 -20 0 0 {name=p18 lab=VREF}
C {iopin.sym} -400 -200 0 0 {name=p19 lab=VCC}
C {iopin.sym} -400 -170 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MX1 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 uA pull-up, the
only current left when
disabled} -40 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MX2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN at VDD level is enough
for the hv gate} -40 162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 0 {name=MX3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VCC-level enable} 240 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=MX4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VCC-level enable} 240 162 0 0 0.2 0.2 {}
N -120 100 -20 100 {lab=EN}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -170 20 -50 {lab=X}
N 20 -50 20 70 {lab=X}
N 20 -50 200 -50 {lab=X}
N 200 -50 200 -200 {lab=X}
N 200 -200 260 -200 {lab=X}
N 200 -50 200 100 {lab=X}
N 200 100 260 100 {lab=X}
C {lab_pin.sym} 200 -50 0 0 {name=l2 sig_type=std_logic lab=X}
N 300 -170 300 -50 {lab=XB}
N 300 -50 300 70 {lab=XB}
N 300 -50 400 -50 {lab=XB}
C {lab_pin.sym} 400 -50 0 1 {name=l3 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off state} 540 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 2 0 {name=CP w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF, holds the output
gate line against pin
steps} 640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 1 {name=MP1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.3 V overdrive leaves the
outputs saturated up to
1.6 V} 820 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror} 920 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 1 {name=MN2 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MN1} 580 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=MN1 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beta-multiplier diode,
strong inversion} 920 162 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 190 0 0 {name=RS body=VSS w=1e-6 l=6.9e-6 m=1 b=0 model=rppd spiceprefix=X}
T {half of the 50 uA setting
resistor} 580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 280 0 0 {name=RT body=VSS w=0.5e-6 l=133.5e-6 m=1 b=0 model=rsil spiceprefix=X}
T {other half, its 3100 ppm/K
offsets the fall of
mobility with temperature} 550 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 100 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off state} 1120 162 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -200 0 0 {name=l4 sig_type=std_logic lab=XB}
N 600 -170 600 -140 {lab=PG}
N 600 -140 700 -140 {lab=PG}
N 700 -140 780 -140 {lab=PG}
N 700 -170 700 -140 {lab=PG}
N 780 -170 780 -140 {lab=PG}
N 780 -140 780 70 {lab=PG}
N 780 -140 880 -140 {lab=PG}
N 880 -140 880 -200 {lab=PG}
N 820 -200 880 -200 {lab=PG}
N 880 -200 940 -200 {lab=PG}
N 980 -170 980 40 {lab=NG}
N 980 40 980 70 {lab=NG}
N 980 40 880 40 {lab=NG}
N 880 40 880 100 {lab=NG}
N 820 100 880 100 {lab=NG}
N 880 100 940 100 {lab=NG}
N 980 40 1180 40 {lab=NG}
N 1180 40 1180 70 {lab=NG}
C {lab_pin.sym} 1140 100 0 0 {name=l5 sig_type=std_logic lab=X}
N 780 130 780 160 {lab=RS}
N 780 220 780 250 {lab=RT}
N 780 310 780 330 {lab=VSS}
C {lab_pin.sym} 780 330 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -60 0 1 {name=MS4 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up current into NG} 1200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MS1 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak start-up pull-up} 1560 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MS2 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a tenth of MN1, releases
the start-up only once the
core carries several uA} 1560 162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MS3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no start-up while disabled} 1760 162 0 0 0.2 0.2 {}
N 880 -140 1440 -140 {lab=PG}
N 1440 -140 1440 -90 {lab=PG}
N 1180 40 1440 40 {lab=NG}
N 1440 40 1440 -30 {lab=NG}
C {lab_pin.sym} 1440 -140 0 1 {name=l7 sig_type=std_logic lab=PG}
N 1440 40 1540 40 {lab=NG}
N 1540 40 1540 100 {lab=NG}
N 1540 100 1580 100 {lab=NG}
N 1620 -170 1620 -60 {lab=SU}
N 1620 -60 1620 40 {lab=SU}
N 1620 40 1620 70 {lab=SU}
N 1620 -60 1480 -60 {lab=SU}
N 1620 40 1820 40 {lab=SU}
N 1820 40 1820 70 {lab=SU}
C {lab_pin.sym} 1580 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 100 0 0 {name=l9 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -200 0 0 {name=MB1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 uA branch, 4u/4u: PB
stays below the OTA output
limit cold and above the
triode edge of its load
with fast passives, slow
MOS and 125 C} 1860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MB2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 uA branch, matches MB1} 2360 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -200 0 0 {name=MB3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 uA into R3} 2600 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 100 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
T {unit emitter} 1960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 100 0 0 {name=R2A body=VSS w=0.5e-6 l=260e-6 m=1 b=0 model=rppd spiceprefix=X}
T {135 kOhm, VBE part} 2220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 10 0 0 {name=R1 body=VSS w=1e-6 l=78e-6 m=1 b=0 model=rppd spiceprefix=X}
T {20 kOhm, PTAT part, set
for a flat VREF from -40
to 125 C} 2210 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 130 0 0 {name=Q2 Nx=8 model=npn13G2 spiceprefix=X}
T {eight emitters for 54 mV
of delta VBE} 2310 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 100 0 0 {name=R2B body=VSS w=0.5e-6 l=260e-6 m=1 b=0 model=rppd spiceprefix=X}
T {matches R2A} 2540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2660 100 0 0 {name=R3 body=VSS w=0.5e-6 l=248.4e-6 m=1 b=0 model=rppd spiceprefix=X}
T {128 kOhm scales the branch
current to 1.0 V} 2620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 100 0 0 {name=CR w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF, filters the
reference} 2820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 100 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
T {wire estimate to the
regulator} 2880 0 0 0 0.2 0.2 {}
N 2140 -200 2120 -200 {lab=PB}
N 2120 -200 2120 -120 {lab=PB}
N 2120 -120 2360 -120 {lab=PB}
N 2380 -200 2360 -200 {lab=PB}
N 2360 -200 2360 -120 {lab=PB}
N 2360 -120 2600 -120 {lab=PB}
N 2620 -200 2600 -200 {lab=PB}
N 2600 -200 2600 -120 {lab=PB}
N 2180 -170 2180 20 {lab=A}
N 2180 20 2180 70 {lab=A}
N 2180 20 2120 20 {lab=A}
N 2120 20 2120 100 {lab=A}
N 2120 100 2140 100 {lab=A}
N 2180 20 2260 20 {lab=A}
N 2260 20 2260 70 {lab=A}
C {lab_pin.sym} 2260 20 0 1 {name=l10 sig_type=std_logic lab=A}
N 2420 -170 2420 -80 {lab=B}
N 2420 -80 2420 -20 {lab=B}
N 2420 -80 2500 -80 {lab=B}
N 2500 -80 2500 70 {lab=B}
C {lab_pin.sym} 2500 -80 0 1 {name=l11 sig_type=std_logic lab=B}
N 2420 40 2420 70 {lab=BE}
N 2420 70 2420 100 {lab=BE}
N 2420 70 2360 70 {lab=BE}
N 2360 70 2360 130 {lab=BE}
N 2360 130 2380 130 {lab=BE}
N 2660 -170 2660 -20 {lab=VREF}
N 2660 -20 2660 70 {lab=VREF}
N 2660 -20 2800 -20 {lab=VREF}
N 2800 -20 2800 70 {lab=VREF}
N 2800 -20 2900 -20 {lab=VREF}
N 2900 -20 2900 70 {lab=VREF}
N 2900 -20 2980 -20 {lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -200 0 0 {name=MD3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off state} 3080 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -60 2 0 {name=CC w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
T {1 pF compensation} 3180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 130 0 0 {name=MS8 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull on PB to leave
the zero state} 2920 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -200 0 0 {name=MA5 w=3.2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA OTA tail from the
beta core} 3360 -286 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -60 0 0 {name=MA1 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {OTA input, large for low
offset against 54 mV of
delta VBE} 3240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 -60 0 1 {name=MA2 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {OTA input} 3600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 100 0 1 {name=MA4 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {OTA load} 3210 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 100 0 0 {name=MA3 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {OTA load diode on the B
side for negative
feedback, long for gain} 3580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 230 0 0 {name=MA6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the OTA when
disabled, so the PB
pull-up draws nothing} 3360 292 0 0 0.2 0.2 {}
N 2600 -120 3140 -120 {lab=PB}
N 3140 -170 3140 -120 {lab=PB}
N 3140 -120 3140 20 {lab=PB}
N 3140 20 3140 100 {lab=PB}
N 3140 20 3200 20 {lab=PB}
N 3200 20 3320 20 {lab=PB}
N 3200 -30 3200 20 {lab=PB}
N 3320 -30 3320 20 {lab=PB}
N 3320 20 3320 70 {lab=PB}
C {lab_pin.sym} 3100 -200 0 0 {name=l12 sig_type=std_logic lab=XB}
C {lab_pin.sym} 3100 130 0 0 {name=l13 sig_type=std_logic lab=SV}
C {lab_pin.sym} 3380 -200 0 0 {name=l14 sig_type=std_logic lab=PG}
N 3420 -170 3420 -120 {lab=TB}
N 3420 -120 3320 -120 {lab=TB}
N 3320 -120 3320 -90 {lab=TB}
N 3420 -120 3520 -120 {lab=TB}
N 3520 -120 3520 -90 {lab=TB}
C {lab_pin.sym} 3280 -60 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 3560 -60 0 0 {name=l16 sig_type=std_logic lab=B}
N 3520 -30 3520 40 {lab=OB}
N 3520 40 3520 70 {lab=OB}
N 3520 40 3420 40 {lab=OB}
N 3420 40 3420 100 {lab=OB}
N 3360 100 3420 100 {lab=OB}
N 3420 100 3480 100 {lab=OB}
N 3320 130 3320 160 {lab=OS}
N 3320 160 3420 160 {lab=OS}
N 3420 160 3520 160 {lab=OS}
N 3520 160 3520 130 {lab=OS}
N 3420 160 3420 200 {lab=OS}
C {lab_pin.sym} 3380 230 0 0 {name=l17 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -200 0 0 {name=MS5 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak start-up pull-up} 3800 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 100 0 0 {name=MS6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases the start-up once
VREF passes about 0.6 V} 3800 162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 100 0 0 {name=MS7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no start-up while disabled} 4000 162 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 100 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4020 100 0 0 {name=l20 sig_type=std_logic lab=X}
N 3860 -170 3860 20 {lab=SV}
N 3860 20 3860 70 {lab=SV}
N 3860 20 4060 20 {lab=SV}
N 4060 20 4060 70 {lab=SV}
C {lab_pin.sym} 3860 20 0 0 {name=l21 sig_type=std_logic lab=SV}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -200 0 0 {name=MO0 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4460 -298 0 0 0.2 0.2 {}
N 4480 -200 4460 -200 {lab=PG}
N 4460 -200 4460 -140 {lab=PG}
N 4520 -170 4520 -100 {lab=IB0}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -200 0 0 {name=MO1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4720 -298 0 0 0.2 0.2 {}
N 4740 -200 4720 -200 {lab=PG}
N 4720 -200 4720 -140 {lab=PG}
N 4460 -140 4720 -140 {lab=PG}
N 4780 -170 4780 -100 {lab=IB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 -200 0 0 {name=MO2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4980 -298 0 0 0.2 0.2 {}
N 5000 -200 4980 -200 {lab=PG}
N 4980 -200 4980 -140 {lab=PG}
N 4720 -140 4980 -140 {lab=PG}
N 5040 -170 5040 -100 {lab=IB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 -200 0 0 {name=MO3 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5240 -298 0 0 0.2 0.2 {}
N 5260 -200 5240 -200 {lab=PG}
N 5240 -200 5240 -140 {lab=PG}
N 4980 -140 5240 -140 {lab=PG}
N 5300 -170 5300 -100 {lab=IB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5540 -200 0 0 {name=MO4 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5500 -298 0 0 0.2 0.2 {}
N 5520 -200 5500 -200 {lab=PG}
N 5500 -200 5500 -140 {lab=PG}
N 5240 -140 5500 -140 {lab=PG}
N 5560 -170 5560 -100 {lab=IB4}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -200 0 0 {name=MO5 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5760 -298 0 0 0.2 0.2 {}
N 5780 -200 5760 -200 {lab=PG}
N 5760 -200 5760 -140 {lab=PG}
N 5500 -140 5760 -140 {lab=PG}
N 5820 -170 5820 -100 {lab=IB5}
C {sg13g2_pr/sg13_hv_pmos.sym} 6060 -200 0 0 {name=MO6 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 6020 -298 0 0 0.2 0.2 {}
N 6040 -200 6020 -200 {lab=PG}
N 6020 -200 6020 -140 {lab=PG}
N 5760 -140 6020 -140 {lab=PG}
N 6080 -170 6080 -100 {lab=IB6}
C {sg13g2_pr/sg13_hv_pmos.sym} 6320 -200 0 0 {name=MO7 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 6280 -298 0 0 0.2 0.2 {}
N 6300 -200 6280 -200 {lab=PG}
N 6280 -200 6280 -140 {lab=PG}
N 6020 -140 6280 -140 {lab=PG}
N 6340 -170 6340 -100 {lab=IB7}
N 4460 -140 4380 -140 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 200 0 0 {name=MO8 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4460 102 0 0 0.2 0.2 {}
N 4480 200 4460 200 {lab=PG}
N 4460 200 4460 260 {lab=PG}
N 4520 230 4520 300 {lab=IB8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 200 0 0 {name=MO9 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4720 102 0 0 0.2 0.2 {}
N 4740 200 4720 200 {lab=PG}
N 4720 200 4720 260 {lab=PG}
N 4460 260 4720 260 {lab=PG}
N 4780 230 4780 300 {lab=IB9}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 200 0 0 {name=MO10 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 4980 102 0 0 0.2 0.2 {}
N 5000 200 4980 200 {lab=PG}
N 4980 200 4980 260 {lab=PG}
N 4720 260 4980 260 {lab=PG}
N 5040 230 5040 300 {lab=IB10}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 200 0 0 {name=MO11 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5240 102 0 0 0.2 0.2 {}
N 5260 200 5240 200 {lab=PG}
N 5240 200 5240 260 {lab=PG}
N 4980 260 5240 260 {lab=PG}
N 5300 230 5300 300 {lab=IB11}
C {sg13g2_pr/sg13_hv_pmos.sym} 5540 200 0 0 {name=MO12 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5500 102 0 0 0.2 0.2 {}
N 5520 200 5500 200 {lab=PG}
N 5500 200 5500 260 {lab=PG}
N 5240 260 5500 260 {lab=PG}
N 5560 230 5560 300 {lab=IB12}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 200 0 0 {name=MO13 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 5760 102 0 0 0.2 0.2 {}
N 5780 200 5760 200 {lab=PG}
N 5760 200 5760 260 {lab=PG}
N 5500 260 5760 260 {lab=PG}
N 5820 230 5820 300 {lab=IB13}
C {sg13g2_pr/sg13_hv_pmos.sym} 6060 200 0 0 {name=MO14 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 6020 102 0 0 0.2 0.2 {}
N 6040 200 6020 200 {lab=PG}
N 6020 200 6020 260 {lab=PG}
N 5760 260 6020 260 {lab=PG}
N 6080 230 6080 300 {lab=IB14}
C {sg13g2_pr/sg13_hv_pmos.sym} 6320 200 0 0 {name=MO15 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA output, 1:1 with
MP1, short to keep the
gate line near 1.5 pF} 6280 102 0 0 0.2 0.2 {}
N 6300 200 6280 200 {lab=PG}
N 6280 200 6280 260 {lab=PG}
N 6020 260 6280 260 {lab=PG}
N 6340 230 6340 300 {lab=IB15}
N 4460 260 4380 260 {lab=PG}
N 4380 -140 4380 260 {lab=PG}
C {lab_pin.sym} 4380 260 0 0 {name=l22 sig_type=std_logic lab=PG}
C {sg13g2_pr/cap_cpara.sym} 4300 -80 0 0 {name=CW1 C=40f model=cparasitic spiceprefix=X}
T {wire estimate, gate line
along sixteen outputs} 4240 -20 0 0 0.2 0.2 {}
N 4380 -140 4300 -140 {lab=PG}
N 4300 -140 4300 -110 {lab=PG}
N 20 -230 20 -250 {lab=VCC}
C {lab_pin.sym} 20 -250 0 1 {name=l23 sig_type=std_logic lab=VCC}
N 300 -230 300 -250 {lab=VCC}
C {lab_pin.sym} 300 -250 0 1 {name=l24 sig_type=std_logic lab=VCC}
N 600 -230 600 -250 {lab=VCC}
C {lab_pin.sym} 600 -250 0 1 {name=l25 sig_type=std_logic lab=VCC}
N 780 -230 780 -250 {lab=VCC}
C {lab_pin.sym} 780 -250 0 1 {name=l26 sig_type=std_logic lab=VCC}
N 980 -230 980 -250 {lab=VCC}
C {lab_pin.sym} 980 -250 0 1 {name=l27 sig_type=std_logic lab=VCC}
N 1620 -230 1620 -250 {lab=VCC}
C {lab_pin.sym} 1620 -250 0 1 {name=l28 sig_type=std_logic lab=VCC}
N 2180 -230 2180 -250 {lab=VCC}
C {lab_pin.sym} 2180 -250 0 1 {name=l29 sig_type=std_logic lab=VCC}
N 2420 -230 2420 -250 {lab=VCC}
C {lab_pin.sym} 2420 -250 0 1 {name=l30 sig_type=std_logic lab=VCC}
N 2660 -230 2660 -250 {lab=VCC}
C {lab_pin.sym} 2660 -250 0 1 {name=l31 sig_type=std_logic lab=VCC}
N 3420 -230 3420 -250 {lab=VCC}
C {lab_pin.sym} 3420 -250 0 1 {name=l32 sig_type=std_logic lab=VCC}
N 3140 -230 3140 -250 {lab=VCC}
C {lab_pin.sym} 3140 -250 0 1 {name=l33 sig_type=std_logic lab=VCC}
N 3860 -230 3860 -250 {lab=VCC}
C {lab_pin.sym} 3860 -250 0 1 {name=l34 sig_type=std_logic lab=VCC}
N 4520 -230 4520 -250 {lab=VCC}
C {lab_pin.sym} 4520 -250 0 1 {name=l35 sig_type=std_logic lab=VCC}
N 4780 -230 4780 -250 {lab=VCC}
C {lab_pin.sym} 4780 -250 0 1 {name=l36 sig_type=std_logic lab=VCC}
N 5040 -230 5040 -250 {lab=VCC}
C {lab_pin.sym} 5040 -250 0 1 {name=l37 sig_type=std_logic lab=VCC}
N 5300 -230 5300 -250 {lab=VCC}
C {lab_pin.sym} 5300 -250 0 1 {name=l38 sig_type=std_logic lab=VCC}
N 5560 -230 5560 -250 {lab=VCC}
C {lab_pin.sym} 5560 -250 0 1 {name=l39 sig_type=std_logic lab=VCC}
N 5820 -230 5820 -250 {lab=VCC}
C {lab_pin.sym} 5820 -250 0 1 {name=l40 sig_type=std_logic lab=VCC}
N 6080 -230 6080 -250 {lab=VCC}
C {lab_pin.sym} 6080 -250 0 1 {name=l41 sig_type=std_logic lab=VCC}
N 6340 -230 6340 -250 {lab=VCC}
C {lab_pin.sym} 6340 -250 0 1 {name=l42 sig_type=std_logic lab=VCC}
N 4520 170 4520 150 {lab=VCC}
C {lab_pin.sym} 4520 150 0 1 {name=l43 sig_type=std_logic lab=VCC}
N 4780 170 4780 150 {lab=VCC}
C {lab_pin.sym} 4780 150 0 1 {name=l44 sig_type=std_logic lab=VCC}
N 5040 170 5040 150 {lab=VCC}
C {lab_pin.sym} 5040 150 0 1 {name=l45 sig_type=std_logic lab=VCC}
N 5300 170 5300 150 {lab=VCC}
C {lab_pin.sym} 5300 150 0 1 {name=l46 sig_type=std_logic lab=VCC}
N 5560 170 5560 150 {lab=VCC}
C {lab_pin.sym} 5560 150 0 1 {name=l47 sig_type=std_logic lab=VCC}
N 5820 170 5820 150 {lab=VCC}
C {lab_pin.sym} 5820 150 0 1 {name=l48 sig_type=std_logic lab=VCC}
N 6080 170 6080 150 {lab=VCC}
C {lab_pin.sym} 6080 150 0 1 {name=l49 sig_type=std_logic lab=VCC}
N 6340 170 6340 150 {lab=VCC}
C {lab_pin.sym} 6340 150 0 1 {name=l50 sig_type=std_logic lab=VCC}
N 700 -230 700 -250 {lab=VCC}
C {lab_pin.sym} 700 -250 0 1 {name=l51 sig_type=std_logic lab=VCC}
N 3200 -90 3200 -110 {lab=VCC}
C {lab_pin.sym} 3200 -110 0 1 {name=l52 sig_type=std_logic lab=VCC}
N 20 130 20 150 {lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 300 130 300 150 {lab=VSS}
C {lab_pin.sym} 300 150 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 980 130 980 150 {lab=VSS}
C {lab_pin.sym} 980 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1180 130 1180 150 {lab=VSS}
C {lab_pin.sym} 1180 150 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1620 130 1620 150 {lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1820 130 1820 150 {lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 3420 260 3420 280 {lab=VSS}
C {lab_pin.sym} 3420 280 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 3860 130 3860 150 {lab=VSS}
C {lab_pin.sym} 3860 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 4060 130 4060 150 {lab=VSS}
C {lab_pin.sym} 4060 150 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 3140 160 3140 180 {lab=VSS}
C {lab_pin.sym} 3140 180 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 2180 130 2180 150 {lab=VSS}
C {lab_pin.sym} 2180 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2420 160 2420 180 {lab=VSS}
C {lab_pin.sym} 2420 180 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 2260 130 2260 150 {lab=VSS}
C {lab_pin.sym} 2260 150 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 2500 130 2500 150 {lab=VSS}
C {lab_pin.sym} 2500 150 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 2660 130 2660 150 {lab=VSS}
C {lab_pin.sym} 2660 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 2800 130 2800 150 {lab=VSS}
C {lab_pin.sym} 2800 150 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 4300 -50 4300 -30 {lab=VSS}
C {lab_pin.sym} 4300 -30 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 2900 130 2900 150 {lab=VSS}
C {lab_pin.sym} 2900 150 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 20 -200 20 -230 {lab=VCC}
N 20 100 20 130 {lab=VSS}
N 300 -200 300 -230 {lab=VCC}
N 300 100 300 130 {lab=VSS}
N 980 100 980 130 {lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 780 -200 780 -230 {lab=VCC}
N 980 -200 980 -230 {lab=VCC}
N 1180 100 1180 130 {lab=VSS}
N 600 -200 600 -230 {lab=VCC}
N 1620 -200 1620 -230 {lab=VCC}
N 1620 100 1620 130 {lab=VSS}
N 1820 100 1820 130 {lab=VSS}
C {lab_pin.sym} 1440 -60 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 2180 -200 2180 -230 {lab=VCC}
N 2420 -200 2420 -230 {lab=VCC}
N 2660 -200 2660 -230 {lab=VCC}
C {lab_pin.sym} 2180 100 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 130 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 3420 -200 3420 -230 {lab=VCC}
C {lab_pin.sym} 3320 -60 0 1 {name=l75 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3520 -60 0 0 {name=l76 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3520 100 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 100 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 3420 230 3420 260 {lab=VSS}
N 3140 -200 3140 -230 {lab=VCC}
N 3860 -200 3860 -230 {lab=VCC}
N 3860 100 3860 130 {lab=VSS}
N 4060 100 4060 130 {lab=VSS}
N 3140 130 3140 160 {lab=VSS}
N 4520 -200 4520 -230 {lab=VCC}
N 4780 -200 4780 -230 {lab=VCC}
N 5040 -200 5040 -230 {lab=VCC}
N 5300 -200 5300 -230 {lab=VCC}
N 5560 -200 5560 -230 {lab=VCC}
N 5820 -200 5820 -230 {lab=VCC}
N 6080 -200 6080 -230 {lab=VCC}
N 6340 -200 6340 -230 {lab=VCC}
N 4520 200 4520 170 {lab=VCC}
N 4780 200 4780 170 {lab=VCC}
N 5040 200 5040 170 {lab=VCC}
N 5300 200 5300 170 {lab=VCC}
N 5560 200 5560 170 {lab=VCC}
N 5820 200 5820 170 {lab=VCC}
N 6080 200 6080 170 {lab=VCC}
N 6340 200 6340 170 {lab=VCC}
C {lab_wire.sym} 2420 70 0 0 {name=l79 sig_type=std_logic lab=BE}
C {lab_wire.sym} 980 40 0 0 {name=l80 sig_type=std_logic lab=NG}
C {lab_wire.sym} 3520 40 0 0 {name=l81 sig_type=std_logic lab=OB}
C {lab_wire.sym} 2120 -200 0 0 {name=l82 sig_type=std_logic lab=PB}
C {lab_wire.sym} 3320 160 0 0 {name=l83 sig_type=std_logic lab=OS}
C {lab_wire.sym} 780 130 0 0 {name=l84 sig_type=std_logic lab=RS}
C {lab_wire.sym} 780 220 0 0 {name=l85 sig_type=std_logic lab=RT}
C {lab_wire.sym} 3420 -120 0 0 {name=l86 sig_type=std_logic lab=TB}
C {lab_wire.sym} 1620 -60 0 0 {name=l87 sig_type=std_logic lab=SU}
