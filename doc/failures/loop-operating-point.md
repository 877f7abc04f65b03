With the divider netlists after 08:27 UTC, ngspice found no operating point for the whole IP at the typical corner: gmin, source and transient stepping all ended in NaN after about five minutes, while the IP with the divider replaced by its stand-in converged in 2 s and the divider alone, with its clock held apart, converged in 8 s. The ring rests balanced at its operating point, so the first CML divider cell sees no clock difference and the latch loop of the chain has no single solution to converge on. Starting from zero with ramped supplies did not help, because the bias and reference take 0.5 to 0.9 us to start. The loop bench now solves the two partial circuits first (the IP without its divider, and the divider alone with its clock held 0.35 V apart), writes their node voltages as .nodeset lines, and holds the divider clock apart by .ic while the whole IP's operating point is found. The .ic is released at t = 0, so the simulated circuit is the whole IP. With both measures the whole-IP operating point converged at typical (deck tranB in a scratch run, and the first search run of the loop bench). The .ic alone failed, and the .nodeset lines alone were not tried.

At the fast corner the divider-alone hint deck then failed too, with a NaN temperature in an npn13G2 on the first Newton pass. Skipping that pass (`set noopiter`, straight to gmin stepping) converged it in seconds, and so did a 1e12 ohm shunt on every node; the bench uses the first because it leaves the circuit unchanged.

Not fixed for every start: in a loop-bench run at typical on the final netlists (band 4), the first two search runs converged with the hints and gmin stepping first, but the third, with C3 started at 0.566 V, failed again with a NaN temperature in an npn13G2. The slow and fast runs found their lock voltages (0.5197 V and 0.5110 V). The loop bench stays out of the sign-off configuration until every corner completes.

The bench then picked one path per corner from a short probe, and a deck whose operating point failed stopped the run. Every whole-IP deck is now run again along the next path when its operating point fails (plain Newton first, gmin stepping first, and both with 100 gmin and source steps), and the path that served last is tried first on the next deck. At typical with the band and gain that the bench now chooses (band 4, gain 1, C3 at 0.560 V), the probe failed along the plain path and the first search run failed along all four of those paths. Holding every hinted node by .ic while the operating point is found, instead of offering it as .nodeset, leaves ngspice only the device-internal nodes to solve: the same deck then converged through dynamic gmin stepping in a scratch run of 0.2 ns. Those two paths (plain and gmin stepping first, with the held nodes) were added last, and a corner whose probe fails starts every deck with them. Their first version held the filter's nodes too. The hint deck solves a plain operating point, which ignores the .ic on C3, so it left C3 and its internal node at 0.70 V for the 0.56 V asked, and the first search run at typical ran with VTUNE at 0.628 V. The held hints now leave out every node of the filter, which each deck sets through its own .ic.
