v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo} -700 -360 0 0 0.4 0.4 {}
C {ipin.sym} -420 100 0 0 {name=p1 lab=EN}
C {ipin.sym} 200 -60 0 0 {name=p2 lab=VREF}
C {ipin.sym} 0 40 0 0 {name=p3 lab=IB}
C {opin.sym} 1400 0 0 0 {name=p4 lab=VREG}
C {iopin.sym} -700 -300 0 0 {name=p5 lab=VCC}
C {iopin.sym} -700 -270 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M10 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 uA pull-up, the
only current left when
disabled} -340 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {EN at VDD level is enough
for the hv gate} -340 162 0 0 0.2 0.2 {}
N -420 100 -320 100 {lab=EN}
C {lab_pin.sym} -320 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -280 -170 -280 -50 {lab=X}
N -280 -50 -280 70 {lab=X}
N -280 -50 -200 -50 {lab=X}
C {lab_pin.sym} -200 -50 0 1 {name=l2 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 1 {name=M0 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50 uA diode, wide so the
tail keeps saturated under
the 1 V input} -100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -200 0 1 {name=M3 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load, wide so that
G can reach 2.1 V at the
slow corner} 220 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=M4 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 420 -274 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=M1 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference input, wide for
headroom above the tail} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 1 {name=M2 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feedback input} 550 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 100 0 0 {name=M5 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA tail, slews CG by 5
V/us for a fast start} 420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 220 0 0 {name=M7 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable switch, about 10 mV
drop} 340 282 0 0 0.2 0.2 {}
N 0 40 80 40 {lab=IB}
N 80 40 80 70 {lab=IB}
N 80 40 200 40 {lab=IB}
N 200 40 200 100 {lab=IB}
N 120 100 200 100 {lab=IB}
N 200 100 360 100 {lab=IB}
N 200 100 200 160 {lab=IB}
N 200 -60 280 -60 {lab=VREF}
C {lab_pin.sym} 520 -60 0 1 {name=l3 sig_type=std_logic lab=VREG}
N 320 -170 320 -130 {lab=DP}
N 320 -130 320 -90 {lab=DP}
N 320 -130 400 -130 {lab=DP}
N 400 -130 400 -200 {lab=DP}
N 360 -200 400 -200 {lab=DP}
N 400 -200 440 -200 {lab=DP}
N 320 -30 320 0 {lab=TAIL}
N 320 0 400 0 {lab=TAIL}
N 400 0 480 0 {lab=TAIL}
N 480 0 480 -30 {lab=TAIL}
N 400 0 400 70 {lab=TAIL}
N 400 130 400 190 {lab=TS}
C {lab_pin.sym} 360 220 0 0 {name=l4 sig_type=std_logic lab=EN}
C {sg13g2_pr/cap_cmim.sym} 600 -40 0 0 {name=CG w=57.7e-6 l=57.7e-6 m=1 model=cap_cmim spiceprefix=X}
T {5 pF, dominant pole on G,
crossover near 6 MHz} 560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 -40 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
T {wire estimate} 670 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -40 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamps the follower off
when disabled} 800 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -130 0 0 {name=M9 w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {source follower, wide to
keep G within the OTA
swing at the slow corner} 960 -200 0 0 0.2 0.2 {}
N 480 -170 480 -130 {lab=G}
N 480 -130 480 -90 {lab=G}
N 480 -130 600 -130 {lab=G}
N 600 -130 680 -130 {lab=G}
N 680 -130 780 -130 {lab=G}
N 780 -130 880 -130 {lab=G}
N 600 -130 600 -70 {lab=G}
N 680 -130 680 -70 {lab=G}
N 780 -130 780 -70 {lab=G}
C {lab_pin.sym} 740 -40 0 0 {name=l5 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=CO w=58e-6 l=58e-6 m=1 model=cap_cmim spiceprefix=X}
T {5 pF, carries the R1
pulses and keeps the
follower pole near 20 MHz} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 60 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
T {wire estimate to the
filter} 1080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 60 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {discharges VREG when
disabled} 1130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M6 w=32u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 uA bleed, keeps the
follower gm up at no load} 1360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M8 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable switch} 1260 282 0 0 0.2 0.2 {}
N 920 -100 920 0 {lab=VREG}
N 920 0 1000 0 {lab=VREG}
N 1000 0 1080 0 {lab=VREG}
N 1080 0 1160 0 {lab=VREG}
N 1160 0 1320 0 {lab=VREG}
N 1320 0 1400 0 {lab=VREG}
N 1000 0 1000 30 {lab=VREG}
N 1080 0 1080 30 {lab=VREG}
N 1160 0 1160 30 {lab=VREG}
N 1320 0 1320 70 {lab=VREG}
C {lab_pin.sym} 1120 60 0 0 {name=l6 sig_type=std_logic lab=X}
N 200 160 1240 160 {lab=IB}
N 1240 160 1240 100 {lab=IB}
N 1240 100 1280 100 {lab=IB}
N 1320 130 1320 190 {lab=BS}
C {lab_pin.sym} 1280 220 0 0 {name=l7 sig_type=std_logic lab=EN}
N -280 -230 -280 -250 {lab=VCC}
C {lab_pin.sym} -280 -250 0 1 {name=l8 sig_type=std_logic lab=VCC}
N 320 -230 320 -250 {lab=VCC}
C {lab_pin.sym} 320 -250 0 1 {name=l9 sig_type=std_logic lab=VCC}
N 480 -230 480 -250 {lab=VCC}
C {lab_pin.sym} 480 -250 0 1 {name=l10 sig_type=std_logic lab=VCC}
N 920 -160 920 -180 {lab=VCC}
C {lab_pin.sym} 920 -180 0 1 {name=l11 sig_type=std_logic lab=VCC}
N -280 130 -280 150 {lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 80 130 80 150 {lab=VSS}
C {lab_pin.sym} 80 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 400 250 400 270 {lab=VSS}
C {lab_pin.sym} 400 270 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 780 -10 780 10 {lab=VSS}
C {lab_pin.sym} 780 10 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1160 90 1160 110 {lab=VSS}
C {lab_pin.sym} 1160 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 1320 250 1320 270 {lab=VSS}
C {lab_pin.sym} 1320 270 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 600 -10 600 10 {lab=VSS}
C {lab_pin.sym} 600 10 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 680 -10 680 10 {lab=VSS}
C {lab_pin.sym} 680 10 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1000 90 1000 110 {lab=VSS}
C {lab_pin.sym} 1000 110 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1080 90 1080 110 {lab=VSS}
C {lab_pin.sym} 1080 110 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 80 100 80 130 {lab=VSS}
C {lab_pin.sym} 400 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 400 220 400 250 {lab=VSS}
N 1320 220 1320 250 {lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -60 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 320 -200 320 -230 {lab=VCC}
N 480 -200 480 -230 {lab=VCC}
C {lab_pin.sym} 920 -130 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -280 -200 -280 -230 {lab=VCC}
N -280 100 -280 130 {lab=VSS}
N 780 -40 780 -10 {lab=VSS}
N 1160 60 1160 90 {lab=VSS}
C {lab_wire.sym} 400 130 0 0 {name=l27 sig_type=std_logic lab=TS}
C {lab_wire.sym} 320 0 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 480 -130 0 0 {name=l29 sig_type=std_logic lab=G}
C {lab_wire.sym} 1320 130 0 0 {name=l30 sig_type=std_logic lab=BS}
C {lab_wire.sym} 320 -130 0 0 {name=l31 sig_type=std_logic lab=DP}
