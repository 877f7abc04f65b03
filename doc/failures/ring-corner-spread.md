With rppd loads the ring ran about 1.7 times faster at the fast corner than at the slow corner at a fixed band. A version with rhigh loads, whose negative temperature coefficient offsets the hot slow corner, and with latch tails run denser than their reference, cut that ratio to 1.40 at the three corners (ring bench, f_fixed_ghz 2.33 at slow and 3.25 at fast). It failed badly at the crossings, because both tricks lean on the slow corner being hot: the ring bench printed f_high_ghz = 2.34 with slow devices at -40 C and f_low_ghz = 3.03 with fast devices at 125 C and 2.375 V. The loads are rppd again, the latch tails run at the current density of their reference, and the v2i resistors are rppd, so the ring is fastest cold and slowest hot within a process corner and the three corners bound the crossings. The band range was widened instead (10 fF bank unit, 14 fF fixed load, latch tails at six times ITUNE). The ring bench now prints f_fixed_ghz = 2.13 at slow and 3.65 at fast (a ratio of 1.71), and at the crossings f_low_ghz stays at or below 2.02 and f_high_ghz at or above 4.04.
