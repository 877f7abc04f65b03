The settling run with the fitted oscillator and divider and the transistor pair do not lock at the same skew. At typical (loop bench outside the sign-off command, commit 71d191a), the two lock-state runs put the lock skew at 267 ps, and the settling run for the figures settled at 247 ps, while the pair, started 50 ps either side of 267 ps, gave its own lock skew as 167 ps. Both transistor runs moved down from their start (307.5 to 205.7 ps and 207.5 to 178.2 ps), so their start errors came out at 140.5 and 40.5 ps instead of 50. The runs of the bench before the lock-state runs (50-period settling run from the lock voltage, commit 0178365) showed the same offset at every corner: 207 against 132 ps at typical, 72.5 against 26.8 ps at fast and -301 against -414 ps at slow.

The same bench at the other corners gave 107 against 44 ps at fast (start errors 102.8 and 2.8 ps, step_error_pct 7.7) and -241 against -361 ps at slow (start errors 157.3 and 57.3 ps, step_error_pct 69.9). At typical and fast the step responses agree, so the offset is static there. At slow the pair starts so far above its own lock that its response is no longer the model's 50 ps step response, and model_agreement misses. The open-loop alignment run from the lock state runs 228 ppm fast at typical, because with the PFD off the R2 and R3 switch charge moves VTUNE up, and every transistor run spends its first P2 and P3 pulses before the first REF edge in the same way. That moves both runs alike and enters the pair's lock skew, which assumes a response to the phase step alone. We have not found how much of the 80 to 110 ps comes from that and how much from the model. The correction is taken from the difference of the two runs and does not rest on the lock skew, so it stands. The start errors are printed as they are, and the loop bench's start errors stay on the pending list until the transistor runs start within 10 ps of 50.

## Cause found, fix not in the product yet

Short decks at slow, typical and fast found two causes in the fit. The divider's output buffer drives the DIV pin load, so DIV rises 10 to 90% in 492, 324 and 204 ps (slow, typical, fast), while the model gave every output the median edge time of all of them (92 ps at slow). The PFD's DIV flop follows the upper half of the slow edge late, so for the same PFD timing the transistor DIV sits 98, 64 and 38 ps earlier. And the tuning law came from search levels that still carried the ring's settling after a VTUNE step, which gave 4.04 GHz/V at slow where the ring has 1.33 GHz/V, so the model's step response fell three times too fast. Commit ce83fbf gives DIV its own edge time, fitted from mid-level to 90% of its rise, fits the model to a whole-IP run started at the lock voltage, and starts the lock-state runs where the model runs at N x 100 MHz. The loop bench at slow on that commit, outside CI, gave step_error_pct 8.35, the pair's lock skew 2.4 ps from the estimate and start errors 39.6 and -60.4 ps. The extra fit run (528 s of CPU at slow) made the slow loop bench overrun its 90 minutes in a whole CI run beside the other benches, so the fix was taken out again until the bench's time is cut.
