** a filter cell reduced to the R3 branch, for the node lookup of the reff bench
.subckt lpf UP UPB DN DNB P2 P2B P3 P3B PRESET VTUNE VREG VDD VSS
XR3 VTUNE N3A VSS rppd w=1e-6 l=14e-6 m=1 b=0
XM3N N3A P3 N3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XC3 N3 VSS cap_cmim w=44.7e-6 l=44.7e-6 m=4
.ends
