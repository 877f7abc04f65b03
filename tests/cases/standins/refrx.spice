.subckt refrx REFIN REF VDD VSS
Bslice raw VSS V=V(VDD)*(0.5+0.5*tanh(30*(V(REFIN)-V(VDD)/2)))
Rout raw REF 1k
Cout REF VSS 50f
.ends
