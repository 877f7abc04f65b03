With the divider netlists after 08:27 UTC, ngspice found no operating point for the whole IP at the typical corner: gmin, source and transient stepping all ended in NaN after about five minutes, while the IP with the divider replaced by its stand-in converged in 2 s and the divider alone, with its clock held apart, converged in 8 s. The ring rests balanced at its operating point, so the first CML divider cell sees no clock difference and the latch loop of the chain has no single solution to converge on. Starting from zero with ramped supplies did not help, because the bias and reference take 0.5 to 0.9 us to start. The loop bench now solves the two partial circuits first (the IP without its divider, and the divider alone with its clock held 0.35 V apart), writes their node voltages as .nodeset lines, and holds the divider clock apart by .ic while the whole IP's operating point is found. The .ic is released at t = 0, so the simulated circuit is the whole IP. With both measures the whole-IP operating point converged at typical (deck tranB in a scratch run, and the first search run of the loop bench). The .ic alone failed, and the .nodeset lines alone were not tried.

At the fast corner the divider-alone hint deck then failed too, with a NaN temperature in an npn13G2 on the first Newton pass. Skipping that pass (`set noopiter`, straight to gmin stepping) converged it in seconds, and so did a 1e12 ohm shunt on every node; the bench uses the first because it leaves the circuit unchanged.

Not fixed for every start: in a loop-bench run at typical on the final netlists (band 4), the first two search runs converged with the hints and gmin stepping first, but the third, with C3 started at 0.566 V, failed again with a NaN temperature in an npn13G2. The slow and fast runs found their lock voltages (0.5197 V and 0.5110 V). The loop bench stays out of the sign-off configuration until every corner completes.

The bench then picked one path per corner from a short probe, and a deck whose operating point failed stopped the run. Every whole-IP deck is now run again along the next path when its operating point fails (plain Newton first, gmin stepping first, and both with 100 gmin and source steps), and the path that served last is tried first on the next deck. At typical with the band and gain that the bench now chooses (band 4, gain 1, C3 at 0.560 V), the probe failed along the plain path and the first search run failed along all four of those paths. Holding every hinted node by .ic while the operating point is found, instead of offering it as .nodeset, leaves ngspice only the device-internal nodes to solve: the same deck then converged through dynamic gmin stepping in a scratch run of 0.2 ns. Those two paths (plain and gmin stepping first, with the held nodes) were added last, and a corner whose probe fails starts every deck with them. Their first version held the filter's nodes too. The hint deck solves a plain operating point, which ignores the .ic on C3, so it left C3 and its internal node at 0.70 V for the 0.56 V asked, and the first search run at typical ran with VTUNE at 0.628 V. The held hints now leave out every node of the filter, which each deck sets through its own .ic.

The whole-IP decks are now plain files (benches/loop_open.sp and benches/loop_pair.sp around benches/loop_ip.spice), and a path is a few lines of the run's parameter file. Four paths are kept, the ones that converged before: the partial solutions held by .ic with the plain Newton pass first or straight to gmin stepping, and the same solutions offered as .nodeset lines, both ways. The probe run and the paths with 100 gmin and source steps are gone. The open-loop run writes its own operating point at its first time point (open_op.raw), and both transistor runs hold every node of it but the filter's, the v2i's and the divider clock by .ic, with the four paths behind (see the note on the open-loop run's VTUNE for the v2i). The bench fails when every path fails, and the time of failed attempts is counted in the run's own. A supply ramp from zero is no way out, because the bias and reference take 0.5 to 0.9 us to start. Every whole-IP deck also includes benches/loop_divider_state.spice, empty so far, for .nodeset or .ic lines that fix the divider's latch states, and the divider's hint deck names its nodes as the whole IP does (xdut.xmmd) so that the same file serves both. At typical on commit 307507c the open-loop run converged along the first path (ngspice went on to dynamic gmin stepping by itself) and both transistor runs along the open-loop run's point. At slow (band 7, gain 6) the open-loop run's operating point converged along every one of the four paths, but each time its transient stopped on the first time step ("Timestep too small; initial timepoint", an npn13G2 of the divider's first cell), and the bench stopped. The deck paused the transient at 1e-15 s to write its operating point, which forced a first step far below the usual one. The same deck without that pause went on past its first steps (a scratch run), and the pause now comes after the largest step, 1/60 of a VCO cycle. A run whose transient cannot leave its operating point also counts as a failed path now.

The plain divider hint deck met the same order dependence that keeps the wired schematics out. Written first with the divider in a wrapper subcircuit named as in the whole IP, and then flat with its sources after the divider, it found no operating point at fast (NaN and "Timestep too small" on an npn13G2 of the divider's first cell, commit a869728). With its devices in the order of the bench's first divider deck (supplies, clock, modulus bits, bias currents, divider) the same deck converged at once (scratch run, fast). The deck keeps that order, and its node names are mapped to the whole IP's by the bench, so the include for the divider's latch states goes into the whole-IP decks only.
