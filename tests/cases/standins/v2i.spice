.subckt v2i VTUNE GAIN3 GAIN2 GAIN1 GAIN0 IB ITUNE VREG VCC VDD VSS
Rbias IB VSS 20k
Rref VREG VSS 300k
Bout VCC ITUNE I=50u+min(max(50u*(1+(8*V(GAIN3,VSS)+4*V(GAIN2,VSS)+2*V(GAIN1,VSS)+V(GAIN0,VSS))/(15*V(VDD,VSS)))*(V(VTUNE,VSS)-V(VREG,VSS)/2),-50u),35u)
.ends
