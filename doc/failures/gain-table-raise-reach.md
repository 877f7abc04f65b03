The first gain table for the trimmed v2i gave typical, N = 27 only 1.33 MHz in the model bench (code 9, lock point 0.725 V), with every other case of the three corners between 1.55 and 2.14 MHz. Two things met there. The generator kept each N's band by the nearest band centre, while the logic and the model bench keep the band of the search rule, so N = 27 at typical fell in band 3 (residual 6), a pair that no case of the generator had chosen and that copied band 2's code from the fast corner. And a residual of 6 at kappa near 0.3 /V moves the lock point about 0.16 V from mid-rail, which costs about 0.7 of the PFD gain and asks for four to five codes more, while the logic raises the table's code by two at most. The generator now keeps bands by tools/band_rule.tcl, adds the model bench's own band and residual as a case where it differs, and sets a pair's base code no lower than two below the best code of each case that chooses it, so that the two raises reach that case. Runs: `tclsh tools/bench.tcl model CORNER build/run/model-CORNER` at the three corners on commit 7fbcfd8 with the first table, then the same with the table of commit 8a602b2.
