In the first lpf the UP and DN switches met R1 at one node. In a scratch deck of those switches and R1 driven like the PFD (UPB one gate ahead of UP) at the typical corner, every reset overlap left about -3 fC on N1 at V1 = 0.5 V, and the overlap pulled N1 towards 0.19 V instead of VREG/2. The p switch opened one gate before the n switch, and for those 30 ps the n device alone discharged the node. The switches now reach R1 through their own rppd each (RU and RD, 29 kOhm in the final cell), which limits that current to a few tens of uA and sets the overlap level at VREG/2 by the resistor ratio. With 39 kOhm the same scratch deck put the zero of the overlap charge at 0.46 V, and the lpf bench at typical drifted by only drift_uv_per_period = -33 with the overlap alone.
