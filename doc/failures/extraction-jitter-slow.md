On the extracted ring, v2i and buffers the model bench at slow gives an integrated-jitter estimate of 10.06 ps at N = 29, against 10 ps. Every other figure of the run holds: 1.88 to 2.36 MHz, 65.2 to 66.7 degrees and lock in 5.10 to 9.67 µs. The gain table was aimed again with the extraction runs at the three corners as further cases (Loop model, Gain table), which brought typical N = 28 and fast N = 26 inside the bandwidth row and fast N = 24 inside the window, but N = 29 at slow kept code 14.

## Cause

Slow N = 29 keeps band 6 on the extraction, and so do slow and slow_cold on the schematic. The three cases share the cell (29, 6) and differ only by their residuals:

| Run | Residual | Lock point, V | Code 14 | Code 15 |
|---|---|---|---|---|
| slow, schematic | 1 | 0.539 | 2.306 MHz, rj_ps 9.93 | not run |
| slow, extraction | 6 | 0.706 | 1.881 MHz, rj_ps 10.06 | 2.142 MHz, rj_ps 9.59 |
| slow_cold, schematic | 7 | 0.340 | 2.902 MHz, 64.0 deg | 3.222 MHz, 62.8 deg |

The extraction needs code 15 (the generator's jitter floor is 1.91 MHz), and slow_cold can take no more than code 14 within the 3 MHz of the bandwidth row. The logic raises the code as the residual grows, so a residual of 6 can never get a higher code than a residual of 7. The schematic rows are the ones signoff/pll.toml holds, so the cell stays at code 14.

The figures come from `MODEL_JOBS=1 tclsh tools/bench.tcl model CORNER DIR` with the table of commit 410331f. The code 15 column used a scratch copy of that table with (29, 6) set to 13, 1, 6, which raises both residuals of 6 and 7 to code 15.

## Fix

Not found within the gain table. Two ways remain open:

- The two cases lock on opposite sides of mid-rail (0.706 and 0.340 V). Raise counts that take the residual's sign would separate them, at the cost of a wider table entry in the logic and the gain ROM.
- The estimate is mostly the ring's white noise (7.03 ps) and the v2i's (6.93 ps). A quieter v2i at its high codes would give the margin at code 14.
