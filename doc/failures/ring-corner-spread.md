With rppd loads the ring ran 1.7 times faster at the fast corner than at the slow corner at a fixed band (prototype ring deck with v2i and buffers, bands 0 and 7). That spread would have left too little of the band range for coverage at both ends. The stage loads are now rhigh, whose negative temperature coefficient cancels most of its sheet spread between the hot slow corner and the cold fast corner, and the latch tails run at about five times the current density of their reference so that the latch current falls when hot. The ring bench now prints f_fixed_ghz = 2.33 at slow and 3.25 at fast, a ratio of 1.40.
