The band search can keep band 2 without ever counting it for 128 cycles. When band 4 and band 2 both count fast in their 64-cycle windows, band 1 counts fast in the third window but lies further from the target than band 2's doubled count, and band 0 in the fourth window is further still, the kept band is band 2 from a 64-cycle window. No window recounts it, so the residual comes from the kept count that is left over from reset (0) or from an earlier search. From reset the residual is then 128, and error is raised although band 2 may be within two counts of the target.

The comparison of tools/band_rule.tcl with ctrl in Icarus (tests/logic/band_rule_test.tcl, case no_full_count: bands 0 to 2 at 120, 131 and 130 counts, band 4 at 170) shows it: ctrl keeps band 2 with error set. It needs band 1 and band 2 within about two counts (1.5%) of each other while both are fast, and the measured bands are about 8% apart, so none of the recorded ring tables reaches it.

Not mended. A recount of the kept band, as in the third window's other branch, when band 0 does not win the fourth window would need a fifth window. The band rule mirrors the logic as it is and returns count 0 there.
