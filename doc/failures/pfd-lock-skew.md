The pfd bench placed its in-lock WIDE cases at the static offset of the overlap formula, tr (2v - 1)/(1 - v), which gives 0.52 ns at v = 0.7 with the measured tr of 0.389 ns at typical. A bench that finds the lock skew itself (preset off, C1 started at v x VREG, bisection on the DIV delay until N1 ends the cycle where it started, so no net charge flows into C1 through R1 with the real filter as load) gave 0.943 ns at v = 0.7 and -0.650 ns at v = 0.3 at typical, so the formula is 424 ps short on the UP side. The formula assumes equal UP and DN switches and no charge but Vx/R1 times the pulse widths, and the two sides of the measured skew are not mirror images, so the difference comes from the switches and the filter's parasitic charge. How much each contributes was not separated.

## Window against the in-lock pulse

The pfd bench now measures the lock skew at v = 0.7 and 0.3 in the same run, runs eight cycles at that skew with C1 held at the same voltage (two at each WIN code), and places the in-lock cases of its main run there too. On the first cut's delay line (two dlygate4sd3 cells for code 0 and a dlygate4sd2 for each further code) the bench of commit 917dd59 gave:

| | Typical | Slow | Fast |
|---|---|---|---|
| lock skew at v = 0.7 / 0.3, ns | 0.947 / -0.643 | 1.170 / -0.877 | 0.748 / -0.584 |
| in-lock UP pulse at 0.7 / DN pulse at 0.3, ns | 1.327 / 1.040 | 1.703 / 1.427 | 1.025 / 0.862 |
| W at codes 0 to 3, ns | 1.25, 1.42, 1.60, 1.77 | 1.80, 2.04, 2.29, 2.52 | 0.92, 1.04, 1.17, 1.30 |
| wide_inlock_fails | 3 | 0 | 6 |

Code 0 fired WIDE in lock at typical (87 ps short) and at fast (119 ps short), and code 1 cleared the fast skew by 9 ps only. The line scales with the corner faster than the skew does (fast over typical 0.73 for the line, 0.79 for the skew), so fast sets the base delay. Slow has the most room.

We lengthened the base by a dlygate4sd2 and one buf_1, and made each code step a buf_1, the shortest two-stage kit cell, so that the codes stay close to the architecture's 1.6 ns at typical. With the in-lock cases at the measured skew, the pfd bench (`signoff sim signoff/pll.toml pfd --corner CORNER` on commit 917dd59) gives:

| | Typical | Slow | Fast |
|---|---|---|---|
| W at codes 0 to 3, ns | 1.468, 1.531, 1.601, 1.655 | 2.103, 2.189, 2.286, 2.360 | 1.079, 1.124, 1.175, 1.214 |
| least margin of the window over the lock skew, ps | 132 | 391 | 45 |
| wide_inlock_fails, wide_miss_fails, en_low_fails | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

Codes 2 and 3 end 1 and 55 ps above 1.6 ns at typical (the first cut's code 3 ended 166 ps above it). Code 0 must clear the fast skew, which puts it near 1.47 ns at typical, and three steps of about 62 ps follow, so the four codes cannot all fit under 1.6 ns with kit cells. The margin at fast is the smallest, and the lock skew there sets how short code 0 can be made.
