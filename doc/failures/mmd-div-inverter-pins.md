In the first whole-divider run (mmd chain at N = 29, 2.9 GHz, typical) DIV rose once and then stayed high, while MO2, MO3 and MO4 had the right period. The inverter that makes the DIV flop clock was written with its pins in the wrong order, so sg13g2_inv_1 drove O3 from O3B instead of the reverse and the flop never saw a clock edge. The kit cell takes its output first (Y A VDD VSS), and the instance in spice/mmd.spice now follows that order. The same run then gave one DIV edge every 29 VCO periods.
