The compensating current of the new v2i is the VBE of an npn over an rppd, less a fixed sink. With the trim and compensation in place, a scratch deck of the ring at band 4 and VTUNE = 0.5 V gave a drift from -40 to 125 C of -0.47% at typical, -2.67% at slow and +2.01% at fast, against -0.74, -1.82 and +0.18% for the old v2i, whose reference came from a ratio of rppd. The old v2i's centre current fell by 8.6, 9.2 and 9.9 uA over the range at slow, typical and fast, and the new one by 8.3, 9.6 and 11.1 uA, because the rppd corner scales the VBE/R current by 1/R while the ring needs slightly more current swing at slow than at fast. Taking the sink from the same VBE/R reference instead of IB removed the corner spread of the swing's share but gave too little swing (7.8 uA at typical). The design keeps the fixed sink, with the swing set to balance slow against fast. Not mended: a swing that is independent of the resistor corner needs a current of the form IB times VBE over a resistor-derived voltage, for example from a translinear loop. The v2i bench at the loop's own bands shows a larger effect of the ring itself, which the note "Gain trim in the v2i" describes under Open points.
