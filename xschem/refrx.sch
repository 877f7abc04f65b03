v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refrx} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} 120 -20 0 0 {name=p1 lab=REFIN}
C {opin.sym} 1100 -20 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 -20 3 0 {name=C1 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
T {1 pF, puts the input high-pass
corner near 15 MHz} 210 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the n width, trip point near
mid-rail} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M1 w=0.74u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel for gain and about 25
uA of bias} 480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 410 -230 1 0 {name=R1 body=VSS w=0.5e-6 l=30e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {100 kOhm, holds X at the trip
point of M1 and M2} 380 -290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -20 0 0 {name=x1 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {squares Y1} 520 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 740 -20 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {predriver} 700 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 920 -20 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
T {drives the PFD, the logic clock
and the pin load with edges under
200 ps} 880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 160 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
T {wire estimate, about 20 um of
Metal2} 100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 160 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
T {wire estimate, about 12 um of
Metal2} 560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 160 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
T {wire estimate, about 60 um of
Metal2 to the PFD and the logic} 1080 130 0 0 0.2 0.2 {}
N 120 -20 210 -20 {lab=REFIN}
N 270 -20 300 -20 {lab=X}
N 300 -20 360 -20 {lab=X}
N 300 -20 300 130 {lab=X}
N 380 -100 360 -100 {lab=X}
N 360 -100 360 -20 {lab=X}
N 380 60 360 60 {lab=X}
N 360 60 360 -20 {lab=X}
N 360 -100 360 -230 {lab=X}
N 360 -230 380 -230 {lab=X}
N 420 -70 420 -20 {lab=Y1}
N 420 -20 420 30 {lab=Y1}
N 420 -20 480 -20 {lab=Y1}
N 480 -20 500 -20 {lab=Y1}
N 500 -20 520 -20 {lab=Y1}
N 480 -20 480 130 {lab=Y1}
N 440 -230 500 -230 {lab=Y1}
N 500 -230 500 -20 {lab=Y1}
N 600 -20 700 -20 {lab=Y2}
N 780 -20 880 -20 {lab=Y3}
N 960 -20 1000 -20 {lab=REF}
N 1000 -20 1100 -20 {lab=REF}
N 1000 -20 1000 130 {lab=REF}
N 420 -130 420 -150 {lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 420 90 420 110 {lab=VSS}
C {lab_pin.sym} 420 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 300 190 300 210 {lab=VSS}
C {lab_pin.sym} 300 210 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 480 190 480 210 {lab=VSS}
C {lab_pin.sym} 480 210 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 1000 190 1000 210 {lab=VSS}
C {lab_pin.sym} 1000 210 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 420 60 420 90 {lab=VSS}
N 420 -100 420 -130 {lab=VDD}
C {lab_wire.sym} 420 -20 0 0 {name=l6 sig_type=std_logic lab=Y1}
C {lab_wire.sym} 600 -20 0 0 {name=l7 sig_type=std_logic lab=Y2}
C {lab_wire.sym} 780 -20 0 0 {name=l8 sig_type=std_logic lab=Y3}
C {lab_wire.sym} 300 -20 0 0 {name=l9 sig_type=std_logic lab=X}
