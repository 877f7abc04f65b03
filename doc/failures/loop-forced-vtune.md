The first lock-voltage search forced VTUNE itself from a DC source and started N1, VTUNE and N3 of the filter all at the voltage it found. In the loop bench with the drawn lpf and stand-ins for every other block (typical, tests/cases/standins), the loop then opened with VTUNE 5 mV above its start, settled over 20 periods and ended with start_error_ps = -216, tie_pp_ps = 20.8 and lock_ppm = 189. The R3 switch dumps charge on C2 at every P3 edge, so in lock VTUNE sits a few millivolts above N3, and a search through a forced VTUNE finds the voltage for VTUNE, not for C3. The search now forces N3 and lets VTUNE and N1 run free, and the same partial run then gave start_error_ps = 68, tie_pp_ps = 3.0 and lock_ppm = 21. Each search run now also starts VTUNE and N1 at the levels that the previous run found in the quiet part of the cycle, so that the ripple pattern is in place from the first period.
