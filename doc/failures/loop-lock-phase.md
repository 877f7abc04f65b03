The loop bench first placed REF at the static skew of the overlap formula, tr (2v - 1) / (1 - v) with the reset delay measured in the search run. In the loop bench with the drawn lpf of 07:30 UTC and stand-ins for the other blocks (typical), the formula gave 33 ps while the loop settled at DIV 675 ps after REF, so the run started 260 ps off lock instead of 50 ps. That lpf met R1 with both switches at one node, so during the overlap the R1 end sat well below VREG/2, and the charge of the P2 and P3 switches adds its own share. The bench now measures the lock phase in a deck of the PFD, filter and pulse generator with C3 held at the lock voltage: REF is offered at two skews 60 ps apart for five cycles each, the charge that the holding source gives C3 is carried to its settled value, and the skew of zero charge is taken. With every block a stand-in the loop bench then started 56 ps off lock (start_error_ps = 56.2, typical).

On the final netlists the phase deck's estimate was still off: the settling runs started 81.9 ps off lock at fast and 124 ps at slow instead of 50 ps, and the correction of the ten transistor periods, taken against that estimate, came out at -45.5% at fast from a loop that corrects. The phase deck is gone. The bench now runs the settling run for 50 periods from REF placed at the first DIV edge and takes its settled DIV minus REF skew (the mean of the last ten periods) as the lock skew, repeating the run from that skew while the last ten periods still differ from the ten before by more than 2 ps. At fast this run settled at 25.1 ps with 0.27 ps of drift (100 points a VCO cycle, 1715 s of CPU). It now runs at 50 points a cycle, because only its DIV and REF edges are used. The settling run for the figures starts 50 ps off that skew. The correction no longer rests on any estimate: two transistor runs start 50 ps either side of it, and the correction is taken from the difference of their phase errors, in which the lock skew cancels. The transistor loop's own lock skew follows from the same pair, and each run's start error is printed against it.
