The first case in which calibration cannot succeed slowed the whole ring table to 0.7 of typical at N = 29. Band 7 then still counts 120.4 against 128, 7.6 counts from the target and inside the 16-count reach, so the loop locked and the case failed for a reason in the bench. The case now slows the ring to 0.55, where band 7 gives at most 2.49 GHz at VTUNE 0.8 V and counts 94.6.
