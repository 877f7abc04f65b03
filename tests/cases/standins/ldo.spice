.subckt ldo EN VREF IB VREG VCC VSS
Rbias IB VSS 20k
Bout out VSS V=(V(EN)>0.6)*V(VREF)
Rout out VREG 10
Cout VREG VSS 2p
.ends
