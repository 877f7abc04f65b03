.subckt umber_pulse REFIN P3 P2 P1 P0 B2 B1 B0 GAIN3 GAIN2 GAIN1 GAIN0 WIN1 WIN0 EN PRESET PFDEN
+ CKIP CKIN CKQP CKQN REF DIV WIDE VCC VDD VSS

* REFERENCE AND PHASE DETECTOR
xrefrx REFIN REF VDD VSS refrx ; squares the reference input
xpfd REF DIV PFDEN WIN1 WIN0 UP UPB DN DNB WIDE VDD VSS pfd ; tristate PFD and lock window

* FILTER AND ITS SUPPLIES
xlpf UP UPB DN DNB R2ON R2ONB R3ON R3ONB PRESET VTUNE VREG VDD VSS lpf ; switched-resistor filter
xldo EN VREF IB0 VREG VCC VSS ldo ; 1.0 V rail for R1 and the v2i reference
xbias EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC VSS bias ; every IB pin and VREF

* OSCILLATOR
xv2i VTUNE GAIN3 GAIN2 GAIN1 GAIN0 IB1 ITUNE VREG VCC VDD VSS v2i ; its gate is part of C2
xring ITUNE IB2 B2 B1 B0 PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VCC VDD VSS ring ; four-stage CML ring
xbuf0 PH0P PH0N CKIP CKIN IB3 VCC VSS cmlbuf ; 0 degree output
xbuf1 PH1P PH1N CKDP CKDN IB4 VCC VSS cmlbuf ; divider clock
xbuf2 PH2P PH2N CKQP CKQN IB5 VCC VSS cmlbuf ; 90 degree output
xbuf3 PH3P PH3N SPAREP SPAREN IB6 VCC VSS cmlbuf ; dummy for equal stage loads

* DIVIDER AND FILTER PULSES
xmmd CKDP CKDN P3 P2 P1 P0 DIV MO2 MO3 MO4 IB7 IB8 IB9 IB10 IB11 VCC VDD VSS mmd ; moduli 16 to 31
xpulsegen MO2 MO3 MO4 R2ON R2ONB R3ON R3ONB VDD VSS pulsegen ; R2 and R3 gate pulses
.ends
