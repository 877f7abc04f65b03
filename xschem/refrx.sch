v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refrx (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=REFIN}
C {opin.sym} -560 -160 0 0 {name=p2 lab=REF}
C {iopin.sym} -560 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 -30.0 0 1 {name=l1 lab=REFIN}
C {lab_pin.sym} 0.0 30.0 0 1 {name=l2 lab=X}
T {1 pF, puts the input high-pass corner near 15 MHz} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=R1 body=VSS w=0.5e-6 l=30e-6 m=1 b=0 model=rhigh spiceprefix=X}
C {lab_pin.sym} 420.0 -30.0 0 1 {name=l3 lab=Y1}
C {lab_pin.sym} 420.0 30.0 0 1 {name=l4 lab=X}
T {100 kOhm, holds X at the trip point of M1 and M2} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M1 w=0.74u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l5 lab=Y1}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l6 lab=X}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l8 lab=VSS}
T {long channel for gain and about 25 uA of bias} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M2 w=1.5u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l9 lab=Y1}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l12 lab=VDD}
T {twice the n width, trip point near mid-rail} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 0 0 0 {name=x1 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 1720.0 0.0 0 1 {name=l13 lab=Y2}
C {lab_pin.sym} 1640.0 0.0 0 0 {name=l14 lab=Y1}
T {squares Y1} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 260 0 0 {name=x2 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 40.0 260.0 0 1 {name=l15 lab=Y3}
C {lab_pin.sym} -40.0 260.0 0 0 {name=l16 lab=Y2}
T {predriver} 40 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 420 260 0 0 {name=x3 prefix=sg13g2_ VDD=VDD VSS=VSS}
C {lab_pin.sym} 460.0 260.0 0 1 {name=l17 lab=REF}
C {lab_pin.sym} 380.0 260.0 0 0 {name=l18 lab=Y3}
T {drives the PFD, the logic clock and the pin load with edges under 200 ps} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=CW1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 230.0 0 1 {name=l19 lab=X}
C {lab_pin.sym} 840.0 290.0 0 1 {name=l20 lab=VSS}
T {wire estimate, about 20 um of Metal2} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260.0 230.0 0 1 {name=l21 lab=Y1}
C {lab_pin.sym} 1260.0 290.0 0 1 {name=l22 lab=VSS}
T {wire estimate, about 12 um of Metal2} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680.0 230.0 0 1 {name=l23 lab=REF}
C {lab_pin.sym} 1680.0 290.0 0 1 {name=l24 lab=VSS}
T {wire estimate, about 60 um of Metal2 to the PFD and the logic} 1720 190 0 0 0.2 0.2 {}
