v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=EN}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=VREF}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=IB}
C {opin.sym} -560 -80 0 0 {name=p4 lab=VREG}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=VCC}
C {iopin.sym} -560 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VSS}
T {50 uA diode, wide so the tail keeps saturated under the 1 V input} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M5 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 -30.0 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 400.0 0.0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 440.0 30.0 0 1 {name=l7 lab=TS}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l8 lab=VSS}
T {25 uA tail, slews CG by 5 V/us for a fast start} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M6 w=32u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860.0 -30.0 0 1 {name=l9 lab=VREG}
C {lab_pin.sym} 820.0 0.0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 860.0 30.0 0 1 {name=l11 lab=BS}
C {lab_pin.sym} 860.0 0.0 0 1 {name=l12 lab=VSS}
T {40 uA bleed, keeps the follower gm up at no load} 880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M7 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 -30.0 0 1 {name=l13 lab=TS}
C {lab_pin.sym} 1240.0 0.0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1280.0 30.0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l16 lab=VSS}
T {enable switch, about 10 mV drop} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M8 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 -30.0 0 1 {name=l17 lab=BS}
C {lab_pin.sym} 1660.0 0.0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1700.0 30.0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700.0 0.0 0 1 {name=l20 lab=VSS}
T {enable switch} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l21 lab=DP}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l24 lab=VSS}
T {reference input, wide for headroom above the tail} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2 w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440.0 230.0 0 1 {name=l25 lab=G}
C {lab_pin.sym} 400.0 260.0 0 0 {name=l26 lab=VREG}
C {lab_pin.sym} 440.0 290.0 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 440.0 260.0 0 1 {name=l28 lab=VSS}
T {feedback input} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M3 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 290.0 0 1 {name=l29 lab=DP}
C {lab_pin.sym} 820.0 260.0 0 0 {name=l30 lab=DP}
C {lab_pin.sym} 860.0 230.0 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 860.0 260.0 0 1 {name=l32 lab=VCC}
T {mirror load, wide so that G can reach 2.1 V at the slow corner} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M4 w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280.0 290.0 0 1 {name=l33 lab=G}
C {lab_pin.sym} 1240.0 260.0 0 0 {name=l34 lab=DP}
C {lab_pin.sym} 1280.0 230.0 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1280.0 260.0 0 1 {name=l36 lab=VCC}
T {mirror load} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M9 w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 230.0 0 1 {name=l37 lab=VCC}
C {lab_pin.sym} 1660.0 260.0 0 0 {name=l38 lab=G}
C {lab_pin.sym} 1700.0 290.0 0 1 {name=l39 lab=VREG}
C {lab_pin.sym} 1700.0 260.0 0 1 {name=l40 lab=VSS}
T {source follower, wide to keep G within the OTA swing at the slow corner} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CG w=57.7e-6 l=57.7e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 1 {name=l41 lab=G}
C {lab_pin.sym} 0.0 550.0 0 1 {name=l42 lab=VSS}
T {5 pF, dominant pole on G, crossover near 6 MHz} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CO w=58e-6 l=58e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420.0 490.0 0 1 {name=l43 lab=VREG}
C {lab_pin.sym} 420.0 550.0 0 1 {name=l44 lab=VSS}
T {5 pF, carries the R1 pulses and keeps the follower pole near 20 MHz} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=M10 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860.0 550.0 0 1 {name=l45 lab=X}
C {lab_pin.sym} 820.0 520.0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 860.0 490.0 0 1 {name=l47 lab=VCC}
C {lab_pin.sym} 860.0 520.0 0 1 {name=l48 lab=VCC}
T {about 1 uA pull-up, the only current left when disabled} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280.0 490.0 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1240.0 520.0 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1280.0 550.0 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1280.0 520.0 0 1 {name=l52 lab=VSS}
T {EN at VDD level is enough for the hv gate} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700.0 490.0 0 1 {name=l53 lab=G}
C {lab_pin.sym} 1660.0 520.0 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1700.0 550.0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1700.0 520.0 0 1 {name=l56 lab=VSS}
T {clamps the follower off when disabled} 1720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l57 lab=VREG}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l58 lab=X}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l60 lab=VSS}
T {discharges VREG when disabled} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 780 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420.0 750.0 0 1 {name=l61 lab=VREG}
C {lab_pin.sym} 420.0 810.0 0 1 {name=l62 lab=VSS}
T {wire estimate to the filter} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 780 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840.0 750.0 0 1 {name=l63 lab=G}
C {lab_pin.sym} 840.0 810.0 0 1 {name=l64 lab=VSS}
T {wire estimate} 880 710 0 0 0.2 0.2 {}
