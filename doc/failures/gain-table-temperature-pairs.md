The first temperature bench run at typical (`signoff sim signoff/pll.toml model_temp --corner typical` on commit 9422d04) found one case that cannot lock. Calibrated at −40 C, N = 29 keeps band 5 with a residual of 7 (2.735 GHz at v = 0.5 against 2.9 GHz), and the table gives code 7 for it. At 125 C band 5 runs at 2.691 GHz at v = 0.5 and 2.778 GHz at v = 0.7 with that code, so it cannot reach 2.9 GHz below v = 0.95. Even at −40 C the lock point would lie near 0.88.

The cause is the table's fill. tools/gain_table.tcl takes its cases from the three corners at their own temperatures, and no corner keeps band 5 at N = 29, so that cell copies the nearest chosen band at the same N. Band 4 and band 6 are both one step away, and band 4 comes first, which is the fast corner's pair with about 2.2 times the kappa of typical band 5 at a given code. Every other case of the typical run, in both directions, locked between v = 0.29 and 0.69 with 1.72 to 2.99 MHz.

The fix is to fill the cells that only a temperature end chooses from that end's own case, as the plan asks (the three corners, both temperature ends at each, and the crossings). The temperature bench prints the band, residual and lock point of every such case, but the generator does not read it yet, so the case stays a miss of temp_wide_in_lock and temp_lock_high.
