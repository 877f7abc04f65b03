The ring bench holds ring_drift (band 4, VTUNE 0.5 V, code 15, -40 to 125 C at the process and supplies of each corner) with ideal 50 uA sources on the IB pins and VREG from a 1.0 V source. In the product the bias cell feeds the ring and the v2i, and its current rises with temperature. We ran the drift points in a scratch deck on the schematics with their wire loads and on the own extraction of the ring, the v2i and the buffers (`make extract`), once with the ideal sources and once with the bias cell and the regulator in their place. Drift in %:

| Netlist | Sources | Typical | Slow | Fast |
|---|---|---|---|---|
| schematic | ideal | -0.19 | -2.43 | +2.35 |
| schematic | bias cell | +1.79 | -0.81 | +3.84 |
| extraction | ideal | -0.80 | -3.07 | +1.74 |
| extraction | bias cell | +1.21 | -1.48 | +3.34 |

These rows keep the ring bench's loads (8.2 um cap_cmim on all eight buffer outputs). With ring_top's loads instead (the first divider cell on the divider clock, 8.1 um cap_cmim on CKI and CKQ, the dummy buffer open) the bias cell gives +3.77 and -0.73% on the schematic and +3.33 and -1.34% on the extraction at fast and slow. At typical that deck lost the operating point at -40 C.

The bias cell's output into the ring's IB pin, with the v2i's pin within 0.02 uA of it and VREG at 1.000 V cold and 1.006 V hot:

| Corner | -40 C (uA) | 125 C (uA) | Change |
|---|---|---|---|
| typical | 50.09 | 52.85 | +5.5% |
| slow | 42.77 | 44.45 | +3.9% |
| fast | 59.74 | 64.29 | +7.6% |

## Cause

With ITUNE forced from an ideal source at its cold value, the ring alone loses 9.77, 10.83 and 8.54% at typical, slow and fast. The v2i's ITUNE falls by 19.9, 18.4 and 21.3% and wins back 9.6, 8.4 and 10.9 points. We then ran the ideal-source deck with one section of the slow or fast corner replaced by its typical section:

| Set to typical | Slow | Fast |
|---|---|---|
| nothing | -2.43 | +2.35 |
| HBT | +0.08 | -0.03 |
| MOS | -2.39 | +2.28 |
| resistors | -2.63 | +1.63 |
| capacitors | -3.21 | +3.15 |
| supplies (2.5 and 1.2 V) | -2.26 | +1.87 |
| HBT junction capacitances (cje, cjc, cjcp) | -1.55 | +1.36 |
| HBT saturation currents (is, ibei) | -1.21 | +1.47 |
| HBT resistances (re, rcx, rbx) | -2.12 | +1.92 |
| HBT transit time (tf) | -2.36 | +2.24 |

The HBT section carries the whole corner spread, and within it the junction capacitances and the saturation currents (which set beta) carry about 40% each. The ring's IB diode Q1 also supplies the base current of the four input tails. Beta is lower with the slow section and falls when hot, so the input tails lose current when hot, most at slow. The junction capacitances are larger with the slow section and grow when hot, so the ring slows further there.

An emitter follower between IB and the bases of Q1 and the input tails takes that base current off IB. With it the ideal-source drift is +3.21, +3.27 and +3.51%, a spread of 0.30 points. At fast with the follower, the typical junction capacitances still move the drift by -1.00 point, while the typical saturation currents now move it by +0.72 instead of -0.88. The beta term left probably acts through the latch tails, whose reference Q2 still supplies their base current, so that they too lose current when hot, which speeds the ring up (not isolated). That term and the capacitance term move in opposite directions with the HBT corner, and they nearly cancel.

The bias cell's share was split on the schematic at typical with ideal sources stepped to the cell's values at each end:

| IB and VREG | Drift (%) |
|---|---|
| 50 uA, 1.0 V | -0.19 |
| ring's IB as the bias cell's | +3.26 |
| v2i's IB as the bias cell's | -1.30 |
| VREG as the regulator's | -0.28 |
| all three | +2.06 |

The input tails follow IB, so the 5.5% rise of the bias current speeds the hot end up by about 3.4 points. The v2i's ITUNE floor rises with IB too and wins back 1.1 points.

## Attempts

Each attempt is a scratch copy of the ring, v2i and bias netlists, schematic and extraction. Devices added to the extracted netlists carry no parasitics, because neither the ring nor the v2i was drawn again. Drift in % at typical, slow and fast:

| Attempt | Schematic, ideal | Schematic, bias cell | Extraction, ideal | Extraction, bias cell |
|---|---|---|---|---|
| product | -0.19, -2.43, +2.35 | +1.79, -0.81, +3.84 | -0.80, -3.07, +1.74 | +1.21, -1.48, +3.34 |
| 1 | -0.19, -2.43, +2.35 | -0.17, -2.86, +1.96 | -0.80, -3.07, +1.74 | -0.76, -3.54, +1.46 |
| follower alone | +3.21, +3.27, +3.51 | +5.63, +5.50, +6.06 | not run | not run |
| 2, 45% from IB | -1.47, -0.60, -2.06 | +0.33, +0.27, +0.74 | not run | not run |
| 2, 38% from IB | -0.73, +0.02, -1.18 | +1.17, +1.10, +1.58 | -1.24, -0.52, -1.68 | +0.69, +0.54, +1.20 |
| 3 | -0.08, +0.56, -0.42 | +0.37, +0.19, +0.90 | -0.61, 0.00, -0.94 | -0.13, -0.41, +0.49 |
| 3 with the VCE fix (best) | -0.18, +0.50, -0.59 | +0.28, +0.12, +0.78 | -0.71, -0.06, -1.11 | -0.23, -0.48, +0.36 |

1. Bias cell with a flat current: RS of 6 um and RT of 150 um instead of 6.9 and 133.5 um, which gives 51.4, 50.2 and 51.6 uA at -40, 25 and 125 C at typical. This removes the bias cell's share, but the corner spread is left and slow on the extraction moves out to -3.54%.
2. The follower (npn13G2 of one emitter, emitter to VSS through a 0.5 by 81 um rppd) and part of the v2i's source current from IB: MS1 and MS2 narrower and an equal mirror of M1 on BPF beside each, so that the source current at 25 C stays about 27 uA while a smaller part of it falls with VBE. The share from IB scales the compensating swing back. With 38% (MS1 and MS2 6.609u, MSB1 and MSB2 3.245u) every case holds within 1.7%. Where the ideal IB is fixed, the swing that is left now scales with the resistor corner, so fast ends lowest with ideal sources.
3. The follower, 32% from IB (MS1 and MS2 7.249u, MSB1 and MSB2 2.733u) and the bias cell of attempt 1. Every case holds within 1%. The follower's collector on VCC and Q1 as a diode below it put 1.66 V across Q1 at the fast corner, against the 1.5 V that the ring keeps every VCE under. The follower's collector therefore moves to TOP, and Q1's collector sits behind a 0.5 by 19 um rppd (RC) from IB. Q1 then has 1.22 V and the follower 1.47 V at most, both at fast.

Other figures of attempt 3 with the VCE fix and of attempt 2 at 38%:

| Figure | Product | 2, 38% | 3 with the VCE fix |
|---|---|---|---|
| ring_top, extraction, slow (GHz) | 3.11204 | 3.30255 | 3.28653 |
| bias bench ib_min_ua to ib_max_ua, typical | 49.75 to 50.15 | 49.75 to 50.15 | 49.99 to 50.39 |
| slow | 44.07 to 44.50 | 44.07 to 44.50 | 42.97 to 43.38 |
| fast | 59.46 to 59.90 | 59.46 to 59.90 | 61.31 to 61.76 |
| passives_fast_mos_slow | 66.79 to 67.57 | 66.79 to 67.57 | 65.65 to 66.40 |

The ring bench (ideal sources, schematics) with attempt 3 and the VCE fix:

| Figure | Limit | Fast, product | Fast, attempt | Slow, product | Slow, attempt |
|---|---|---|---|---|---|
| f_low_ghz | max 2.4 | 2.0044 | 2.0823 | 1.5899 | 1.7054 |
| f_high_ghz | min 2.9 | 5.1258 | 5.2834 | 3.4414 | 3.6478 |
| overlap_pct | min 10 | 48.04 | 47.53 | 31.62 | 25.87 |
| f_sat_ghz | | 5.5325 | 5.6915 | 3.5351 | 3.8013 |
| kv_ghz_per_v | | 1.4515 | 1.4774 | 0.6809 | 0.6686 |
| power_ring_mw | | 9.314 | 9.320 | 6.506 | 7.441 |
| power_buf_mw | | 15.505 | 15.505 | 11.812 | 11.805 |
| vce_max_v | | 1.313 | 1.323 | 1.225 | 1.335 |
| drift_pct | -3 to 3 | +2.35 | -0.59 | -2.43 | +0.50 |

At typical the attempt found the operating point in all 31 runs and gave f_low_ghz 1.8733, f_high_ghz 4.4158, overlap_pct 37.22, f_sat_ghz 4.6803, power_ring_mw 8.403 and power_buf_mw 14.022 (the product's ring bench was not run at typical for this note).

The follower gives back the input tails the current that their base current took from IB, most at slow, where the ring draws 0.93 mW more. The saturated frequency rises by 2.9% at fast and 7.5% at slow, so the divider's test frequency rises with it. The attempt's vce_max_v at fast comes from the bench's VCE list with CQ and the follower in place of IB. At slow the list ran as it stands, so there its IB to EB1 term spans RC and Q1.

The follower raises the ring's IB pin by one VBE, to 1.93 V at slow and -40 C, so the bias cell's output keeps about 0.45 V on 2.375 V there and gives the ring about 1.3% less current than the v2i. Band 7 in the product's conditions gains 5.6 to 6.1% at slow on the extraction. The bias cell of attempt 3 moves the bias current at 25 C by +0.5% at typical and +1.0% at fast, the bias bench's largest current at the fast corner by +3.1% (still under 65 uA), and VREF by 0.3 mV or less.

A redraw of the ring and the v2i (and of the bias cell for attempt 3) should take attempt 3 with the VCE fix, with ring_top's .nodeset extended as described below. The loop and model benches, the crossings, the v2i bench, the gain table and the ring's layout were not run on it, and the band tables and the divider's test frequency follow the ring bench's new figures.

## Operating point with the bias cell

A copy of the ring bench with the bias cell and the regulator in place of the ideal sources, ring_top's .nodeset and the bench's own loads found the operating point in all 31 runs at typical, slow and fast. Without the .nodeset the copy also converged in all 31 runs at typical, with the same figures (not run without it at slow and fast).

With ring_top's loads the same .nodeset failed at typical and -40 C. The first Newton pass took the thermal nodes of resistors in the bias cell and the v2i to NaN, and gmin stepping, source stepping and the transient operating point failed after it. `.options noopiter` did not help. Without the .nodeset that point converged at 2.7628 GHz, and with `optran 0 0 0 100n 10u 0` after each reset it converged at 2.8090 GHz. The two runs differ in the bottom plates of the bank that band 4 switches off (K0P2 to K3N2), which the Newton solution puts near 0 V and the transient operating point leaves at 1.59 V, and both states held for 40 ns. These plates float while their switch is off, so only leakage sets their level, and band 4 moved by 1.7% between the two states. A transient operating point is therefore no hint for the ring benches.

Attempt 3 with the VCE fix makes this worse. ring_top (extraction) lost the operating point at typical with its .nodeset, without it and with `noopiter`, and so did a copy with only the follower's collector moved to TOP, or with the follower's collector on VCC through a 0.5 by 29 um rppd. Attempts 2 and 3 without the fix converged there (4.04457 and 4.0479 GHz). With v(xring.bf) = 0.9 V, v(xring.cq) = 1.1 V and the ring's IB pin at 1.65 V added to the .nodeset, ring_top converged at all three corners (4.0518, 3.28653 and 4.94776 GHz, against 3.95467, 3.11204 and 4.88025 GHz for the product). The drift deck with ring_top's loads still lost the operating point at -40 C at typical and slow with that .nodeset, with the same nodes set for -40 C, and without any hint. Only the fast pair ran there (+0.44%).

## Runs

The scratch deck is the ring bench's drift section with 0 V ammeters on the ring's and the v2i's IB and on ITUNE. Its copies with the bias cell and the regulator carry ring_top's .nodeset. It was run on the netlists and extraction of commit f5356e0 (`make netlist layout extract`), with the header that tools/bench.tcl writes for each corner, the temperature set after each reset, and the extracted ring, v2i and buffers in place of their schematics for the extraction rows. The mixed sections were written into that header by hand. The bias cell's currents at 25 C come from an operating-point deck of the cell alone with its outputs held at 1.15 V. The bias bench was run on the same header with the bias netlist of attempt 3, and the ring bench (ideal sources, schematics) with the ring and v2i netlists of the attempts at fast and slow, and with attempt 3 and the VCE fix at fast and typical with its VCE list reading Q1's collector CQ and the follower (TOP to BF) in place of IB.
