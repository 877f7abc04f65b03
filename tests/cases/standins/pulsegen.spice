.subckt pulsegen MO2 MO3 MO4 P2 P2B P3 P3B VDD VSS
Bgate2 g2 VSS V=V(VDD)*(V(MO4)>V(VDD)/2)*(V(MO3)<V(VDD)/2)
Bgate3 g3 VSS V=V(VDD)*(V(MO2)>V(VDD)/2)
Bgate2b g2b VSS V=V(VDD)-V(g2)
Bgate3b g3b VSS V=V(VDD)-V(g3)
R2 g2 P2 1k
R2b g2b P2B 1k
R3 g3 P3 1k
R3b g3b P3B 1k
C2 P2 VSS 20f
C2b P2B VSS 20f
C3 P3 VSS 20f
C3b P3B VSS 20f
.ends
