With the clock at 4.5 GHz at the slow corner the divider counted right (MO4 every 29 VCO periods) but DIV stayed high. The DIV flop sampled MO3 on the falling edge of O3, and MO3 rose only 0.18 ns before that edge, because it starts two VCO periods earlier and the cell 3 MO driver was slow into its 140 fF load (MO3 reached only 1.06 V). The flop now samples MO3 OR MO4, which is high from the start of MO4, so its input settles about seven VCO periods ahead of the edge that must find it high, and the MO driver of div23_tspc was doubled to 2/4 um. The same debug run (N = 29, 4.5 GHz, slow) then gave DIV every 6.445 ns, which is 29 periods.
