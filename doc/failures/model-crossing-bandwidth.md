The bandwidth and phase margin rows hold over the whole temperature and supply range, but the model bench ran at the three corners only. We ran it at the two crossings where the fast and slow devices meet the other temperature end on the low supplies (`tclsh tools/bench.tcl model CROSSING DIR`). With the gain table of commit f9ec522, slow_cold (ss, wcs, -40 C) gave 3.08 to 4.08 MHz and 45.2 to 63.6 degrees, so every N missed the bandwidth row and N = 28 the phase margin. fast_hot_low (ff, bcs, 125 C) gave 1.72 to 2.15 MHz and 61.9 to 63.9 degrees.

| N | slow_cold band, code | bw_mhz | pm_deg | fast_hot_low band, code | bw_mhz | pm_deg |
|---|---|---|---|---|---|---|
| 24 | 4, 15 | 3.462 | 62.08 | 0, 10 | 1.822 | 61.88 |
| 25 | 4, 13 | 3.960 | 50.97 | 0, 10 | 1.765 | 62.60 |
| 26 | 5, 15 | 3.078 | 63.65 | 1, 10 | 2.038 | 63.31 |
| 27 | 5, 13 | 3.495 | 60.46 | 1, 10 | 1.718 | 63.11 |
| 28 | 5, 13 | 4.080 | 45.21 | 2, 10 | 2.151 | 63.92 |
| 29 | 6, 15 | 3.218 | 62.87 | 2, 10 | 1.775 | 63.87 |

The first slow_cold run stopped in the divider deck with a NaN temperature in an npn13G2 of MO2 at 8 ps. Its clock sources held fixed levels near VCC while VCC ramped from zero, the hazard already met in the loop bench's divider deck. The levels now hang from VCC. At typical, slow, fast and fast_hot_low the deck gave the same stage timing before and after, to 0.01 ps.

## Cause

slow_cold picks bands 4 to 6, the bands of the slow corner at 125 C. The gain table was aimed from the corners alone, so at cold each of those cells gives about 1.3 to 1.5 times the bandwidth that it gives at slow. At N = 24 (band 4, code 15 in both runs) the model bench gave:

| Figure | slow | slow_cold |
|---|---|---|
| κ at the lock point (/V) | 0.286 | 0.357 |
| PFD step on node 1 (mV/ns) | 78.9 | 92.1 |
| P3 share | 0.408 | 0.421 |
| bandwidth (MHz) | 2.359 | 3.462 |

The v2i bench at code 15 and VTUNE = 0.5 V splits κ in two. The ring's slope is 0.993 %/µA at slow and 1.165 %/µA at slow_cold (+17%), and the v2i's transconductance is 27.45 and 29.00 µA/V (+6%). The ring's own temperature behaviour is the larger part, and the v2i adds a little. The cells that only slow_cold picks, (25, 4) and (28, 5), were copies of typical's neighbouring band at codes of 11 and raised to 13 by the residual. fast_hot_low sits at the other side (κ 0.324 against 0.464 at fast in the v2i bench), but its cells are all copies and its bandwidth stayed inside the window.

## Fix

tools/gain_table.tcl takes the ring and v2i bench logs of a crossing, and its model bench log, as further cases. The table is still aimed from the corners. Then every cell that a crossing picks is checked. Each of its cases is predicted at its own code from the model bench's bandwidth at the run's code, carried by the formula's ratio between the two codes. A cell with a case outside 1.6 to 2.9 MHz gets the base code and raise counts that keep every case inside and put its corner cases nearest 2.5 MHz. Six cells changed: (24, 4) 15 to 12, (25, 4) 11 to 6, (26, 5) raise1 1 to 6, (27, 5) 13 to 10, (28, 5) 11 to 6 and (29, 6) 14 to 13. The inputs were the ring and v2i benches at the three corners and both crossings and the lpf bench at typical on commit 2196bf2, and the model bench logs on the old table (commit 2196bf2, fast_hot_low on f9ec522). The lpf run was stopped after it had printed dvtune_per_ns_mv (17.44), the one figure that the generator reads, to stay within three simulations. Three further cells moved by a raise count with the fresh inputs alone: (24, 1) raise1 2 to 1, and (27, 3) and (27, 4) raise2 6 to 5.

With the new table (`tclsh tools/bench.tcl model CORNER DIR`, MODEL_JOBS=1):

| N | slow_cold code | bw_mhz | pm_deg | lock µs | slow code | bw_mhz | pm_deg |
|---|---|---|---|---|---|---|---|
| 24 | 12 | 2.588 | 64.88 | 7.11 | 12 | 1.817 | 66.69 |
| 25 | 8 | 2.820 | 57.44 | 9.03 | 15 | 2.078 | 66.20 |
| 26 | 14 | 2.768 | 64.61 | 6.38 | 14 | 2.476 | 65.10 |
| 27 | 10 | 2.686 | 63.78 | 5.74 | 12 | 1.782 | 66.99 |
| 28 | 8 | 2.024 | 61.77 | 10.22 | 15 | 2.404 | 65.39 |
| 29 | 14 | 2.895 | 64.05 | 7.75 | 14 | 2.305 | 65.20 |

Both rows now hold at slow_cold, and the model_crossings bench gave the same figures for slow_cold and 1.72 to 2.15 MHz and 61.9 to 63.9 degrees for fast_hot_low. At slow N = 29 the code fell from 15 to 14, so the bandwidth there went from 2.518 to 2.305 MHz and the noise budget's rj_ps from 9.558 to 9.939 ps, against 10. The two corner cases that share a cell with slow_cold (N = 24 and 27) dropped from about 2.4 to about 1.8 MHz. Typical and fast printed every figure as before to the last digit, except that the logic now holds code 12 instead of 11 at typical N = 27, where it keeps band 4 and the bench band 3. Both corners count two such lock runs (lock_code_mismatches = 2) with either table. fast_hot_low picks none of the changed cells. `make logic` gave failures = 0.

The prediction across several codes is rough. At (28, 5) it gave 2.42 MHz for code 8 and the run gave 2.02 MHz, and at (25, 4) 2.44 against 2.82 MHz. The lower bandwidth at slow_cold N = 28 also made lock there take 10.22 µs from enable, against 7.02 µs before and the 10 µs that the lock time row holds at the corners. No row holds lock time at the crossings yet.

The loop bench at slow (`LOOP_JOBS=2 tclsh tools/bench.tcl loop slow DIR`) keeps band 7 at N = 29, whose cell did not change, and ran at code 15 as before. It gave lock_ppm 3.25, tie_pp_ps 0.79, count_error 0, correction_pct 41.4, spur_dbc -54.56, gap_ps 595.4, step_error_pct 16.30 and power_mw 26.06, within a few hundredths of the CI run of commit 103213f.

## Attempts

A second pass of the generator on the model logs of the new table (all five places) moved (24, 4) to 13, (25, 4) to 5 and (28, 5) to 8, and the raise2 of (27, 5) to (27, 7) to 5. It predicted 2.52 MHz at slow_cold N = 28 (code 10), and the model bench gave 3.103 MHz and 53.5 degrees there, with lock at 7.66 µs. κ rose by 16.5% from code 8 to code 10 (0.202 to 0.235 /V), while the bandwidth rose by 53%, because the closed loop peaks more as its margin falls and the −3 dB point moves faster than the loop gain. The other slow_cold cases gave 2.41 to 2.90 MHz, and slow gave 1.98 MHz at N = 24 with every other figure unchanged (`tclsh tools/bench.tcl model slow_cold|slow DIR`). That table misses the bandwidth row at slow_cold N = 28, so the first pass stays. A pass that aims the crossing-only cells (25, 4) and (28, 5) would need the model bench at each candidate code rather than the formula's ratio.

On the extraction (ring, v2i and buffers from make extract, model bench at the three corners on the tree of commit 571da92) typical N = 28 keeps band 5, the cell (28, 5) that the fit lowered for slow_cold, and gives 1.415 MHz at code 8 against 1.5. Slow N = 29 takes code 14 there and the integrated-jitter estimate rises to 10.06 ps against 10. The table is aimed from the schematic runs alone, which put these cases elsewhere, so it must be aimed again from the extraction with the crossings before signoff/pll.toml simulates it (Ring layout, Model bench on the extraction).

The generator now takes the extraction runs as further cases and holds their cells in the window, which brought typical N = 28 and fast N = 26 inside the bandwidth row. Slow N = 29 stays at 10.06 ps, because the cell it shares with slow_cold cannot give it a higher code (failure note on the integrated jitter at slow on the extraction).
