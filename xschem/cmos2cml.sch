v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmos2cml} -300 -340 0 0 0.4 0.4 {}
C {ipin.sym} -60 -80 0 0 {name=p1 lab=IN}
C {opin.sym} 780 -140 0 0 {name=p2 lab=OUTP}
C {opin.sym} 780 -100 0 0 {name=p3 lab=OUTN}
C {iopin.sym} 840 -60 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VCC}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MIP w=6e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement for the pair,
wide to drive the 20 um gate} 60 -244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MIN w=3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement for the pair,
wide to drive the 20 um gate} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -20 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 15 um
of Metal1} 180 50 0 0 0.2 0.2 {}
N -60 -80 40 -80 {lab=IN}
N 40 -80 40 -150 {lab=IN}
N 40 -150 80 -150 {lab=IN}
N 40 -80 40 0 {lab=IN}
N 40 0 80 0 {lab=IN}
N 40 0 40 60 {lab=IN}
N 40 60 360 60 {lab=IN}
N 360 60 360 -20 {lab=IN}
N 120 -120 120 -80 {lab=inb}
N 120 -80 120 -30 {lab=inb}
N 120 -80 200 -80 {lab=inb}
N 200 -80 540 -80 {lab=inb}
N 540 -80 540 -20 {lab=inb}
N 200 -80 200 -50 {lab=inb}
N 120 -180 120 -200 {lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 30 120 50 {lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 200 10 200 30 {lab=VSS}
C {lab_pin.sym} 200 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -180 0 0 {name=RLN body=VSS w=0.5e-6 l=2.35e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.4 V swing, the same as
the divider outputs} 220 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -180 0 0 {name=RLP body=VSS w=0.5e-6 l=2.35e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.4 V swing, the same as
the divider outputs} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MA w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide because the
drains sit near VCC} 290 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 0 {name=MB w=20e-6 l=0.45e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide because the
drains sit near VCC} 660 -100 0 0 0.2 0.2 {}
N 360 -20 380 -20 {lab=IN}
N 540 -20 580 -20 {lab=inb}
N 420 -150 420 -100 {lab=OUTN}
N 420 -100 420 -50 {lab=OUTN}
N 420 -100 780 -100 {lab=OUTN}
N 620 -150 620 -140 {lab=OUTP}
N 620 -140 620 -50 {lab=OUTP}
N 620 -140 780 -140 {lab=OUTP}
N 420 -210 420 -230 {lab=VCC}
C {lab_pin.sym} 420 -230 0 1 {name=l4 sig_type=std_logic lab=VCC}
N 620 -210 620 -230 {lab=VCC}
C {lab_pin.sym} 620 -230 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 1 {name=MT w=24e-6 l=0.5e-6 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 mA tail, NMOS because
ns sits only 0.2 V up} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 70 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 15 um
of Metal2} 550 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 210 0 0 {name=CB w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
T {holds the tail gate still
when ns jumps} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=MB0 w=4e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror input at 50 uA, low
overdrive} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 30 0 0 {name=RIB body=VSS w=0.5e-6 l=19.42e-6 m=1 b=0 model=rppd spiceprefix=X}
T {lifts the IB pin 0.5 V
above the NMOS diode, into
its allowed range} 880 -40 0 0 0.2 0.2 {}
N 420 10 420 40 {lab=ns}
N 420 40 480 40 {lab=ns}
N 480 40 620 40 {lab=ns}
N 620 40 700 40 {lab=ns}
N 620 10 620 40 {lab=ns}
N 480 40 480 120 {lab=ns}
N 520 150 680 150 {lab=nb}
N 680 150 760 150 {lab=nb}
N 760 150 800 150 {lab=nb}
N 680 150 680 180 {lab=nb}
N 840 120 840 90 {lab=nb}
N 840 90 760 90 {lab=nb}
N 760 90 760 150 {lab=nb}
N 840 90 840 60 {lab=nb}
N 840 -60 840 0 {lab=IB}
N 480 180 480 200 {lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 700 100 700 120 {lab=VSS}
C {lab_pin.sym} 700 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 680 240 680 260 {lab=VSS}
C {lab_pin.sym} 680 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 840 180 840 200 {lab=VSS}
C {lab_pin.sym} 840 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 840 150 840 180 {lab=VSS}
N 480 150 480 180 {lab=VSS}
N 120 0 120 30 {lab=VSS}
N 120 -150 120 -180 {lab=VDD}
C {lab_pin.sym} 420 -20 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 680 150 0 0 {name=l12 sig_type=std_logic lab=nb}
C {lab_wire.sym} 420 40 0 0 {name=l13 sig_type=std_logic lab=ns}
C {lab_wire.sym} 120 -80 0 0 {name=l14 sig_type=std_logic lab=inb}
