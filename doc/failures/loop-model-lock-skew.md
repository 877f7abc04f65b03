The settling run with the fitted oscillator and divider and the transistor pair did not lock at the same skew. In the loop bench run outside the sign-off command on commit 71d191a (one run a corner, figures repeated by the CI run of edab5c0), the lock-state runs put the lock skew at 267, -241 and 107 ps (typical, slow, fast), while the pair, started 50 ps either side of it, gave its own lock skew as 167, -361 and 44 ps. The start errors came out at 140.5 and 40.5 ps at typical, 157.3 and 57.3 ps at slow and 102.8 and 2.8 ps at fast, and step_error_pct was 69.9 at slow. We found two causes in the model fit and one in the lock-state runs.

## DIV edge

The divider's output buffer drives the DIV pin load, so DIV rises far slower than the modulus pulses. In the fit data of those runs DIV rose from 10 to 90% in 492, 324 and 204 ps, against 29 to 129 ps for the edges of MO2, MO3 and MO4. The model gave every output one edge time, the median of all of them, so its DIV rose in 92 ps at slow. The PFD's DIV flop switches later on a slow edge. In the transistor runs DN rose 453.4, 316.5 and 219 ps after DIV crossed mid-level, and in the settling run 355.5, 252.2 and 180.8 ps. For the same PFD timing the transistor DIV therefore sits 98, 64 and 38 ps earlier, which is most of the offset between the two lock skews.

A short deck confirmed it: the settling deck of the slow run, started from its lock state and cut to four periods, with only the model's DIV edge changed. With the DIV edge matched on its 10 to 90% time (0.65 VCO cycles) DN rose 436.4 ps after DIV, and with it matched on the time from mid-level to 90% (0.83 cycles) 456.3 ps, against 453.4 ps on transistors. The DIV rise is slower above mid-level (315 ps from mid-level to 90%, 190 ps from 10% to mid-level at slow) and the flop follows the upper half. The same four-period decks at typical and fast with the edge fitted that way gave 319.2 and 220.4 ps against 316.5 and 219 ps on transistors. The model now has its own DIV edge time, fitted from mid-level to 90% of the divider's DIV rise. The two lock-state runs of the slow run with only this change put the lock skew at -336.1 ps instead of -241.

## Tuning law

The fit took its tuning law from the search levels, and a level that follows a VTUNE step still carries the ring's settling from that step. At slow the levels read -6154.8 ppm at 0.413542 V, -191.0 ppm at 0.427092 V and +398.2 ppm at 0.427524 V, so the two close levels gave the model a slope of 4.04 GHz/V where the ring has about 1.33 GHz/V (band deck 1.325 GHz/V over 0.1 V). With three times the ring's gain the model's phase step response fell to 0.38 of its start after four periods and to -0.32 after ten, against 0.82 and 0.28 for the transistor pair. The pair's response at slow matched the one at typical within 0.003 at every REF edge, so the loop is linear there. The step error of 69.9% came from the model's slope and not from the pair's start.

A whole-IP run from its own operating point at 0.427524 V with VTUNE held (slow, 100 ns, about 22 minutes of CPU) ran +256 ppm over the window of the search's first level, +295 ppm from 20 to 30 ns and +320 ppm from 80 to 90 ns, against +398 ppm for the search level at the same voltage. The open-loop alignment runs from the lock state ran +198, +228 and +280 ppm fast, so both transistor runs started with the ring fast of the model, and the common drift entered the pair's lock skew. The bench now fits the model to a run started from its own operating point at the lock voltage, timed over the same window as the search's first level, which starts the same way. Those two points give the tuning slope, and the band deck's slope stands in where the first level lies within 2 mV of the lock voltage. The lock-state runs start where the fitted model runs at N x fref. The two lock-state runs of the slow run with both changes (slope 1.33 GHz/V, started at 0.426966 V) put the lock skew at -347.9 ps.

## Lock-state runs

The lock-state runs start with REF at the model's first DIV edge, hundreds of picoseconds from lock, and their skew still moves at the end of their 25 periods (the mean of the last five periods lay 14.3 ps from that of the five before at typical, and 6.4 ps in the slow runs above). At typical the settling run for the figures settled at 248.4 ps over its last ten periods while the lock-state runs had given 267.2 ps. This error is not mended.

## Runs after the fix

The loop bench at slow on commit ce83fbf (tools/bench.tcl outside the sign-off command) fitted the model at +255.7 ppm and 1.3296 GHz/V with a DIV edge of 0.831 cycles (fit run 527.5 s of CPU), put the lock skew at -347.94 ps and the lock VTUNE at 0.42708 V, and its open-loop alignment run from that state ran +58.5 ppm fast against +197.8 ppm before. The transistor pair then gave its own lock skew as -350.35 ps, 2.4 ps from the bench's, and step_error_pct 8.35 (69.9 before), correction_pct 71.4, settling run start error 51.3 ps. The start errors came out at 39.6 and -60.4 ps: both runs started 12.8 ps below where the bench placed them, so the REF placement from the alignment run, not the lock skew, now sets the remaining miss of 0.4 ps against the 10 ps criterion. CPU times: band 225.4 s, hints 138.6 s, search 788.2 s, fit run 527.5 s, lock state 999.9 s, alignment 411.8 s, settling 1757.5 s, transistor runs 1886.6 and 1891.7 s.

The fit was taken out of the product once, because with its fit run the slow loop bench overran its 90 minutes in a whole CI run. It came back with the loop bench's steps cut (see the note on the loop bench's time). The loop bench on commit e20f007 at all three corners (tools/bench.tcl outside the sign-off command, the three corners side by side) then gave:

| | Typical | Slow | Fast |
|---|---|---|---|
| start_error_plus_ps | 58.7 | 43.2 | 54.3 |
| start_error_minus_ps | -41.4 | -56.8 | -45.2 |
| lock_skew_ps (pair) | 165.0 | -374.3 | 41.1 |
| lock skew of the lock-state runs, ps | 182.6 | -368.7 | 55.5 |
| step_error_pct | 4.30 | 9.48 | 5.80 |

Every start error now lies within 10 ps of 50 ps, with the least margin at typical (8.7 ps off). The pair's own lock skew still lies 5.6 to 17.6 ps from the lock-state runs' estimate, and the unsettled lock-state runs (skew drift of 11.9 ps over their last five periods at typical) remain the largest error in the chain.

## Own settled skew

The settling run for the figures is now judged against its own settled skew, the mean of its last ten periods, and not against the lock-state runs' estimate. Where its start lies more than 10 ps from 50 ps off that skew, it is run again from that skew and from its own filter voltages one period before its end, and the figures come from the run within 10 ps. The bench prints the start error of the first run (`settle_first_start_error_ps`) and of the one used (`settle_start_error_ps`). Both lock-state runs place REF at the model's first DIV edge, so their first DIV minus REF error is the amount by which the model's DIV moves while VTUNE leaves its .ic value, and each settling run now places REF that much earlier.

At typical on commit 307507c, before that placement, the first settling run started 63.1 ps off its settled skew of 170.4 ps (REF placed 9.6 ps late), so a second ran from that skew and started 56.5 ps off 166.1 ps, and its figures were used (lock_ppm 20.8, tie_pp_ps 2.38). At slow on commit a869728 the placement was 13.5 ps and the first run started 40.8 ps off its settled skew of -344.0 ps, within the window (lock_ppm 30.4, tie_pp_ps 2.87). At typical on commit a869728 the placement was 9.3 ps and REF landed 2.2 ps from where it was placed, but the lock-state runs' skew (180.6 ps, still moving by 10.9 ps over their last five periods) lay 10.5 ps above the settling run's own, so the first run started 62.7 ps off and the second 54.0 ps off its settled skew of 166.1 ps (lock_ppm 29.0, tie_pp_ps 3.16). The unsettled lock-state runs remain the largest error in the chain and cost a second settling run at typical.

