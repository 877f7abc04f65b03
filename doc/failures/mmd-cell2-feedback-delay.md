The mmd bench at the typical corner with a 5.0 GHz clock counted 28 instead of 29. The modulus feedback from cell 3 to cell 2 (cml2cmos clock, the falling-edge M flop of div23_tspc, cmos2cml) took 0.77 ns, about two periods of the cell 2 clock at that frequency, so the MI of cell 2 arrived as its latch closed, MO2 was lost and cell 1 never swallowed. A debug run at the slow corner and 4.0 GHz failed the same way with 1.0 ns in the loop (0.46 ns in cml2cmos, 0.37 ns in div23_tspc, 0.18 ns in cmos2cml). The M flop and the MO driver of div23_tspc were widened, which cut its share to 0.30 ns at slow, and the bench now clocks each corner about 5% above the ring's saturation frequency of that corner (3.6, 4.3 and 5.0 GHz) instead of 5.0 GHz everywhere. The margin at the slow corner stays small, because the loop still fails near 4 GHz there, so a shorter cml2cmos delay is the remaining fix.
