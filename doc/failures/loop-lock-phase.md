The loop bench first placed REF at the static skew of the overlap formula, tr (2v - 1) / (1 - v) with the reset delay measured in the search run. In the loop bench with the drawn lpf of 07:30 UTC and stand-ins for the other blocks (typical), the formula gave 33 ps while the loop settled at DIV 675 ps after REF, so the run started 260 ps off lock instead of 50 ps. That lpf met R1 with both switches at one node, so during the overlap the R1 end sat well below VREG/2, and the charge of the P2 and P3 switches adds its own share. The bench now measures the lock phase in a deck of the PFD, filter and pulse generator with C3 held at the lock voltage: REF is offered at two skews 60 ps apart for five cycles each, the charge that the holding source gives C3 is carried to its settled value, and the skew of zero charge is taken. With every block a stand-in the loop bench then started 56 ps off lock (start_error_ps = 56.2, typical).
