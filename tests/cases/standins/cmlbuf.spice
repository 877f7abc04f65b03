.subckt cmlbuf INP INN OUTP OUTN IB VCC VSS
Rbias IB VSS 20k
Bp drivep VSS V=V(VCC)-0.25+0.18*tanh(8*(V(INP)-V(INN)))
Bn driven VSS V=V(VCC)-0.25-0.18*tanh(8*(V(INP)-V(INN)))
Rp drivep OUTP 100
Rn driven OUTN 100
.ends
