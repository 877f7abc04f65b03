v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i} -400 -960 0 0 0.4 0.4 {}
C {ipin.sym} -400 200 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -400 1300 0 0 {name=p2 lab=GAIN3}
C {ipin.sym} -400 1340 0 0 {name=p3 lab=GAIN2}
C {ipin.sym} -400 1380 0 0 {name=p4 lab=GAIN1}
C {ipin.sym} -400 1420 0 0 {name=p5 lab=GAIN0}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=IB}
C {opin.sym} 5200 200 0 0 {name=p7 lab=ITUNE}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=VREG}
C {iopin.sym} -400 -900 0 0 {name=p9 lab=VCC}
C {iopin.sym} -400 -870 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -840 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
T {IB sink} -120 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -310 0 0 {name=R1 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
T {0.25 V of
degeneration} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
T {copy of IB for the
PMOS mirror.
Degenerated, because
its collector moves
with VCC} 260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -310 0 0 {name=R2 body=VSS w=1e-6 l=19e-6 m=1 b=0 model=rppd spiceprefix=X}
T {degeneration} 250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -650 0 0 {name=M1 w=16u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror reference, 50
uA, long for flicker} 40 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 330 -560 3 0 {name=RF1 body=VSS w=0.5e-6 l=36e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {gate filter, about 120
kOhm, a corner near 1.3
MHz. A longer time
constant than 0.12 us
would still be settling
when the band search
counts} 300 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -620 2 0 {name=CF1 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
T {1 pF to VCC, so
supply steps reach
gate and source
alike} 300 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M2 w=8.64u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {27 uA floor. It is all
of ITUNE with VTUNE
high, so it sets the
ring's highest frequency
at every code} 2150 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -650 0 0 {name=M3 w=1.92u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 uA for Q3} 700 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 -500 0 0 {name=R3 body=VSS w=0.5e-6 l=20.5e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {drops 0.4 V, keeps Q3
under 1.5 V when cold} 610 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 -380 0 0 {name=Q3 Nx=8 model=npn13G2 spiceprefix=X}
T {VBE reference, low
density for a steep
slope} 620 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -400 0 0 {name=M4 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, holds BB at
the VBE of Q3} 1010 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -200 0 0 {name=R4 body=VSS w=1e-6 l=125e-6 m=1 b=0 model=rppd spiceprefix=X}
T {VBE over 32.5 kOhm,
about 20 uA at 25 C,
falling when hot} 1010 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 -500 0 0 {name=C4 w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
T {VBE loop
compensation} 800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -650 0 0 {name=M5 w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {falling
reference} 1010 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1070 -560 3 0 {name=RF2 body=VSS w=0.5e-6 l=36e-6 m=1 b=0 model=rhigh spiceprefix=X}
T {gate filter} 1050 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -620 2 0 {name=CF2 w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
T {gate filter} 1190 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -650 0 0 {name=M6 w=1.6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA} 500 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -400 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink
reference} 600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=R5 body=VSS w=0.5e-6 l=288e-6 m=1 b=0 model=rppd spiceprefix=X}
T {VREG/2 divider, 150
kOhm. The pair is
balanced at the preset
voltage whatever VREG is} 1330 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R6 body=VSS w=0.5e-6 l=288e-6 m=1 b=0 model=rppd spiceprefix=X}
T {VREG/2 divider} 1180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=C6 w=31.6e-6 l=31.6e-6 m=1 model=cap_cmim spiceprefix=X}
T {1.5 pF, filters
the divider noise,
0.11 us} 1430 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MS1 w=10.66u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {27 uA at 25 C, falling
when hot. Less the 8 uA
sink, it is the centre
current of the tuning
branch} 130 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MI1 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input. The well on VCC
raises the threshold,
so it stays saturated
down to VTUNE = 0} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MK1 w=3.18u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 uA. The input
current is held here,
so S1 follows VTUNE
and the bridge alone
sets the gain} 130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 300 0 0 {name=MF1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feedback,
takes the
source current
the bridge
leaves} 470 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 1 {name=MS2 w=10.66u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source,
matched} 1130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 1 {name=MI2 w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference
input} 1130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 1 {name=MK2 w=3.18u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink, matched} 1130 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 1 {name=MF2 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feedback,
matched} 850 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MO w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MF1. Its drain
sits near S1, as the
drain of MF1 does} 1750 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MP w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output mirror} 1560 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MQ w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output mirror} 1930 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 800 3 0 {name=RA16 body=VSS w=1e-6 l=45.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {bridge end, 11699
Ohm. Twice this sets
the gain of code 15} 890 734 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 800 3 0 {name=RA15 body=VSS w=1e-6 l=3.58e-6 m=1 b=0 model=rppd spiceprefix=X}
T {990 Ohm, removed by
MW15. Segment
lengths come from
simulation with the
switches in place,
so that each code
has 1.08 times the
gain of the one
below} 1150 662 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 800 3 0 {name=RA14 body=VSS w=1e-6 l=4.10e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1123 Ohm} 1410 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1710 800 3 0 {name=RA13 body=VSS w=1e-6 l=4.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1169 Ohm} 1670 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1970 800 3 0 {name=RA12 body=VSS w=1e-6 l=4.95e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1342 Ohm} 1930 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2230 800 3 0 {name=RA11 body=VSS w=1e-6 l=5.23e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1413 Ohm} 2190 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2490 800 3 0 {name=RA10 body=VSS w=1e-6 l=5.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1580 Ohm} 2450 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2750 800 3 0 {name=RA9 body=VSS w=1e-6 l=6.26e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1678 Ohm} 2710 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3010 800 3 0 {name=RA8 body=VSS w=1e-6 l=7.13e-6 m=1 b=0 model=rppd spiceprefix=X}
T {1901 Ohm} 2970 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3270 800 3 0 {name=RA7 body=VSS w=1e-6 l=7.66e-6 m=1 b=0 model=rppd spiceprefix=X}
T {2037 Ohm} 3230 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3530 800 3 0 {name=RA6 body=VSS w=1e-6 l=8.54e-6 m=1 b=0 model=rppd spiceprefix=X}
T {2264 Ohm} 3490 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3790 800 3 0 {name=RA5 body=VSS w=1e-6 l=9.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {2454 Ohm} 3750 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4050 800 3 0 {name=RA4 body=VSS w=1e-6 l=10.40e-6 m=1 b=0 model=rppd spiceprefix=X}
T {2741 Ohm} 4010 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4310 800 3 0 {name=RA3 body=VSS w=1e-6 l=11.37e-6 m=1 b=0 model=rppd spiceprefix=X}
T {2990 Ohm} 4270 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4570 800 3 0 {name=RA2 body=VSS w=1e-6 l=12.67e-6 m=1 b=0 model=rppd spiceprefix=X}
T {3324 Ohm} 4530 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4830 800 3 0 {name=RA1 body=VSS w=1e-6 l=15.05e-6 m=1 b=0 model=rppd spiceprefix=X}
T {3935 Ohm} 4790 758 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 1000 3 0 {name=RB16 body=VSS w=1e-6 l=45.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA16} 890 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1190 1000 3 0 {name=RB15 body=VSS w=1e-6 l=3.58e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA15} 1150 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 1000 3 0 {name=RB14 body=VSS w=1e-6 l=4.10e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA14} 1410 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1710 1000 3 0 {name=RB13 body=VSS w=1e-6 l=4.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA13} 1670 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1970 1000 3 0 {name=RB12 body=VSS w=1e-6 l=4.95e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA12} 1930 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2230 1000 3 0 {name=RB11 body=VSS w=1e-6 l=5.23e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA11} 2190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2490 1000 3 0 {name=RB10 body=VSS w=1e-6 l=5.88e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA10} 2450 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2750 1000 3 0 {name=RB9 body=VSS w=1e-6 l=6.26e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA9} 2710 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3010 1000 3 0 {name=RB8 body=VSS w=1e-6 l=7.13e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA8} 2970 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3270 1000 3 0 {name=RB7 body=VSS w=1e-6 l=7.66e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA7} 3230 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3530 1000 3 0 {name=RB6 body=VSS w=1e-6 l=8.54e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA6} 3490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3790 1000 3 0 {name=RB5 body=VSS w=1e-6 l=9.28e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA5} 3750 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4050 1000 3 0 {name=RB4 body=VSS w=1e-6 l=10.40e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA4} 4010 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4310 1000 3 0 {name=RB3 body=VSS w=1e-6 l=11.37e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA3} 4270 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4570 1000 3 0 {name=RB2 body=VSS w=1e-6 l=12.67e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA2} 4530 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4830 1000 3 0 {name=RB1 body=VSS w=1e-6 l=15.05e-6 m=1 b=0 model=rppd spiceprefix=X}
T {mirror of RA1} 4790 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 900 2 1 {name=MW1 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed when every GAIN
bit of its own code is
high. It then shorts the
bridge inside it, so
code k leaves segments
k+1 to 16. It carries
only the difference
current, none at VTUNE =
VREG/2} 5000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 1200 0 0 {name=MU1 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up
to VCC, under
1 uA while the
stack conducts} 4630 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 1320 0 0 {name=MN1_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shifter, the
stack is the AND
of the switch's
bits} 4650 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 900 2 1 {name=MW2 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 2
and the codes that
hold all its bits} 4500 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 1200 0 0 {name=MU2 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 4370 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 1320 0 0 {name=MN2_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN1} 4390 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 900 2 1 {name=MW3 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 3
and the codes that
hold all its bits} 4240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 1200 0 0 {name=MU3 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 4110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 1320 0 0 {name=MN3_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN1 and
GAIN0} 4130 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 1400 0 0 {name=MN3_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 4130 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 900 2 1 {name=MW4 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 4
and the codes that
hold all its bits} 3980 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1200 0 0 {name=MU4 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 3850 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1320 0 0 {name=MN4_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN2} 3870 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 900 2 1 {name=MW5 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 5
and the codes that
hold all its bits} 3720 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 1200 0 0 {name=MU5 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 3590 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 1320 0 0 {name=MN5_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN2 and
GAIN0} 3610 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 1400 0 0 {name=MN5_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 3610 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 900 2 1 {name=MW6 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 6
and the codes that
hold all its bits} 3460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 1200 0 0 {name=MU6 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 3330 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 1320 0 0 {name=MN6_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN2 and
GAIN1} 3350 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 1400 0 0 {name=MN6_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 3350 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 900 2 1 {name=MW7 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 7
and the codes that
hold all its bits} 3200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 1200 0 0 {name=MU7 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 3070 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1320 0 0 {name=MN7_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN2 and
GAIN1 and GAIN0} 3090 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1400 0 0 {name=MN7_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 3090 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1480 0 0 {name=MN7_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 3090 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 900 2 1 {name=MW8 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 8
and the codes that
hold all its bits} 2940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1200 0 0 {name=MU8 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 2810 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1320 0 0 {name=MN8_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3} 2830 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 900 2 1 {name=MW9 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 9
and the codes that
hold all its bits} 2680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1200 0 0 {name=MU9 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 2550 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1320 0 0 {name=MN9_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN0} 2570 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1400 0 0 {name=MN9_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 2570 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 900 2 1 {name=MW10 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 10
and the codes that
hold all its bits} 2420 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1200 0 0 {name=MU10 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 2290 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1320 0 0 {name=MN10_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN1} 2310 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1400 0 0 {name=MN10_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 2310 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 900 2 1 {name=MW11 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 11
and the codes that
hold all its bits} 2160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1200 0 0 {name=MU11 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 2030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1320 0 0 {name=MN11_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN1 and GAIN0} 2050 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1400 0 0 {name=MN11_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 2050 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1480 0 0 {name=MN11_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 2050 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 900 2 1 {name=MW12 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 12
and the codes that
hold all its bits} 1900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1200 0 0 {name=MU12 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 1770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1320 0 0 {name=MN12_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN2} 1790 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1400 0 0 {name=MN12_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1790 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 900 2 1 {name=MW13 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 13
and the codes that
hold all its bits} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1200 0 0 {name=MU13 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 1510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1320 0 0 {name=MN13_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN2 and GAIN0} 1530 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1400 0 0 {name=MN13_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1530 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1480 0 0 {name=MN13_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1530 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 2 1 {name=MW14 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {closed for code 14
and the codes that
hold all its bits} 1380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MU14 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 1250 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=MN14_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN2 and GAIN1} 1270 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MN14_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1270 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1480 0 0 {name=MN14_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1270 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 900 2 1 {name=MW15 w=40u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {outermost switch. 40
um keeps its
resistance a small
part of the bridge
at code 15, and the
segment values
include it} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1200 0 0 {name=MU15 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up} 990 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1320 0 0 {name=MN15_3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack, GAIN3 and
GAIN2 and GAIN1
and GAIN0} 1010 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1400 0 0 {name=MN15_2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1010 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1480 0 0 {name=MN15_1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1010 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1560 0 0 {name=MN15_0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack} 1010 1545 0 0 0.2 0.2 {}
N -400 -500 20 -500 {}
N 20 -500 120 -500 {}
N 20 -500 20 -430 {}
N -20 -400 -40 -400 {}
N -40 -400 -40 -460 {}
N -40 -460 20 -460 {}
N 20 -400 40 -400 {}
N 20 -370 20 -340 {}
N 20 -280 20 -260 {}
N 180 -400 120 -400 {}
N 120 -400 120 -500 {}
N 220 -400 240 -400 {}
N 220 -370 220 -340 {}
N 220 -280 220 -260 {}
N 220 -430 220 -620 {}
N 220 -650 220 -680 {}
N 220 -680 220 -700 {}
N 180 -650 160 -650 {}
N 160 -650 160 -560 {}
N 160 -560 220 -560 {}
N 220 -560 300 -560 {}
N 360 -560 740 -560 {}
N 420 -560 420 -590 {}
N 420 -650 420 -670 {}
N 540 -560 540 -650 {}
N 580 -650 580 -680 {}
N 580 -680 580 -700 {}
N 580 -620 580 -430 {}
N 540 -400 520 -400 {}
N 520 -400 520 -470 {}
N 520 -470 580 -470 {}
N 580 -400 580 -370 {}
N 580 -370 580 -350 {}
N 740 -560 740 -650 {}
N 780 -650 780 -680 {}
N 780 -680 780 -700 {}
N 780 -620 780 -530 {}
N 780 -470 780 -410 {}
N 780 -380 780 -350 {}
N 780 -350 780 -330 {}
N 780 -580 900 -580 {}
N 900 -580 900 -400 {}
N 900 -400 940 -400 {}
N 980 -400 1000 -400 {}
N 860 -580 860 -530 {}
N 860 -470 860 -450 {}
N 980 -370 980 -230 {}
N 740 -380 700 -380 {}
N 700 -380 700 -280 {}
N 700 -280 980 -280 {}
N 980 -170 980 -150 {}
N 980 -430 980 -620 {}
N 980 -650 980 -680 {}
N 980 -680 980 -700 {}
N 940 -650 920 -650 {}
N 920 -650 920 -560 {}
N 920 -560 980 -560 {}
N 980 -560 1040 -560 {}
N 1100 -560 1240 -560 {}
N 1160 -560 1160 -590 {}
N 1160 -650 1160 -670 {}
N 1300 70 1300 50 {}
N 1300 130 1300 230 {}
N 1300 290 1300 310 {}
N 1120 200 1300 200 {}
N 1300 200 1400 200 {}
N 1400 200 1400 230 {}
N 1400 290 1400 310 {}
N 380 0 360 0 {}
N 420 0 420 -30 {}
N 420 -30 420 -50 {}
N -400 200 380 200 {}
N 420 30 420 170 {}
N 420 200 440 200 {}
N 380 400 360 400 {}
N 420 230 420 370 {}
N 420 400 420 430 {}
N 420 430 420 450 {}
N 420 100 560 100 {}
N 560 100 560 270 {}
N 560 100 640 100 {}
N 640 100 640 800 {}
N 420 300 520 300 {}
N 560 300 560 330 {}
N 560 330 560 350 {}
N 1120 0 1140 0 {}
N 1080 0 1080 -30 {}
N 1080 -30 1080 -50 {}
N 1080 30 1080 170 {}
N 1080 200 1060 200 {}
N 1120 400 1140 400 {}
N 1080 230 1080 370 {}
N 1080 400 1080 430 {}
N 1080 430 1080 450 {}
N 1080 100 940 100 {}
N 940 100 940 270 {}
N 940 100 720 100 {}
N 720 100 720 1000 {}
N 1080 300 980 300 {}
N 940 300 940 330 {}
N 940 330 940 350 {}
N 480 300 480 500 {}
N 480 500 1660 500 {}
N 1660 500 1660 400 {}
N 1660 400 1680 400 {}
N 1720 400 1720 430 {}
N 1720 430 1720 450 {}
N 1720 370 1720 130 {}
N 1720 100 1720 70 {}
N 1720 70 1720 50 {}
N 1680 100 1660 100 {}
N 1660 100 1660 200 {}
N 1660 200 1720 200 {}
N 1720 250 1840 250 {}
N 1840 250 1840 100 {}
N 1840 100 1880 100 {}
N 1920 100 1920 70 {}
N 1920 70 1920 50 {}
N 2080 100 2060 100 {}
N 2120 100 2120 70 {}
N 2120 70 2120 50 {}
N 1920 130 1920 200 {}
N 1920 200 2120 200 {}
N 2120 200 2120 130 {}
N 2120 200 5200 200 {}
N 960 800 1060 800 {}
N 960 1000 1060 1000 {}
N 1060 800 1160 800 {}
N 1060 1000 1160 1000 {}
N 1220 800 1320 800 {}
N 1220 1000 1320 1000 {}
N 1320 800 1420 800 {}
N 1320 1000 1420 1000 {}
N 1480 800 1580 800 {}
N 1480 1000 1580 1000 {}
N 1580 800 1680 800 {}
N 1580 1000 1680 1000 {}
N 1740 800 1840 800 {}
N 1740 1000 1840 1000 {}
N 1840 800 1940 800 {}
N 1840 1000 1940 1000 {}
N 2000 800 2100 800 {}
N 2000 1000 2100 1000 {}
N 2100 800 2200 800 {}
N 2100 1000 2200 1000 {}
N 2260 800 2360 800 {}
N 2260 1000 2360 1000 {}
N 2360 800 2460 800 {}
N 2360 1000 2460 1000 {}
N 2520 800 2620 800 {}
N 2520 1000 2620 1000 {}
N 2620 800 2720 800 {}
N 2620 1000 2720 1000 {}
N 2780 800 2880 800 {}
N 2780 1000 2880 1000 {}
N 2880 800 2980 800 {}
N 2880 1000 2980 1000 {}
N 3040 800 3140 800 {}
N 3040 1000 3140 1000 {}
N 3140 800 3240 800 {}
N 3140 1000 3240 1000 {}
N 3300 800 3400 800 {}
N 3300 1000 3400 1000 {}
N 3400 800 3500 800 {}
N 3400 1000 3500 1000 {}
N 3560 800 3660 800 {}
N 3560 1000 3660 1000 {}
N 3660 800 3760 800 {}
N 3660 1000 3760 1000 {}
N 3820 800 3920 800 {}
N 3820 1000 3920 1000 {}
N 3920 800 4020 800 {}
N 3920 1000 4020 1000 {}
N 4080 800 4180 800 {}
N 4080 1000 4180 1000 {}
N 4180 800 4280 800 {}
N 4180 1000 4280 1000 {}
N 4340 800 4440 800 {}
N 4340 1000 4440 1000 {}
N 4440 800 4540 800 {}
N 4440 1000 4540 1000 {}
N 4600 800 4700 800 {}
N 4600 1000 4700 1000 {}
N 4700 800 4800 800 {}
N 4700 1000 4800 1000 {}
N 4860 800 4960 800 {}
N 4860 1000 4960 1000 {}
N 640 800 900 800 {}
N 720 1000 900 1000 {}
N 4960 800 4960 1000 {}
N 4700 870 4700 800 {}
N 4700 930 4700 1000 {}
N 4700 900 4720 900 {}
N 4660 900 4660 1260 {}
N 4660 1260 4600 1260 {}
N 4560 1200 4540 1200 {}
N 4600 1200 4600 1170 {}
N 4600 1170 4600 1150 {}
N 4600 1230 4600 1290 {}
N 4560 1320 4540 1320 {}
N 4600 1320 4620 1320 {}
N 4600 1350 4600 1370 {}
N 4440 870 4440 800 {}
N 4440 930 4440 1000 {}
N 4440 900 4460 900 {}
N 4400 900 4400 1260 {}
N 4400 1260 4340 1260 {}
N 4300 1200 4280 1200 {}
N 4340 1200 4340 1170 {}
N 4340 1170 4340 1150 {}
N 4340 1230 4340 1290 {}
N 4300 1320 4280 1320 {}
N 4340 1320 4360 1320 {}
N 4340 1350 4340 1370 {}
N 4180 870 4180 800 {}
N 4180 930 4180 1000 {}
N 4180 900 4200 900 {}
N 4140 900 4140 1260 {}
N 4140 1260 4080 1260 {}
N 4040 1200 4020 1200 {}
N 4080 1200 4080 1170 {}
N 4080 1170 4080 1150 {}
N 4080 1230 4080 1290 {}
N 4040 1320 4020 1320 {}
N 4080 1320 4100 1320 {}
N 4040 1400 4020 1400 {}
N 4080 1400 4100 1400 {}
N 4080 1350 4080 1370 {}
N 4080 1430 4080 1450 {}
N 3920 870 3920 800 {}
N 3920 930 3920 1000 {}
N 3920 900 3940 900 {}
N 3880 900 3880 1260 {}
N 3880 1260 3820 1260 {}
N 3780 1200 3760 1200 {}
N 3820 1200 3820 1170 {}
N 3820 1170 3820 1150 {}
N 3820 1230 3820 1290 {}
N 3780 1320 3760 1320 {}
N 3820 1320 3840 1320 {}
N 3820 1350 3820 1370 {}
N 3660 870 3660 800 {}
N 3660 930 3660 1000 {}
N 3660 900 3680 900 {}
N 3620 900 3620 1260 {}
N 3620 1260 3560 1260 {}
N 3520 1200 3500 1200 {}
N 3560 1200 3560 1170 {}
N 3560 1170 3560 1150 {}
N 3560 1230 3560 1290 {}
N 3520 1320 3500 1320 {}
N 3560 1320 3580 1320 {}
N 3520 1400 3500 1400 {}
N 3560 1400 3580 1400 {}
N 3560 1350 3560 1370 {}
N 3560 1430 3560 1450 {}
N 3400 870 3400 800 {}
N 3400 930 3400 1000 {}
N 3400 900 3420 900 {}
N 3360 900 3360 1260 {}
N 3360 1260 3300 1260 {}
N 3260 1200 3240 1200 {}
N 3300 1200 3300 1170 {}
N 3300 1170 3300 1150 {}
N 3300 1230 3300 1290 {}
N 3260 1320 3240 1320 {}
N 3300 1320 3320 1320 {}
N 3260 1400 3240 1400 {}
N 3300 1400 3320 1400 {}
N 3300 1350 3300 1370 {}
N 3300 1430 3300 1450 {}
N 3140 870 3140 800 {}
N 3140 930 3140 1000 {}
N 3140 900 3160 900 {}
N 3100 900 3100 1260 {}
N 3100 1260 3040 1260 {}
N 3000 1200 2980 1200 {}
N 3040 1200 3040 1170 {}
N 3040 1170 3040 1150 {}
N 3040 1230 3040 1290 {}
N 3000 1320 2980 1320 {}
N 3040 1320 3060 1320 {}
N 3000 1400 2980 1400 {}
N 3040 1400 3060 1400 {}
N 3040 1350 3040 1370 {}
N 3000 1480 2980 1480 {}
N 3040 1480 3060 1480 {}
N 3040 1430 3040 1450 {}
N 3040 1510 3040 1530 {}
N 2880 870 2880 800 {}
N 2880 930 2880 1000 {}
N 2880 900 2900 900 {}
N 2840 900 2840 1260 {}
N 2840 1260 2780 1260 {}
N 2740 1200 2720 1200 {}
N 2780 1200 2780 1170 {}
N 2780 1170 2780 1150 {}
N 2780 1230 2780 1290 {}
N 2740 1320 2720 1320 {}
N 2780 1320 2800 1320 {}
N 2780 1350 2780 1370 {}
N 2620 870 2620 800 {}
N 2620 930 2620 1000 {}
N 2620 900 2640 900 {}
N 2580 900 2580 1260 {}
N 2580 1260 2520 1260 {}
N 2480 1200 2460 1200 {}
N 2520 1200 2520 1170 {}
N 2520 1170 2520 1150 {}
N 2520 1230 2520 1290 {}
N 2480 1320 2460 1320 {}
N 2520 1320 2540 1320 {}
N 2480 1400 2460 1400 {}
N 2520 1400 2540 1400 {}
N 2520 1350 2520 1370 {}
N 2520 1430 2520 1450 {}
N 2360 870 2360 800 {}
N 2360 930 2360 1000 {}
N 2360 900 2380 900 {}
N 2320 900 2320 1260 {}
N 2320 1260 2260 1260 {}
N 2220 1200 2200 1200 {}
N 2260 1200 2260 1170 {}
N 2260 1170 2260 1150 {}
N 2260 1230 2260 1290 {}
N 2220 1320 2200 1320 {}
N 2260 1320 2280 1320 {}
N 2220 1400 2200 1400 {}
N 2260 1400 2280 1400 {}
N 2260 1350 2260 1370 {}
N 2260 1430 2260 1450 {}
N 2100 870 2100 800 {}
N 2100 930 2100 1000 {}
N 2100 900 2120 900 {}
N 2060 900 2060 1260 {}
N 2060 1260 2000 1260 {}
N 1960 1200 1940 1200 {}
N 2000 1200 2000 1170 {}
N 2000 1170 2000 1150 {}
N 2000 1230 2000 1290 {}
N 1960 1320 1940 1320 {}
N 2000 1320 2020 1320 {}
N 1960 1400 1940 1400 {}
N 2000 1400 2020 1400 {}
N 2000 1350 2000 1370 {}
N 1960 1480 1940 1480 {}
N 2000 1480 2020 1480 {}
N 2000 1430 2000 1450 {}
N 2000 1510 2000 1530 {}
N 1840 870 1840 800 {}
N 1840 930 1840 1000 {}
N 1840 900 1860 900 {}
N 1800 900 1800 1260 {}
N 1800 1260 1740 1260 {}
N 1700 1200 1680 1200 {}
N 1740 1200 1740 1170 {}
N 1740 1170 1740 1150 {}
N 1740 1230 1740 1290 {}
N 1700 1320 1680 1320 {}
N 1740 1320 1760 1320 {}
N 1700 1400 1680 1400 {}
N 1740 1400 1760 1400 {}
N 1740 1350 1740 1370 {}
N 1740 1430 1740 1450 {}
N 1580 870 1580 800 {}
N 1580 930 1580 1000 {}
N 1580 900 1600 900 {}
N 1540 900 1540 1260 {}
N 1540 1260 1480 1260 {}
N 1440 1200 1420 1200 {}
N 1480 1200 1480 1170 {}
N 1480 1170 1480 1150 {}
N 1480 1230 1480 1290 {}
N 1440 1320 1420 1320 {}
N 1480 1320 1500 1320 {}
N 1440 1400 1420 1400 {}
N 1480 1400 1500 1400 {}
N 1480 1350 1480 1370 {}
N 1440 1480 1420 1480 {}
N 1480 1480 1500 1480 {}
N 1480 1430 1480 1450 {}
N 1480 1510 1480 1530 {}
N 1320 870 1320 800 {}
N 1320 930 1320 1000 {}
N 1320 900 1340 900 {}
N 1280 900 1280 1260 {}
N 1280 1260 1220 1260 {}
N 1180 1200 1160 1200 {}
N 1220 1200 1220 1170 {}
N 1220 1170 1220 1150 {}
N 1220 1230 1220 1290 {}
N 1180 1320 1160 1320 {}
N 1220 1320 1240 1320 {}
N 1180 1400 1160 1400 {}
N 1220 1400 1240 1400 {}
N 1220 1350 1220 1370 {}
N 1180 1480 1160 1480 {}
N 1220 1480 1240 1480 {}
N 1220 1430 1220 1450 {}
N 1220 1510 1220 1530 {}
N 1060 870 1060 800 {}
N 1060 930 1060 1000 {}
N 1060 900 1080 900 {}
N 1020 900 1020 1260 {}
N 1020 1260 960 1260 {}
N 920 1200 900 1200 {}
N 960 1200 960 1170 {}
N 960 1170 960 1150 {}
N 960 1230 960 1290 {}
N 920 1320 900 1320 {}
N 960 1320 980 1320 {}
N 920 1400 900 1400 {}
N 960 1400 980 1400 {}
N 960 1350 960 1370 {}
N 920 1480 900 1480 {}
N 960 1480 980 1480 {}
N 960 1430 960 1450 {}
N 920 1560 900 1560 {}
N 960 1560 980 1560 {}
N 960 1510 960 1530 {}
N 960 1590 960 1610 {}
C {lab_pin.sym} 40 -400 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 -355 0 1 {name=l2 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 -260 1 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 -355 0 1 {name=l5 sig_type=std_logic lab=E2}
C {lab_pin.sym} 220 -260 1 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -700 3 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 220 -500 0 1 {name=l8 sig_type=std_logic lab=BP}
C {lab_wire.sym} 470 -560 0 0 {name=l9 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 420 -670 3 1 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 580 -700 3 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 580 -350 1 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 580 -500 0 1 {name=l13 sig_type=std_logic lab=KD}
C {lab_pin.sym} 780 -700 3 1 {name=l14 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 780 -590 0 1 {name=l15 sig_type=std_logic lab=AG}
C {lab_wire.sym} 780 -450 0 1 {name=l16 sig_type=std_logic lab=CA}
C {lab_pin.sym} 780 -330 1 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -400 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -450 1 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 -280 0 0 {name=l20 sig_type=std_logic lab=BB}
C {lab_pin.sym} 980 -150 1 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -700 3 1 {name=l22 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 980 -520 0 1 {name=l23 sig_type=std_logic lab=TR}
C {lab_wire.sym} 1200 -560 0 0 {name=l24 sig_type=std_logic lab=TRF}
C {lab_pin.sym} 1160 -670 3 1 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 50 3 1 {name=l26 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1300 310 1 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 310 1 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1340 200 0 0 {name=l29 sig_type=std_logic lab=VR2}
C {lab_pin.sym} 360 0 0 0 {name=l30 sig_type=std_logic lab=TRF}
C {lab_pin.sym} 420 -50 3 1 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 360 400 0 0 {name=l33 sig_type=std_logic lab=KD}
C {lab_pin.sym} 420 450 1 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 100 0 0 {name=l35 sig_type=std_logic lab=S1}
C {lab_wire.sym} 440 300 0 0 {name=l36 sig_type=std_logic lab=D1}
C {lab_pin.sym} 560 350 1 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l38 sig_type=std_logic lab=TRF}
C {lab_pin.sym} 1080 -50 3 1 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1140 400 0 1 {name=l41 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1080 450 1 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 100 0 0 {name=l43 sig_type=std_logic lab=S2}
C {lab_wire.sym} 1040 300 0 0 {name=l44 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 350 1 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 450 1 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 50 3 1 {name=l47 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1720 300 0 1 {name=l48 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1920 50 3 1 {name=l49 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2060 100 0 0 {name=l50 sig_type=std_logic lab=BPF}
C {lab_pin.sym} 2120 50 3 1 {name=l51 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 2200 200 0 0 {name=l52 sig_type=std_logic lab=ITUNE}
C {lab_wire.sym} 4920 800 0 0 {name=l53 sig_type=std_logic lab=MID}
C {lab_wire.sym} 4710 800 0 0 {name=l54 sig_type=std_logic lab=A1}
C {lab_wire.sym} 4710 1000 0 0 {name=l55 sig_type=std_logic lab=B1}
C {lab_wire.sym} 4450 800 0 0 {name=l56 sig_type=std_logic lab=A2}
C {lab_wire.sym} 4450 1000 0 0 {name=l57 sig_type=std_logic lab=B2}
C {lab_wire.sym} 4190 800 0 0 {name=l58 sig_type=std_logic lab=A3}
C {lab_wire.sym} 4190 1000 0 0 {name=l59 sig_type=std_logic lab=B3}
C {lab_wire.sym} 3930 800 0 0 {name=l60 sig_type=std_logic lab=A4}
C {lab_wire.sym} 3930 1000 0 0 {name=l61 sig_type=std_logic lab=B4}
C {lab_wire.sym} 3670 800 0 0 {name=l62 sig_type=std_logic lab=A5}
C {lab_wire.sym} 3670 1000 0 0 {name=l63 sig_type=std_logic lab=B5}
C {lab_wire.sym} 3410 800 0 0 {name=l64 sig_type=std_logic lab=A6}
C {lab_wire.sym} 3410 1000 0 0 {name=l65 sig_type=std_logic lab=B6}
C {lab_wire.sym} 3150 800 0 0 {name=l66 sig_type=std_logic lab=A7}
C {lab_wire.sym} 3150 1000 0 0 {name=l67 sig_type=std_logic lab=B7}
C {lab_wire.sym} 2890 800 0 0 {name=l68 sig_type=std_logic lab=A8}
C {lab_wire.sym} 2890 1000 0 0 {name=l69 sig_type=std_logic lab=B8}
C {lab_wire.sym} 2630 800 0 0 {name=l70 sig_type=std_logic lab=A9}
C {lab_wire.sym} 2630 1000 0 0 {name=l71 sig_type=std_logic lab=B9}
C {lab_wire.sym} 2370 800 0 0 {name=l72 sig_type=std_logic lab=A10}
C {lab_wire.sym} 2370 1000 0 0 {name=l73 sig_type=std_logic lab=B10}
C {lab_wire.sym} 2110 800 0 0 {name=l74 sig_type=std_logic lab=A11}
C {lab_wire.sym} 2110 1000 0 0 {name=l75 sig_type=std_logic lab=B11}
C {lab_wire.sym} 1850 800 0 0 {name=l76 sig_type=std_logic lab=A12}
C {lab_wire.sym} 1850 1000 0 0 {name=l77 sig_type=std_logic lab=B12}
C {lab_wire.sym} 1590 800 0 0 {name=l78 sig_type=std_logic lab=A13}
C {lab_wire.sym} 1590 1000 0 0 {name=l79 sig_type=std_logic lab=B13}
C {lab_wire.sym} 1330 800 0 0 {name=l80 sig_type=std_logic lab=A14}
C {lab_wire.sym} 1330 1000 0 0 {name=l81 sig_type=std_logic lab=B14}
C {lab_wire.sym} 1070 800 0 0 {name=l82 sig_type=std_logic lab=A15}
C {lab_wire.sym} 1070 1000 0 0 {name=l83 sig_type=std_logic lab=B15}
C {lab_pin.sym} 4720 900 0 1 {name=l84 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4540 1200 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 1150 3 1 {name=l86 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 4600 1245 0 1 {name=l87 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4540 1320 0 0 {name=l88 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 4620 1320 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4600 1370 1 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 900 0 1 {name=l91 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4280 1200 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4340 1150 3 1 {name=l93 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 4340 1245 0 1 {name=l94 sig_type=std_logic lab=G2}
C {lab_pin.sym} 4280 1320 0 0 {name=l95 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 4360 1320 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 1370 1 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 900 0 1 {name=l98 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4020 1200 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 1150 3 1 {name=l100 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 4080 1245 0 1 {name=l101 sig_type=std_logic lab=G3}
C {lab_pin.sym} 4020 1320 0 0 {name=l102 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 4100 1320 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1400 0 0 {name=l104 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 4100 1400 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4080 1360 0 1 {name=l106 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 4080 1450 1 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3940 900 0 1 {name=l108 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3760 1200 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 1150 3 1 {name=l110 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 3820 1245 0 1 {name=l111 sig_type=std_logic lab=G4}
C {lab_pin.sym} 3760 1320 0 0 {name=l112 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 3840 1320 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 1370 1 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 900 0 1 {name=l115 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3500 1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3560 1150 3 1 {name=l117 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 3560 1245 0 1 {name=l118 sig_type=std_logic lab=G5}
C {lab_pin.sym} 3500 1320 0 0 {name=l119 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 3580 1320 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 1400 0 0 {name=l121 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 3580 1400 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3560 1360 0 1 {name=l123 sig_type=std_logic lab=N5_1}
C {lab_pin.sym} 3560 1450 1 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 900 0 1 {name=l125 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3240 1200 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 1150 3 1 {name=l127 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 3300 1245 0 1 {name=l128 sig_type=std_logic lab=G6}
C {lab_pin.sym} 3240 1320 0 0 {name=l129 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 3320 1320 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 1400 0 0 {name=l131 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 3320 1400 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3300 1360 0 1 {name=l133 sig_type=std_logic lab=N6_1}
C {lab_pin.sym} 3300 1450 1 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 900 0 1 {name=l135 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2980 1200 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3040 1150 3 1 {name=l137 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 3040 1245 0 1 {name=l138 sig_type=std_logic lab=G7}
C {lab_pin.sym} 2980 1320 0 0 {name=l139 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 3060 1320 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1400 0 0 {name=l141 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 3060 1400 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3040 1360 0 1 {name=l143 sig_type=std_logic lab=N7_1}
C {lab_pin.sym} 2980 1480 0 0 {name=l144 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 3060 1480 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3040 1440 0 1 {name=l146 sig_type=std_logic lab=N7_2}
C {lab_pin.sym} 3040 1530 1 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 900 0 1 {name=l148 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2720 1200 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1150 3 1 {name=l150 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 2780 1245 0 1 {name=l151 sig_type=std_logic lab=G8}
C {lab_pin.sym} 2720 1320 0 0 {name=l152 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 2800 1320 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1370 1 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 900 0 1 {name=l155 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2460 1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1150 3 1 {name=l157 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 2520 1245 0 1 {name=l158 sig_type=std_logic lab=G9}
C {lab_pin.sym} 2460 1320 0 0 {name=l159 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 2540 1320 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1400 0 0 {name=l161 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 2540 1400 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 1360 0 1 {name=l163 sig_type=std_logic lab=N9_1}
C {lab_pin.sym} 2520 1450 1 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 900 0 1 {name=l165 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2200 1200 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 1150 3 1 {name=l167 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 2260 1245 0 1 {name=l168 sig_type=std_logic lab=G10}
C {lab_pin.sym} 2200 1320 0 0 {name=l169 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 2280 1320 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1400 0 0 {name=l171 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 2280 1400 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2260 1360 0 1 {name=l173 sig_type=std_logic lab=N10_1}
C {lab_pin.sym} 2260 1450 1 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l175 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1940 1200 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1150 3 1 {name=l177 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 2000 1245 0 1 {name=l178 sig_type=std_logic lab=G11}
C {lab_pin.sym} 1940 1320 0 0 {name=l179 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 2020 1320 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1400 0 0 {name=l181 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 2020 1400 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2000 1360 0 1 {name=l183 sig_type=std_logic lab=N11_1}
C {lab_pin.sym} 1940 1480 0 0 {name=l184 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 2020 1480 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2000 1440 0 1 {name=l186 sig_type=std_logic lab=N11_2}
C {lab_pin.sym} 2000 1530 1 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 900 0 1 {name=l188 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1680 1200 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1150 3 1 {name=l190 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1740 1245 0 1 {name=l191 sig_type=std_logic lab=G12}
C {lab_pin.sym} 1680 1320 0 0 {name=l192 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 1760 1320 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1400 0 0 {name=l194 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 1760 1400 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1740 1360 0 1 {name=l196 sig_type=std_logic lab=N12_1}
C {lab_pin.sym} 1740 1450 1 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 900 0 1 {name=l198 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1420 1200 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1150 3 1 {name=l200 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1480 1245 0 1 {name=l201 sig_type=std_logic lab=G13}
C {lab_pin.sym} 1420 1320 0 0 {name=l202 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 1500 1320 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1400 0 0 {name=l204 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 1500 1400 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1480 1360 0 1 {name=l206 sig_type=std_logic lab=N13_1}
C {lab_pin.sym} 1420 1480 0 0 {name=l207 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 1500 1480 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1480 1440 0 1 {name=l209 sig_type=std_logic lab=N13_2}
C {lab_pin.sym} 1480 1530 1 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 900 0 1 {name=l211 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1160 1200 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1150 3 1 {name=l213 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1220 1245 0 1 {name=l214 sig_type=std_logic lab=G14}
C {lab_pin.sym} 1160 1320 0 0 {name=l215 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 1240 1320 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1400 0 0 {name=l217 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 1240 1400 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 1360 0 1 {name=l219 sig_type=std_logic lab=N14_1}
C {lab_pin.sym} 1160 1480 0 0 {name=l220 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 1240 1480 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 1440 0 1 {name=l222 sig_type=std_logic lab=N14_2}
C {lab_pin.sym} 1220 1530 1 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 900 0 1 {name=l224 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 900 1200 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1150 3 1 {name=l226 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 960 1245 0 1 {name=l227 sig_type=std_logic lab=G15}
C {lab_pin.sym} 900 1320 0 0 {name=l228 sig_type=std_logic lab=GAIN3}
C {lab_pin.sym} 980 1320 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1400 0 0 {name=l230 sig_type=std_logic lab=GAIN2}
C {lab_pin.sym} 980 1400 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 1360 0 1 {name=l232 sig_type=std_logic lab=N15_1}
C {lab_pin.sym} 900 1480 0 0 {name=l233 sig_type=std_logic lab=GAIN1}
C {lab_pin.sym} 980 1480 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 1440 0 1 {name=l235 sig_type=std_logic lab=N15_2}
C {lab_pin.sym} 900 1560 0 0 {name=l236 sig_type=std_logic lab=GAIN0}
C {lab_pin.sym} 980 1560 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 1520 0 1 {name=l238 sig_type=std_logic lab=N15_3}
C {lab_pin.sym} 960 1610 1 1 {name=l239 sig_type=std_logic lab=VSS}
