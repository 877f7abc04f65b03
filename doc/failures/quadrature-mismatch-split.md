To split the quadrature error between device classes, a first copy of the netlists set `mm_ok=0` on every device of one class. The kit's mismatch expressions then skip that device's random draws, so every later device takes other numbers and the run is no longer paired with the product run. A shorted cap_cmim, which draws one number, placed after each switched device restored the stream for a MOS only when twelve were used (the MOS model holds three branches of four draws), and for none of the counts tried behind an npn13G2 (0 to 6) or an rppd (0 to 16). The copies now place after each switched npn13G2 or resistor a copy of the device with every terminal on VSS, and twelve shorted cap_cmim devices after each MOS. An operating point of sample 1 then gave the same area factor, resistor draws and threshold shift on every kept device as the product netlist. A first set of copies with a device twin for every MOS took about 50 s a sample against 25 s for the product netlist on the same loaded machine, so the MOS, the most numerous class, get the cheaper twins.
