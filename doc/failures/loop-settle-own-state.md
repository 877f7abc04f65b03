The loop bench first took the lock state from its settling runs alone, without the two lock-state runs. The transistor pair and a first settling run started side by side from every filter node at the fitted lock voltage and REF at the model's first DIV edge, since no lock skew was known yet. The first settling run was read after 20 periods while it ran, its settled skew extrapolated from those periods, and it was stopped and run again from that skew and from its filter voltages at the 20th period.

In that version of the loop bench at typical (uncommitted, on top of commit bcfe3f3, tools/bench.tcl outside the sign-off command), the first run started 57 ps after REF and had moved only to 121 ps after 20 periods, with the skew extrapolated to 166 ps and C3 0.63 mV below its start. The second run started 91 ps off its own settled skew of 137 ps instead of 50 ps. From its 20th period on its skew rose by 0.9 ps a period without slowing, so lock_ppm came out at 90.3 and tie_pp_ps at 9.1 against 100 and 6. The first run's pull-in had moved C3, which settles over microseconds, and the second run carried that tail through all of its 40 periods. The pair, started 50 ps either side of the guess and so 115 and 215 ps from lock, still corrected by 86% (step error 6.4%), but its spur rose to -39.6 dBc against -48.3 dBc from a start 50 ps off lock.

The two short lock-state runs are therefore kept. They run side by side before the pair, C3 of no drift is interpolated between their two starts, and the pair and the settling run for the figures both start from that state.
