The first cml2cmos put the npn pair on diode-connected sg13_hv_pmos loads and mirrored the collector currents into rppd loads in the VDD domain. In the cml2cmos bench at the typical corner it delayed the 1.1 GHz clock by 400 ps. The thick-oxide PMOS needed 1.7 V of gate drive for 0.2 mA, so the diodes pulled the collectors down to 0.8 V and the pair saturated, and the mirror turned off slowly. The converter now follows the input down two Vbe (the second follower on VDD), steers the tail with an sg13_hv_pmos pair straight into the rppd loads, and aligns the two first inverters with a weak cross-coupled pair. The same bench then gave 9.6 ps of width error on a 0.5 ns pulse, with a delay near 340 ps that comes mostly from the kit's slow thin-oxide inverters (FO4 about 75 ps at typical).
