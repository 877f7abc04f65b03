.subckt lpf UP UPB DN DNB P2 P2B P3 P3B PRESET VTUNE VREG VDD VSS
Sup VREG U UP VSS switch
Sdn D VSS DN VSS switch
RU U N1 55k
RD D N1 55k
C1 N1 VSS 0.1p
S2 N1 sw2 P2 VSS switch
R2 sw2 VTUNE 20k
C2 VTUNE VSS 0.3p
R3 VTUNE N3A 4.1k
S3 N3A N3 P3 VSS switch
C3 N3 VSS 12p
Bhalf half VSS V=V(VREG)/2
Sp1 N1 half PRESET VSS switch
Sp2 VTUNE half PRESET VSS switch
Sp3 N3 half PRESET VSS switch
.model switch sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)
.ends
