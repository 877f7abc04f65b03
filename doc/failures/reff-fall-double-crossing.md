In the CI run of commit 3283e32 the effective-resistance bench failed at fast: "R3 does not conduct in exactly one pulse" in the third N = 24 period. Both minus runs at fast are repeated with a 4 ps largest step after a time-step failure in the ring at 35 ps, so the differential of the plus and minus runs mixes two time grids. There the share of VTUNE - N3 across R3 fell through half its peak at 36.284 ns, rose again at 36.289 ns and fell at 36.320 ns, staying near 0.5 of the peak between; the first two periods crossed once. The conduction time now runs from the first rise to the last fall and is refused as two pulses only when the share drops below a quarter of the peak in between. On that run's data files the bench then gives r3_on_ns 0.870 (N = 24) and 0.726 (N = 29) and r3_gain 18.7 and 20.8 at fast. tests/test_reff_conduction.py covers the double crossing and the split pulse.
