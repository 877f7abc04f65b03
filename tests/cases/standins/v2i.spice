.subckt v2i VTUNE IB ITUNE VCC VSS
Rbias IB VSS 20k
Bout VCC ITUNE I=100u*min(max(V(VTUNE,VSS),0),0.85)
.ends
