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
