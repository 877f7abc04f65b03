At the slow corner the fastest band tuned only 26% over VTUNE 0.2 to 0.8 V (ring bench, slow, f_b7_v20_ghz = 2.43 and f_b7_v80_ghz = 3.07), against 30% needed for the lock point to stay inside 0.3 to 0.7 V. Two things were short when hot: the v2i gain, whose rppd degeneration and midpoint resistor both grow at that corner, and the latch current, which the ring lowers on purpose at high temperature. The v2i degeneration and midpoint resistors are now rhigh, which hardly moves between the typical and slow corners, the pair tail carries 40 uA over a 27 uA floor, and the latch tails run at about 5.5 times ITUNE. The ring bench at slow then gave f_b7_v20_ghz = 2.50 and f_b7_v80_ghz = 3.31, 32% of tuning, and every band tunes 32 to 35% there.
