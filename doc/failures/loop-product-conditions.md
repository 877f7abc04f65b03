The gain table was aimed from model bench runs whose ring decks fed every IB pin 50 µA from ideal sources, VREG 1.0 V from a source and 8.2 µm cap_cmim to all eight buffer outputs, on the schematics and at the schematic crossings. In umber_pulse the bias cell gives the ring and the v2i about 44 µA at slow and 59.5 µA at fast, VREG comes from the regulator, CKI and CKQ carry 8.1 µm cap_cmim, the divider clock drives the first divider cell and the dummy buffer is open. With those feeds and loads the drawn ring runs at other lock points with other residuals, so the codes that the logic picks miss the window.

## What the model bench showed

We gave the model bench's ring decks the product's feeds and loads (commit b7807dc) and ran it on the six drawn blocks' extraction at typical, slow, fast, slow_cold and fast_hot_low (signoff/product.toml, commit b7807dc, with the gain table of commit 410331f), and on the schematics at the corners and crossings:

| Place | Netlist | Bandwidth, MHz | Phase margin, deg | Lock, µs |
|---|---|---|---|---|
| typical | extraction | 1.775 to 2.428 | 64.8 | 5.10 to 7.75 |
| slow | extraction | 2.103 to 2.436 | 64.9 | 5.74 to 8.39 |
| fast | extraction | 1.771 to 2.479 | 61.2 | 5.74 to 7.11 |
| slow_cold | extraction | 2.850 to 4.526 | 49.0 | 5.10 to 7.75, none within 12 µs at N = 29 |
| fast_hot_low | extraction | 1.468 to 1.637 | 59.8 | 5.74 to 7.75 |
| slow_cold | schematics | 3.215 to 4.559 | 44.3 | 5.10 to 8.39 |
| fast_hot_low | schematics | 1.051 to 1.732 | 54.2 | none within 12 µs at N = 24 |

At typical N = 28 the lock run's logic counted a residual of 4, not 5, and ran code 8, where the bench had used code 10 (cell 28, 5 jumped two codes at one count). At slow N = 29 the logic now keeps band 7 at code 15 on both netlists, and the noise budget gave 10.32 ps on the extraction and 10.70 ps on the schematics, against 9.934 ps with the ideal feeds (band 6, code 14).

## Cause

The gain of the switched-resistor filter follows (VREG − v) on the UP side and v on the DN side, and κ follows the ring's current, so a cell's code holds the window only near the lock point and the place that it was aimed at. The product's feeds move both. The largest spread is over temperature: one code gives up to 2.2 times the bandwidth at slow_cold on the extraction that it gives at slow on the schematics (κ 1.33 times, the rest from the filter's charge rate).

## Fix

The model bench's ring decks now share benches/model_oscillator.spice, with the product's feeds and loads and ring_top's operating-point hints. A codes deck gives the v2i's transconductance at every code, and the bench prints the per-period loop's bandwidth and phase margin at every code from the fitted filter (Loop model, Gain table). tools/gain_table.tcl now aims each cell from those figures over every place that picks it, with a margin of two residual counts, and holds the schematic corners of signoff/pll.toml first. signoff/product.toml keeps the five places as rows. The schematic crossing bench left signoff/pll.toml, because on the schematics the bias cell's current at fast_hot_low puts band 0 above 2.4 GHz and N = 24 finds no lock, which the drawn ring does not share.

With the table aimed from those runs (commit df1b129) every case at the three corners held 1.63 to 2.85 MHz on both netlists, fast_hot_low 1.72 to 2.01 MHz and slow_cold 1.82 to 2.85 MHz except two cases (Loop model, In the product's conditions).

## Still open

- Slow_cold N = 25 and 28 give 3.57 and 3.52 MHz with 52 degrees, because their cells are shared with the schematic slow corner, which needs those codes to stay above 1.5 MHz (pending row product:spec:bandwidth).
- Slow_cold N = 29 keeps band 6 with its lock point at 0.68 to 0.71 V. The filter slews VTUNE from VREG/2 for about 6 µs after the release at 5.82 µs, and at code 14 a scratch run of 24 µs locked at 12.23 µs (code 15 with its κ gave 11.59 µs). A higher code moves the lock point towards mid-rail only in proportion to the transconductance, so the band spacing at slow_cold against the tuning range sets it (pending row product:spec:lock_time).
- Integrated jitter at slow is 10.32 ps on the extraction and 10.70 ps on the schematics at code 15, the top of the trim. A copy of the budget decks fed by the bias cell and the regulator gave 12.51 ps on the extraction (v2i 8.58 ps, ring 6.73 and 5.82 ps, branch budget, commit 09c29ba), but its ring deck found no operating point at the frozen points on the schematics, so the bench keeps the ideal feeds there (pending rows pll:spec:integrated_jitter and product:spec:integrated_jitter).
