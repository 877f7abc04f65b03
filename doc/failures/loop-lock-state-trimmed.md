With the trimmed v2i in the loop (typical, N = 29, band 4, code 12, kappa about 0.28 /V), the loop bench failed at typical: no settling run started within 10 ps of 50 ps off its own settled skew in three runs (start errors -185, +130 and +153 ps). The two 25-period lock-state runs started REF at the model's first DIV edge and were still carrying the phase towards the in-lock skew at their end (318 and 446 ps, rising by 63 and 78 ps over their last five periods), so the drift of C3 that the bench interpolates held the fast transient, the weight came out as 2.1 (an extrapolation) and the lock state missed. The first settling run then settled at 814 ps, the second and third, started from the previous end state, drifted by about 4 ps a period for all of their 40 periods. The trimmed loop is slower than the first cut's (2.0 against 2.5 to 3.7 MHz in the model) and its in-lock skew is longer (0.87 to 0.97 ns in the lpf bench with R1 at 55 kOhm), so the skew takes about 55 periods to build up. The lock-state runs now take 60 periods. Run: `tclsh tools/bench.tcl loop typical build/run/loop-typical` on commit d4c4d76.
