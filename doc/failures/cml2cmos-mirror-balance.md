To shorten the cell 3 clock path, the NMOS mirrors of the cml2cmos comparator were widened from 1 to 2 um, so that z sees the full pair current. With the pull-up still 15% wider than its PMOS diode, the falling output came up to 48 ps ahead of the rising one, and the cml2cmos bench gave -52 ps of width error at the slow and cold crossing against the row's 40 ps. At 40% wider it gave +36 ps at the crossing of slow passives with fast MOS. At 30% wider (2.6 um) the width error is -14.5 to +21.2 ps over the three corners and the four crossings, and the falling delay, the edge that clocks the M flop of cell 3, is 65 to 83 ps shorter than before at the three corners and at the two crossings where the divider miscounted.
