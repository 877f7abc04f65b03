At the slow corner the fastest band tuned only 26% over VTUNE 0.2 to 0.8 V (ring bench, slow, f_b7_v20_ghz = 2.43 and f_b7_v80_ghz = 3.07), against 30% needed for the lock point to stay inside 0.3 to 0.7 V. The v2i gain and the latch's grip on the delay both fall when hot. The v2i pair tail now carries 40 uA over a 27 uA floor instead of 35 uA over 30 uA, and the latch tails run at six times ITUNE instead of four. The ring bench at slow now gives 29.5 to 35.5% over the eight bands (band 7 from 2.55 to 3.31 GHz), so band 7 is still half a percent short there, while the lock points read from the same table stay between v = 0.41 and 0.58 for N = 24 to 29.
