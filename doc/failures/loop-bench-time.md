The loop bench did not finish inside its 90 minutes at slow in two whole CI runs: on commit aa2d3bf, which carried the model fit run, and in the CI run of commit 937207f without it. Both runs failed on that time-out alone. The bench's own CPU was about 75 minutes on its critical path at slow (band deck, hints, search, fit, lock-state runs, alignment and the transistor pair), and beside the other benches and the drawn ring's checks every phase took 1.3 to 1.9 times its CPU time in wall time. The CI run of aa2d3bf started the slow transistor pair 60 minutes in.

Every whole-IP run was limited to 100 points a VCO cycle, so its step was the step limit throughout (35,136 points for the 120 ns of a transistor run at typical, CI run of commit edab5c0).

## Attempts

1. 50 points a VCO cycle in every run (branch speed, first commit, all three corners side by side outside the sign-off command). The search runs took more CPU than at 100 points (typical 864 s, fast 1078 s, against 462 and 496 s in the CI run of aa2d3bf), and at slow the search stopped on "Too many iterations without convergence" after its first level and lost its levels, so the runs were stopped.
2. One 40 ns stretch of the typical transistor run of that CI run, from its own operating point, at 133, 100, 75 and 60 points a VCO cycle: 589, 485, 400 and 342 s of CPU, no rejected points. At 60 points every DIV, UP and DN edge lay within 1.6 ps of the 100-point run and VTUNE within 13 uV. Ten periods of the slow lock-state deck at 50 and 25 points took 203 and 111 s, with the skew 1.6 ps and VTUNE 40 uV apart.
3. The whole-IP runs at 60 points, the settling run at 50 and the lock-state runs at 25 (commit e20f007), all three corners side by side outside the sign-off command with two other simulations beside them. CPU in seconds:

| Phase | Typical | Slow | Fast |
|---|---|---|---|
| band deck and slope | 219.6 | 226.9 | 284.6 |
| operating-point hints | 232.2 | 148.5 | 18.4 |
| search | 340.9 | 682.1 (5 levels) | 359.3 |
| fit run | 336.3 | 389.4 | 345.9 |
| lock-state runs (two, side by side) | 586.1 | 571.7 | 570.3 |
| alignment run | 248.7 | 355.1 | 236.5 |
| transistor runs (two, side by side) | 1049.5, 1052.4 | 1088.9, 1101.9 | 1338.5, 1316.9 |
| settling run (beside them) | 841.3 | 820.8 | 803.4 |

The critical path at slow is now 53 minutes of CPU, against 75 for the same bench at 100 points (commit ce83fbf, outside the sign-off command), and the bench's whole CPU 90 minutes against 144. The slow bench took 64 minutes of wall time in that run, with eleven to twelve simulations on the eight cores. Every loop row held, and the start errors and step errors improved (see the note on the lock skew).

## One open-loop run

With that bench the loop bench's longest path was 52, 63 and 54 minutes of CPU at typical, slow and fast in the CI run of bcfe3f3, and CI as a whole took 111 of its 120 minutes. The whole-IP search, the fit run and the alignment run are now one open-loop whole-IP run at the voltage that the band deck and its slope give, with C3 holding VTUNE. It gives the DIV period there, the first DIV edge, the receiver delay and the divider's edges for the fit, and one step along the fitted tuning law corrects the voltage. The eight bands run as two decks side by side beside the divider's operating point, the kept band 0.1 V above and below VREG/2 beside the IP's operating point, and the probe run is gone. The two transistor runs start from the open-loop run's own operating point held by .ic. The bench prints the CPU time of every run (`cpu_*_s`) and of its longest path (`cpu_path_s`, the sum over its stages of the longest run or chain of runs in each).

The loop bench at typical on commit 307507c (tools/bench.tcl outside the sign-off command, beside the simulations of other work on the eight cores), in seconds of CPU:

| Stage | Runs | Typical |
|---|---|---|
| band decks and divider hint | bands_low, bands_high, hint_divider | 58.8, 62.7, 12.4 |
| slope deck and IP hint | slope, hint_ip | 16.0, 3.5 |
| open-loop run | open | 211.8 |
| lock-state runs | lock_high, lock_low | 206.7, 205.2 |
| transistor pair beside the settling runs | loop_plus, loop_minus; settle, settle2 | 767.9, 747.1; 552.3 + 522.7 |
| longest path | | 1572.1 |

The transistor runs took 747 to 768 s against 1050 s, because their operating point starts from the open-loop run's. At typical the first settling run started 13.1 ps outside its window, so the second ran after it and that chain set the last stage.

The loop bench at slow on commit a869728 (tools/bench.tcl outside the sign-off command, with fewer simulations beside it than the typical run above) took 39.6, 41.3 and 6.9 s for the band decks and the divider hint, 11.7, 12.1 and 3.9 s for the two slope decks and the IP hint, 128.9 s for the open-loop run, 136.1 and 119.2 s for the lock-state runs, and 466.2, 466.1 and 330.7 s for the pair and the settling run: a longest path of 784.5 s. The load on the machine moves these times a good deal (the earlier pair took 1050 to 1089 s outside the sign-off command and 1077 to 1390 s in the CI run of bcfe3f3), so the longest path still has to be read in a whole CI run against its 35 minutes. At typical on the same commit the runs took 37.5, 38.7 and 6.8 s, then 9.9, 11.0 and 2.1 s, 113.0 s, 115.6 and 121.3 s, and 447.7 and 427.5 s for the pair beside 333.5 and 313.3 s for two settling runs one after the other, so the second settling run set the last stage and the longest path was 930.8 s.

