The first cmos2cml hung its sg13_hv_nmos pair on an npn tail. In the cmos2cml bench at the typical corner the output swung 0.32 V instead of 0.4 V, because the thick-oxide pair needs about 0.95 V of gate drive at 0.3 mA and left the tail collector at 0.24 V, deep in saturation. The tail is now an sg13_lv_nmos mirror with low overdrive, which stays in saturation down to about 0.1 V, and the IB pin is lifted by a 10 k rppd so that it stays above 0.7 V. The bench then printed swing_v = 0.36 V at typical.
