The first band deck of the loop bench timed every band over ten output periods from 3 ns to 7 ns. At typical, bands 0 to 4 run at 2.02 to 2.79 GHz with VTUNE at VREG/2, so the tenth period ended after the run and their measures failed, and the bench stopped before the search. Each band is now timed over six periods in a run of 9 ns, which holds six periods of the slowest band at its preset voltage (band 0 at slow).
