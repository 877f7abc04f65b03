With rppd loads the ring ran 1.7 times faster at the fast corner than at the slow corner at a fixed band (prototype ring deck with v2i and buffers, bands 0 and 7). That spread would have left too little of the band range for coverage at both ends. The stage loads are now rhigh, whose negative temperature coefficient cancels most of its sheet spread between the hot slow corner and the cold fast corner, and the latch tails run at five times the current density of their reference so that the latch current falls when hot. The ring bench now gives f_fixed_ghz of 2.21 GHz at slow and 3.15 GHz at fast, a ratio of 1.42.
