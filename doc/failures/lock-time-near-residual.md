# Lock time one or two counts off the counted residual

A per-period loop model outside the bench put slow N = 27 at 11.59 µs to lock and 1.31 MHz when the logic counts a residual one count under the band rule's 5. Cell (27, 6) holds code 11 with both raises at 5, so a count of 4 runs code 11, whose lock point lies farther from VREG/2 than code 13's. The same model put fast_hot_low N = 24 at 10.31 µs and 1.47 MHz one count under its 6 (code 13 in place of 15). The model bench then ran each case at the band rule's residual alone, and the gain table generator held bandwidth and phase margin within two counts of each case but not lock time.

## What the bench now shows

Each code that the table gives within two counts of a case's residual now runs as a case of its own on the same ring, with its own ring deck, lock point, filter deck and a lock run with that code forced in the gain register (Loop model, Residuals near the counted one). On the extraction in the product's conditions:

| Case | Residual | Code | Lock point, V | Bandwidth, MHz | Phase margin, deg | Lock, µs |
|---|---|---|---|---|---|---|
| slow, N = 27 | 3, 4 | 11 | 0.679 | 1.570 | 67.5 | 9.03 |
| slow, N = 27 | 5 to 7 | 13 | 0.653 | 1.958 | 66.5 | 8.39 |
| fast_hot_low, N = 24 | 4, 5 | 13 | 0.336 | 1.691 | 60.8 | 7.75 |
| fast_hot_low, N = 24 | 6 to 8 | 15 | 0.360 | 2.014 | 62.4 | 7.75 |

The bench does not confirm the two misses: both cases lock within 10 µs and hold 1.5 to 3 MHz. Its filter fit at 0.679 V gives 1.570 MHz where the bench's per-code estimate from the code 13 fit gave 1.508. The outside model's figures were not run here. In the product run of slow N = 27 the logic did count 4 and ran code 11, on filter rates fitted for code 13 (lock_code_mismatches = 1). The near case now times that run on its own code's rates.

Over the eight places every case holds the three rows at every residual within two counts of its own, except the slow_cold cases of the pending rows: N = 25 and 28 above 3 MHz and N = 29 at 12.23 µs. Lock time climbs with the lock point's distance from VREG/2. Every run with a lock point within 0.164 V of it locked within 8.39 µs, and at 0.174 to 0.179 V runs locked at 9.03 and 12.23 µs.

## Mend

The generator now holds lock time within two counts of each case, as it holds bandwidth. A code with a lock run at that case counts by its lock time. A code without one counts by its lock point, which must lie nearer to VREG/2 than the least distance at which a run of the logs locked late, and if a late run of the same case lies nearer, it counts as later than that run. The window of bandwidth and phase margin is scored first and lock time after it, and a code whose lock run does not lock counts as outside the window. Aimed again from the bench's logs of commit 4a7f0ed at the eight places, the table is the one committed: every cell as before.

## Attempts

All ran the generator on the logs of the model bench with the drift cases, at the five places of signoff/product.toml and the three corners of signoff/pll.toml on the schematics, with the table of commit bf2fa9d in place.

| Attempt | Lock rule | Table | Result |
|---|---|---|---|
| 1 | lock point within 0.15 V (nine cells move) or 0.16 V (six) of VREG/2 at every drifted residual, scored with the window | at 0.16 V cells (24, 0 and 1), (27, 6 and 7), (28, 6) and (29, 6) move | cell (28, 6) rises for slow N = 28 on the schematics (which locked at 9.03 µs at 0.674 V), and that takes slow_cold N = 28 to code 12: 4.06 MHz and 47.2 deg by the per-code figures |
| 2 | measured lock times first, the lock point elsewhere, scored with the window | cell (29, 6) base 13 to 14 | slow_cold N = 29 at code 15, run on the extraction: lock point 0.663 V, 10.95 µs, 3.54 MHz, 49.3 deg, against 12.23 µs, 2.85 MHz and 55.3 deg at code 14; the phase margin row, which holds there now, would fail |
| 3 | attempt 2 with the window first, and a code without a run counted later than a late run of the same case that lies nearer to VREG/2 | as committed | every case keeps its code; with the near case slow N = 27, code 11 planted as not locking (a test of make test), cell (27, 6) raises at 3 in place of 5 |

Attempt 2's run at code 15 had a stale logic image that ran code 14, while the filter rates and ring curves were code 15's. The model's oscillator has no gain input, so the lock time is code 15's.

The lock time at slow_cold N = 29 stays open: no code holds both rows there.
