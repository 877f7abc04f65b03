The first cml2cmos put the npn pair on diode-connected sg13_hv_pmos loads and mirrored the collector currents into rppd loads in the VDD domain. In the cml2cmos bench at the typical corner it delayed the 1.1 GHz clock by 400 ps. The thick-oxide PMOS needed 1.7 V of gate drive for 0.2 mA, so the diodes pulled the collectors down to 0.8 V and the pair saturated, and the mirrors turned off slowly. The input is now followed down two Vbe (the second follower on VDD) and an sg13_hv_pmos pair steers the tail straight down into the VDD domain, so no npn collector sits on a PMOS diode.
