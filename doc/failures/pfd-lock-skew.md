The pfd bench placed its in-lock WIDE cases at the static offset of the overlap formula, tr (2v - 1)/(1 - v), which gives 0.52 ns at v = 0.7 with the measured tr of 0.389 ns at typical. The bench now finds the lock skew itself: with the preset off and C1 started at v x VREG, it bisects on the DIV delay until N1 ends the cycle where it started, so no net charge flows into C1 through R1 with the real filter as load. At typical this gives 0.943 ns at v = 0.7 and -0.650 ns at v = 0.3, so the formula was 424 ps short on the UP side. The formula assumes equal UP and DN switches and no charge but Vx/R1 times the pulse widths, and the two sides of the measured skew are not even mirror images, so the difference comes from the switches and the filter's parasitic charge. How much each contributes was not separated.

At the measured skew the in-lock WIDE case of WIN code 0 at v = 0.7 fails at typical (wide_inlock_fails = 1), because the code 0 delay line (line_code0_ns = 0.867) is shorter than the lock skew. Codes 1 to 3 clear it by 94 ps or more. The fix belongs to the lock window, either a longer code 0 line or a floor on the WIN code in the logic, and is not made here.
