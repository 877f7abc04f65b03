In the first lpf the UP and DN switches met R1 at one node. In a scratch deck of those switches and R1 driven like the PFD (UPB one gate ahead of UP) at the typical corner, every reset overlap left about -3 fC on N1 at V1 = 0.5 V, and the overlap pulled N1 towards 0.19 V instead of VREG/2. The p switch opened one gate before the n switch, and for those 30 ps the 0.6u n device alone discharged the node. The switches now reach R1 through their own 39 kOhm rppd each (RU and RD), which limits that current to a few uA and sets the overlap level at VREG/2 by the resistor ratio. The same scratch deck then put the zero of the overlap charge at 0.46 V, and the lpf bench at typical now drifts by drift_uv_per_period = -23 with the overlap alone.
