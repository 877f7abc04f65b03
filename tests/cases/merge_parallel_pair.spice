* pair, in the form of an extraction by Magic
.subckt pair IN BIAS OUT VCC VSS
X0 OUT IN s VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.0p ps=6u w=4u l=0.45u pre_layout=0
X1 s IN OUT VSS sg13_hv_nmos ad=1.0p pd=6u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X2 OUT IN s VSS sg13_hv_nmos ad=2p pd=9u as=1.2p ps=7u w=4u l=0.45u pre_layout=0
X3 OUT IN s VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.0p ps=6u w=4u l=0.45u pre_layout=0 m=2
X4 OUT IN s VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.0p ps=6u w=4u l=0.9u pre_layout=0
X5 s BIAS VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X6 OUT VSS cap_cmim l=2.55u w=2.55u
X7 OUT VSS cap_cmim l=2.55e-6 w=2.55u
X8 VSS OUT cap_cmim l=2.55u w=2.55u
X9 VCC OUT VSS rppd l=3.1u w=2u b=0
X10 VCC OUT VSS rppd l=3.1u
+ w=2u b=0
XQ1 VCC BIAS e VSS npn13g2 nx=1
XQ2 VCC BIAS e VSS npn13g2 nx=1
X11 e VSS VSS rppd l=5u w=1u b=0
Cw0 OUT VSS 1.5e-15
Cw1 VSS OUT 0.5f
Cw2 IN s 2.5e-17
Cw3 IN net_1 4e-18
Cw4 OUT net_2 3f
Cw5 net_2 IN 1f
Cw6 net_2 VSS 2f
Cw7 OUT net_3 1f
Cw8 net_3 net_4 1f
Cw9 net_4 VSS 1f
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
Rfloat2 net_3 0 1e15
Rfloat3 net_4 0 1e15
Rfloat4 BIAS 0 1e15
.ends pair
