With the trimmed v2i in the loop (typical, N = 29, band 4, code 12, kappa about 0.28 /V), the loop bench failed at typical: no settling run started within 10 ps of 50 ps off its own settled skew in three runs (start errors -185, +130 and +153 ps). The two 25-period lock-state runs started REF at the model's first DIV edge and were still carrying the phase towards the in-lock skew at their end (318 and 446 ps, rising by 63 and 78 ps over their last five periods), so the drift of C3 that the bench interpolates held the fast transient, the weight came out as 2.1 (an extrapolation) and the lock state missed. The first settling run then settled at 814 ps, the second and third, started from the previous end state, drifted by about 4 ps a period for all of their 40 periods. The trimmed loop is slower than the first cut's (2.0 against 2.5 to 3.7 MHz in the model) and its in-lock skew is longer (0.87 to 0.97 ns in the lpf bench with R1 at 55 kOhm), so the skew takes about 55 periods to build up. The lock-state runs now take 60 periods. Run: `tclsh tools/bench.tcl loop typical build/run/loop-typical` on commit d4c4d76.

With 60-period lock-state runs (commit 4b39b94, same command) the C3 drift of the two runs had opposite signs (-57 and +134 uV), the weight came out as 0.30 and the first settling run started 13.9 ps off its own settled skew of 612 ps, but the bench still failed after three runs (start errors 13.9, 70.1 and 70.2 ps). The settling runs do not settle in 40 periods: a +50 ps start decays with a time constant of about 20 periods, under a lock skew that itself drifts down by about 20 ps a run (612, 592 and 572 ps), and the third run gives lock_ppm 74.9 and tie_pp_ps 7.85 against 6. The transistor pair of the same run corrects 34.7% of its 100 ps difference in ten periods, against 73.7% with the first cut's gain code 0 (CI run of commit 569a4b2), while the model bench gives 2.04 MHz at this N, band and code. So the transistor loop at code 12 is slower than the per-period model says, by about two. Not mended: a higher code at typical, and a model fit taken at the in-lock skew (about 0.6 ns here, where the filter deck kicks about zero skew), are the next things to try.

With R1 at 42 kOhm (commit cb75829, 1.35 times the loop gain at every code) the same bench at typical passed with the 60-period lock-state runs: the lock-state runs levelled off (547 ps at the end of the low one), the third settling run started 58.6 ps off its settled skew, lock_ppm 31.4, tie_pp_ps 3.67, and the pair corrected 44.0% in ten periods. The bench at slow and fast on commit 4eac404 (gain table aimed at 2.5 MHz on this filter) passed as well.
