The loop bench cannot yet start the whole IP on transistors. With the block netlists of 08:27 to 08:33 UTC the operating point of the loop deck failed in gmin, source and transient stepping in every start configuration tried (typical), and a deck of spice/mmd.spice alone with a static clock and 50 uA on each IB pin fails the same way. The same deck converges with the divider replaced by its stand-in in tests/cases/standins, and a loop deck with the netlists of 08:17 UTC converged too, so the trigger lies in the divider chain as it changed after 08:17. Two ways round it failed: starting from zero with ramped supplies, as the divider's own bench does, left VREF near 0 V and the ring still at the end of a 30 ns run, and a uic start from the operating point of the IP with the divider cut out stopped at the first time point in an npn of the bias block. Not fixed. Until the divider has an operating point that ngspice finds, the loop bench runs the whole IP only with the stand-in divider (`--standins mmd`).
