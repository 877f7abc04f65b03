.subckt ring ITUNE IB B2 B1 B0 PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VCC VDD VSS
Rbias IB VSS 20k
Rtune ITUNE VSS 10k
Bfreq freq VSS V=2.0e9*pow(1.06,4*(V(B2)>0.6)+2*(V(B1)>0.6)+(V(B0)>0.6))*(1+0.5*(V(ITUNE,VSS)-0.5))

* Phase in cycles. The node is held at zero for the operating point and integrates from the first step.
Bphase VSS phase I=(time>0) ? V(freq)*1n : -V(phase)
Cphase phase VSS 1n

Bp0 PH0P VSS V=V(VCC)-0.25+0.15*tanh(3*sin(2*pi*V(phase)))
Bn0 PH0N VSS V=V(VCC)-0.25-0.15*tanh(3*sin(2*pi*V(phase)))
Bp1 PH1P VSS V=V(VCC)-0.25+0.15*tanh(3*sin(2*pi*V(phase)-pi/4))
Bn1 PH1N VSS V=V(VCC)-0.25-0.15*tanh(3*sin(2*pi*V(phase)-pi/4))
Bp2 PH2P VSS V=V(VCC)-0.25+0.15*tanh(3*sin(2*pi*V(phase)-pi/2))
Bn2 PH2N VSS V=V(VCC)-0.25-0.15*tanh(3*sin(2*pi*V(phase)-pi/2))
Bp3 PH3P VSS V=V(VCC)-0.25+0.15*tanh(3*sin(2*pi*V(phase)-3*pi/4))
Bn3 PH3N VSS V=V(VCC)-0.25-0.15*tanh(3*sin(2*pi*V(phase)-3*pi/4))
.ends
