At the crossing of fast passives with slow MOS at 125 C the bias bench printed ib_max_ua = 67.57 against the 65 uA of the bias_current_high row. The beta multiplier's current goes as 1/(μCox R²), and the fast resistor section lowers rppd by 10% and rsil by 14%, which alone raised the current by about 27%. Every resistor section of the kit moves the same way (rhigh by 25%), so no mix of resistors cancels the shift. We replaced the MOS pair of the core with a delta-VBE pair, whose current goes as 1/R: MN1 and MN2 became npn13G2 devices of one and eight emitters (Q3 and Q4), and RT, now rsil alone, sets 50 uA as VT ln 8 / RT. Its 3100 ppm/K against the 3350 ppm/K of VT leaves the current 5% higher at 125 C than at -40 C, as before.

Three attempts were made:

1. Q3 and Q4 in place of MN1 and MN2, with 78 um of rsil in series with a 4u/0.5u rppd, and the start-up unchanged. The currents stayed within 42.6 to 61.1 uA at the three corners and the four crossings, but three faults remained. MS2 (1u/2u) sees only the VBE of Q3 on its gate, 0.66 V when hot, so it left SU at 1.25 to 1.45 V at the slow corner and MS4 kept feeding the core. Q4's collector sat on PG, with 1.57 V across Q4 at the crossing of slow passives with fast MOS (VCC 2.625 V). The typical current rose by 8.0% from -40 to 125 C against 5.4% before.
2. RS moved into Q4's collector as a 5.5 kOhm drop, RT made 82.7 um of rsil alone, and MS2 widened to 4u/1u. The hot and slow cases started and released SU, but the cold ones stalled. MS4 fed NG, which Q3 clamps near 0.65 V, and the wider MS2 already held SU near 1.3 V there, so MS4 passed only nanoamperes. VREF settled 4.6 us after EN at typical and -40 C, and at fast and -40 C and at the crossing of slow passives with fast MOS the core had not started by then.
3. MS4's source moved from NG to VSS, so the start-up pulls PG down and the PMOS mirror drives Q3 with its full current until NG releases SU. Every case below starts, with SU at 8 to 15 mV afterwards. Q4 keeps 1.31 V or less from collector to emitter (slow passives with fast MOS) and its collector 0.13 V or more above its base (slow and cold).

The figures are ib_min_ua to ib_max_ua of the bias bench in uA, before (commit 2429395) and after (commit 468853a). The corners and crossings were run by `tclsh tools/bench.tcl bias CORNER build/run/bias-CORNER` and `tclsh tools/crossings.tcl run bias`. The other temperatures are the same bench with only the .temp line of the corner's header changed.

| Case | Before | After |
|---|---|---|
| typical, -40 C | 49.82 to 50.22 | 48.51 to 48.91 |
| typical, 25 C | 49.75 to 50.15 | 49.74 to 50.14 |
| typical, 125 C | 52.48 to 52.92 | 51.08 to 51.51 |
| slow, -40 C | 42.51 to 42.89 | 42.61 to 42.97 |
| slow, 25 C | 42.15 to 42.54 | 43.58 to 43.98 |
| slow, 125 C (corner) | 44.07 to 44.50 | 44.64 to 45.07 |
| fast, -40 C (corner) | 59.46 to 59.90 | 56.20 to 56.61 |
| fast, 25 C | 59.91 to 60.35 | 57.75 to 58.16 |
| fast, 125 C | 63.90 to 64.38 | 59.46 to 59.91 |
| passives_fast_mos_slow | 66.79 to 67.57 | 59.14 to 59.78 |
| slow_cold | 42.51 to 42.89 | 42.61 to 42.97 |
| fast_hot_low | 62.94 to 63.62 | 59.06 to 59.68 |
| passives_slow_mos_fast | 41.06 to 41.37 | 42.38 to 42.71 |

At typical the current rises by 2.59 uA from -40 to 125 C (2.68 uA before), but it now rises evenly, where the old core stayed flat up to 25 C and rose only when hot. It is therefore 2.6% lower at both ends than before, with the same value at 25 C. The ring bench drives the v2i and the ring from fixed 50 uA sources, so its drift figures do not see this change, while the loop and model benches, which include the bias cell, do. VREF moved by 1.6 mV or less, startup_ns is 582, 825 and 432 ns at typical, slow and fast (616, 822 and 475 before), and the bias power at the three corners moved by 0.02 mW or less.

Two further checks were run on scratch decks at commit 468853a. With the bias feeding the ldo's IB and VREF, VREG reaches 0.97 V 547, 756 and 394 ns after EN at typical, slow and fast, and 452 to 596 ns at the crossings (574, 784 and 402 ns and 458 to 639 ns with the old core). An operating-point sweep of VCC from 2.375 to 2.625 V at typical moves the output current by 1.5%/V, where the old core moved it by 5.3%/V.

The cell was merged and taken out again before any CI run. With it, the loop bench at slow (`tclsh tools/bench.tcl loop slow DIR` on the netlists of commit 363f966, schematic blocks) gave a step error of 21.98% against the 20% of the model_agreement row (16.3% in the CI run of ff62bf2). The slow lock voltage moved from 0.377 to 0.357 V and the lock skew from -848 to -1027 ps, while the bench's lock-skew estimate stayed at -810 ps, so the transistor pair started 172 and 272 ps off its own lock skew. Every other loop row held at slow and fast. The core comes back with a loop bench whose pair starts near its own lock skew at slow.
