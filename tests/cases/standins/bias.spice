.subckt bias EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC VSS
Bref VREF VSS V=(V(EN)>0.6)*1.0
* Each output falls off within 0.2 V of VCC, so an unused pin finds its level.
B0 VCC IB0 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB0)/0.2))
R0 VCC IB0 100meg
B1 VCC IB1 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB1)/0.2))
R1 VCC IB1 100meg
B2 VCC IB2 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB2)/0.2))
R2 VCC IB2 100meg
B3 VCC IB3 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB3)/0.2))
R3 VCC IB3 100meg
B4 VCC IB4 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB4)/0.2))
R4 VCC IB4 100meg
B5 VCC IB5 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB5)/0.2))
R5 VCC IB5 100meg
B6 VCC IB6 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB6)/0.2))
R6 VCC IB6 100meg
B7 VCC IB7 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB7)/0.2))
R7 VCC IB7 100meg
B8 VCC IB8 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB8)/0.2))
R8 VCC IB8 100meg
B9 VCC IB9 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB9)/0.2))
R9 VCC IB9 100meg
B10 VCC IB10 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB10)/0.2))
R10 VCC IB10 100meg
B11 VCC IB11 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB11)/0.2))
R11 VCC IB11 100meg
B12 VCC IB12 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB12)/0.2))
R12 VCC IB12 100meg
B13 VCC IB13 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB13)/0.2))
R13 VCC IB13 100meg
B14 VCC IB14 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB14)/0.2))
R14 VCC IB14 100meg
B15 VCC IB15 I=(V(EN)>0.6)*50u*min(1,max(0,V(VCC,IB15)/0.2))
R15 VCC IB15 100meg
.ends
