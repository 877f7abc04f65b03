# Test page

Text above the results stays.

<!-- results: written by make datasheet -->

These results are from the `.ci/run` of commit 0123456 on 2026-12-21 09:30 UTC, which took 6326 s (signoff/pll.toml SIGNOFF OPEN, signoff/ring.toml SIGNOFF PASS, signoff/product.toml SIGNOFF FAIL), and were written by `make datasheet` (tools/datasheet.tcl) from its sign-off reports. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give.

| Row | Limit | Typical | Slow | Fast | Made by | Status |
|---|---|---|---|---|---|---|
| lock_typical | max 100 ppm | 18.3 | n/a | n/a | loop bench | met |
| bandwidth | min 1.5, max 3.0 MHz | 2.98 to 3.744 | 2.158 to 3.728 | 4.184 to 5.33 | model bench | pending |
| phase_margin | min 50 deg | 50.25 to 57.22 | 51.95 to 60.65 | 48.77 to 54.44 | model bench | missed |
| ref_spur | max -35 dBc | -48.33 | -48.82 | - | loop bench | pending (no transistor run at fast \| not yet) |
| integrated_jitter | max 10 ps | n/a | 8.97 | n/a | model bench | met |
| quadrature | min -5, max 5 ps | - | - | - | ring_mismatch bench | stretch (the mismatch bench is not built yet) |
| supply_jitter | max 3 ps | 67.82 to 85.63 | 125.1 to 222.4 | 19.96 to 26.3 | model bench | stretch |
| ring_top_band | min 2.9 GHz | 3.917 | 3.066 | 4.803 | ring bench (signoff/ring.toml), IB from the bias cell, VREG from the regulator, the IP's buffer loads, every cell extracted | met |
| ring_drift | min -3, max 3 % | -0.7444 | -1.823 | 0.1833 | ring bench | met |
| pfd_enable | max 0 | 0 | - | 0 | pfd bench | missed (no value at slow) |
| die_area | max 60000 um2 | 50430 | n/a | n/a | flow bench | met |
| bias_leakage | max 1e-6 A | 1.2e-9 | 2e-9 | 2.346e-9 | bias bench | met |

<!-- end of results -->

Text below the results stays.

<!-- product: written by make datasheet -->

From signoff/product.toml in the CI run of commit 0123456, which gave SIGNOFF FAIL. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give.

| Row | Limit | Typical | Slow | Fast | Slow_cold | Fast_hot_low | Made by | Status |
|---|---|---|---|---|---|---|---|---|
| bandwidth | min 1.5, max 3.0 MHz | 2.215 to 2.56 | 1.81 to 2.47 | 2.33 to 2.61 | 1.93 to 2.881 | 1.72 to 2.35 | model bench | met |
| phase_margin | min 50 deg | 63.1 to 64.9 | 64.2 to 66.5 | 61.8 to 63.2 | 57.4 to 61 | 48.62 to 58.3 | model bench | missed |
| lock_time | max 10 us | 5.74 to 7.75 | 5.1 to 7.75 | 5.1 to 7.11 | 6.02 to 9.03 | - | model bench | pending (no lock run at fast_hot_low yet) |
| integrated_jitter | max 10 ps | n/a | 9.617 | n/a | n/a | n/a | model bench | met |

<!-- end of product -->

Text below the product table stays.
