With R1 fixed at 110 kOhm for UP and for DN, chosen so that the mid gain code gives about 1/1.8 of the old code-0 loop gain, the lpf bench at typical gives an in-lock skew of 1.58 ns at VTUNE = 0.7 V and 1.87 ns at 0.3 V, against a lock window W of 0.5 to 1.6 ns, so WIDE would fire in lock at every WIN code but the longest. The overlap alone accounts for about 0.47 ns at 0.7 V. The rest is the charge that each resistor's switch end and the switch drain hold after the overlap (end_charge_v70_fc = -1.48), which grows with the resistor's length while the UP current that must cancel it falls with it. The same bench with R1 at 55 kOhm gives 0.87 and 0.97 ns, and end charges of -0.63 and +0.66 fC, at twice the transfer per pulse (12.8 against 6.4 mV per ns of UP). Not mended: a shorter R1 needs a v2i range about half as high to keep the loop gain, which also doubles its linear range, but the range of 0.36 to 1.15 times the old transconductance is the one asked of it.
