v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmlbuf} -280 -390 0 0 0.4 0.4 {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 50 0 0 {name=p2 lab=INN}
C {opin.sym} 640 -40 0 0 {name=p3 lab=OUTP}
C {opin.sym} 780 -70 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 40 100 0 0 {name=p5 lab=IB}
C {iopin.sym} -280 -330 0 0 {name=p6 lab=VCC}
C {iopin.sym} -280 -300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -230 0 0 {name=R5 body=VSS w=4e-6 l=1.4e-6 m=1 b=0 model=rppd spiceprefix=X}
T {110 Ohm drop. The off
transistor of the pair
would otherwise see 1.55 V
cold} 430 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=R3 body=VSS w=4e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {250 Ohm load, 0.35 V swing
into 100 fF} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -120 0 0 {name=R4 body=VSS w=4e-6 l=3.6e-6 m=1 b=0 model=rppd spiceprefix=X}
T {load} 480 -230 0 0 0.2 0.2 {}
N 320 -200 320 -180 {lab=TOP}
N 320 -180 220 -180 {lab=TOP}
N 220 -180 220 -150 {lab=TOP}
N 320 -180 420 -180 {lab=TOP}
N 420 -180 420 -150 {lab=TOP}
N 320 -260 320 -280 {lab=VCC}
C {lab_pin.sym} 320 -280 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
T {single emitter keeps the
ring load small} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
T {pair} 460 40 0 0 0.2 0.2 {}
N 100 0 180 0 {lab=INP}
N 100 50 340 50 {lab=INN}
N 340 50 340 0 {lab=INN}
N 340 0 380 0 {lab=INN}
N 220 -90 220 -70 {lab=OUTN}
N 220 -70 220 -30 {lab=OUTN}
N 220 -70 700 -70 {lab=OUTN}
N 700 -70 780 -70 {lab=OUTN}
N 420 -90 420 -40 {lab=OUTP}
N 420 -40 420 -30 {lab=OUTP}
N 420 -40 560 -40 {lab=OUTP}
N 560 -40 640 -40 {lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} 560 20 0 0 {name=CW1 C=8f model=cparasitic spiceprefix=X}
T {wire estimate, about 60 um
of Metal3 to the pin} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 20 0 0 {name=CW2 C=8f model=cparasitic spiceprefix=X}
T {wire estimate} 720 90 0 0 0.2 0.2 {}
N 560 -40 560 -10 {lab=OUTP}
N 700 -70 700 -10 {lab=OUTN}
N 560 50 560 70 {lab=VSS}
C {lab_pin.sym} 560 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 700 50 700 70 {lab=VSS}
C {lab_pin.sym} 700 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 150 0 0 {name=Q3 Nx=4 model=npn13G2 spiceprefix=X}
T {tail, about 1.4 mA} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R1 body=VSS w=4e-6 l=2.2e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.24 V of degeneration
holds VCE under 1.5 V} 160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 150 0 1 {name=Q4 Nx=1 model=npn13G2 spiceprefix=X}
T {IB reference} -110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 240 0 0 {name=R2 body=VSS w=1e-6 l=22.8e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.3 V at 50 uA} -90 280 0 0 0.2 0.2 {}
N 220 30 220 80 {lab=E}
N 220 80 320 80 {lab=E}
N 320 80 420 80 {lab=E}
N 420 80 420 30 {lab=E}
N 320 80 320 120 {lab=E}
N 320 180 320 210 {lab=T}
N 40 100 120 100 {lab=IB}
N 120 100 120 120 {lab=IB}
N 120 100 200 100 {lab=IB}
N 200 100 200 150 {lab=IB}
N 160 150 200 150 {lab=IB}
N 200 150 280 150 {lab=IB}
N 120 180 120 210 {lab=EB}
N 320 270 320 290 {lab=VSS}
C {lab_pin.sym} 320 290 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 120 270 120 290 {lab=VSS}
C {lab_pin.sym} 120 290 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 150 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 80 0 0 {name=l10 sig_type=std_logic lab=E}
C {lab_wire.sym} 320 -180 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {lab_wire.sym} 320 180 0 0 {name=l12 sig_type=std_logic lab=T}
C {lab_wire.sym} 120 180 0 0 {name=l13 sig_type=std_logic lab=EB}
