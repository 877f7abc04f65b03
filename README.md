# umber-pulse

umber-pulse is an integer-N clock synthesizer IP on IHP SG13G2 for the DRAM PHY of a
memory controller. It multiplies a 100 MHz reference by N = 24 to 29 and gives four
quadrature phases at 2.4 to 2.9 GHz, taken straight from the stages of a four-stage
npn13G2 CML ring with a 3-bit band bank. The loop filter is a switched-resistor network
with no charge pump. The PFD switches C1 to a regulated 1.0 V rail or to ground through
R1, and non-overlapping pulses cut from the divider's stage outputs gate R2 and R3, so
ripple on C1 never reaches the tuning node and R3 acts about N/2 times larger. The loop
gain is trimmed in the v2i, in sixteen steps of 1.08 (GAIN<3:0>), by a switched bridge
between two follower sources around a fixed centre current.

```
 REFIN - refrx - REF -+---------- pfd -- UP/DN --+        VREG (1.0 V) - ldo - bias
                      |           ^ DIV          v
                      |                         lpf -- VTUNE -- v2i -- ITUNE -- ring -- PH0..PH3 -- cmlbuf x4 -- CKI, CKQ
                      |           P2, P3 - pulsegen <- MO2..MO4 <- mmd <- cmlbuf (stage 1) <-+
                      +- ctrl (rtl/ctrl.sv, REF clock): band, gain, preset, enables, lock, error
```

## Results

The table is written by `make datasheet` from one whole CI run, which its first line names.
The rows of signoff/pll.toml are simulated on the schematic netlists with estimated wire
loads, and ring_top_band and ring_top_band_ip on the extracted ring, v2i, buffers, bias cell,
regulator and first divider cell (signoff/ring.toml). The
corners are typical (tt, 25 C, 1.2 V and 2.5 V), slow (ss and wcs, 125 C, -5%) and fast (ff
and bcs, -40 C, +5%). The loop rows are from N = 29: lock and TIE from the settling run with
the fitted oscillator and divider, count, correction, spur, gaps and power from the
ten-period transistor runs, and the step error from both (see The loop bench). Bandwidth,
phase margin, lock time, supply jitter and integrated jitter are figures of the model that
the model bench fits to the block netlists at each corner, and integrated jitter is an
estimate. A range gives the least and greatest of the values printed for N = 24 to 29. The
last rows are the project's own, from the block benches.

<!-- results: written by make datasheet (tools/datasheet.tcl) from build/signoff/pll, build/signoff/ring and build/ci/run.txt -->

These results are from the `.ci/run` of commit 9ebb80e on 2026-12-25 18:58 UTC, which took 5621 s (signoff/pll.toml SIGNOFF OPEN, signoff/ring.toml SIGNOFF PASS, signoff/product.toml SIGNOFF OPEN), and were written by `make datasheet` (tools/datasheet.tcl) from its sign-off reports. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give.

| Row | Limit | Typical | Slow | Fast | Made by | Status |
|---|---|---|---|---|---|---|
| lock_typical | max 100 ppm | 30.22 | n/a | n/a | loop bench | met |
| lock | max 100 ppm | 30.22 | 1.772 | 15.58 | loop bench | met |
| transistor_count | max 0 | 0 | 0 | 0 | loop bench | met |
| transistor_correction | min 1 % | 42.92 | 41.5 | 69.02 | loop bench | met |
| band_low | max 2.4 GHz | 1.807 | 1.59 | 2.004 | ring bench | met |
| band_high | min 2.9 GHz | 4.293 | 3.441 | 5.126 | ring bench | met |
| band_overlap | min 10 % | 39.34 | 31.62 | 48.04 | ring bench | met |
| ref_spur | max -35 dBc | -53.63 | -54.66 | -51.28 | loop bench | met |
| det_jitter | max 6 ps | 3.564 | 0.8762 | 1.686 | loop bench | met |
| r3_on_time | max 1.0 ns | 0.8176 | 0.7807 | 0.8697 | reff bench | met |
| r3_multiplication | min 10 | 18.23 | 18.76 | 18.71 | reff bench | met |
| pulse_gap | min 0 ps | 711.1 | 595.4 | 792.4 | loop bench | met |
| bandwidth | min 1.5, max 3.0 MHz | 2.249 to 2.42 | 1.633 to 2.42 | 2.246 to 2.842 | model bench | met |
| phase_margin | min 50 deg | 64.84 to 65.14 | 65.4 to 67.14 | 62.49 to 63.59 | model bench | met |
| lock_time | max 10 us | 5.74 to 8.39 | 6.38 to 8.39 | 5.74 to 7.11 | model bench | met |
| integrated_jitter | max 10 ps | n/a | 10.7 | n/a | model bench | pending |
| model_agreement | max 20 % | 6.717 | 15.89 | 2.531 | loop bench | met |
| power | max 50 mW | 34.42 | n/a | n/a | loop bench | met |
| quadrature | min -5, max 5 ps | -12.49 to 11.22 | - | - | ring_mismatch bench | stretch (no value at slow, fast) |
| supply_jitter | max 3 ps | 162.6 to 172.5 | 135.5 to 220 | 132.4 to 162.8 | model bench | stretch |
| logic_bench | max 0 | 0 | n/a | n/a | logic bench | met |
| logic_reset | max 0 | 0 | n/a | n/a | logic bench | met |
| logic_setup | min 0 ns | 0.5212 | n/a | n/a | flow bench | met |
| logic_hold | min 0 ns | 0.0596 | n/a | n/a | flow bench | met |
| logic_route | max 0 | 0 | n/a | n/a | flow bench | met |
| ring_top_band | min 2.9 GHz | 3.955 | 3.113 | 4.879 | ring bench (signoff/ring.toml), IB from the bias cell, VREG from the regulator, the IP's buffer loads, every cell extracted | met |
| ring_drift | min -3, max 3 % | -0.1856 | -2.434 | 2.348 | ring bench | met |
| pfd_wide_in_lock | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_wide_miss | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_enable | max 0 | 0 | 0 | 0 | pfd bench | met |
| refrx_duty_square | min 45, max 55 % | 50.81 | 51.09 | 50.54 | refrx bench | met |
| refrx_duty_sine | min 45, max 55 % | 53.71 | 53.36 | 54.01 | refrx bench | met |
| div23_cml_ratio2 | min 1.95, max 2.05 | 2 | 1.999 | 2 | div23_cml bench | met |
| div23_cml_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_cml bench | met |
| div23_cml_fmax | min 5 GHz | 9 | 6.5 | 10 | div23_cml bench | met |
| div23_cml_vce | max 1.5 V | 1.331 | 1.199 | 1.413 | div23_cml bench | met |
| cml2cmos_width | min -40, max 40 ps | 9.151 | -3.442 | 16.24 | cml2cmos bench | met |
| ldo_vreg | min 0.97, max 1.03 V | 0.997 | 0.9952 | 0.9987 | ldo bench | met |
| bias_vref | min 0.97, max 1.03 V | 1.007 | 1.012 | 1.004 | bias bench | met |
| bias_current_low | min 35 uA | 49.75 | 44.07 | 59.46 | bias bench | met |
| bias_current_high | max 65 uA | 50.15 | 44.5 | 59.9 | bias bench | met |
| div23_tspc_ratio2 | min 1.95, max 2.05 | 2 | 2 | 2 | div23_tspc bench | met |
| div23_tspc_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_tspc bench | met |
| mmd_count_29_fmax | min 28.5, max 29.5 | 29 | 29 | 29 | mmd bench | met |
| mmd_count_24_fmax | min 23.5, max 24.5 | 24 | 24 | 24 | mmd bench | met |
| mmd_vce | max 1.5 V | 1.233 | 1.15 | 1.433 | mmd bench | met |
| pulse_gaps_open_loop | min 500 ps | 689.2 | 564.9 | 772.4 | pulsegen bench | met |
| r3_pulse_n24 | max 1.0 ns | 0.8366 | 0.8267 | 0.8472 | pulsegen bench | met |
| ring_top_band_ip | min 2.9 GHz | 3.955 | 3.113 | 4.879 | ring bench (signoff/ring.toml), IB from the bias cell, VREG from the regulator, the IP's buffer loads, every cell extracted | met |

<!-- end of results -->


The drawn ring, v2i, output buffer, bias cell, regulator and first divider cell are judged by
signoff/ring.toml: DRC, LVS and extraction, the rows ring_top_band and ring_top_band_ip (the top of the fastest band, at
least 2.9 GHz), and the planted layout fault band_cap_open (the strap of one band capacitor
cut in a patched copy of layout/ring.tcl), which LVS must catch. Its bench
(benches/ring_top.sp) runs band 7 at VTUNE 0.8 V and v2i code 15 as umber_pulse runs it:
IB from the bias cell, VREG from the regulator, CKI and CKQ on the loop decks' 8.1 um
cap_cmim, the divider clock into the first div23_cml cell and the dummy buffer open, every
one of them extracted. In the CI run of df49eed the configuration gave SIGNOFF PASS, with
3.955, 3.113 and 4.879 GHz at typical, slow and fast. The deck hints every node at its
operating point on the extraction (tools/ring_top_nodeset.tcl writes the hints), and `make
test` runs its operating point in shuffled device orders on the extraction and on the
schematics. The configuration signs off on the project's own extraction (`make extract`): Magic's netlist from `signoff
extract` with parallel fingers and units merged, floating nets folded into the couplings
between their neighbours, and the capacitors under 10 aF left out after the fold
(tools/merge_parallel.tcl), which keeps 70 to 100% of Magic's capacitance.
signoff/pll.toml still simulates the schematics with their wire loads, whose phase-node
estimate (15 fF) now matches the drawn routes (doc/ring_layout.md gives the figures of the
ring, model and loop benches on the extraction, and the pending row ring_layout what is still
open there). tools/bench.tcl takes the same cells as signoff/pll.toml. One 12 ns ring
transient at typical (band 4, VTUNE 0.5 V) took 12.4 to 12.6 s of CPU on the extraction,
against 11.5 s on the schematic cells with wire loads, on the shared machine outside CI
(commit d3eeb3d). The v2i is drawn with its trim (12,285 um2).
doc/ring_layout.png, written by `make plot` (tools/layout_plot.py), shows the drawn ring.

### In the product's conditions

signoff/product.toml runs the model bench on the extraction of the six drawn blocks, with
the ring decks fed by the bias cell and the regulator and loaded as umber_pulse loads them,
while the blocks that are not drawn yet run from their schematics. Its rows are held at
typical, slow and fast and at the crossings slow_cold (ss and wcs, -40 C) and fast_hot_low
(ff and bcs, 125 C), both on the slow corner's supplies, except integrated jitter, which is
held at slow alone. Bandwidth, phase margin and lock time are also held at every residual
within two counts of the one that the band rule gives, with the code that the gain table
gives there (rows bandwidth_drift, phase_margin_drift and lock_time_drift).

<!-- product: written by make datasheet (tools/datasheet.tcl) from build/signoff/product and build/ci/run.txt -->

From signoff/product.toml in the CI run of commit 9ebb80e, which gave SIGNOFF OPEN. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give.

| Row | Limit | Typical | Slow | Fast | Slow_cold | Fast_hot_low | Made by | Status |
|---|---|---|---|---|---|---|---|---|
| bandwidth | min 1.5, max 3.0 MHz | 2.222 to 2.365 | 1.823 to 2.434 | 2.334 to 2.716 | 2.618 to 3.572 | 1.724 to 2.014 | model bench | pending |
| phase_margin | min 50 deg | 64.8 to 65.33 | 64.86 to 66.78 | 63.1 to 63.88 | 51.76 to 64.82 | 62.44 to 63.49 | model bench | met |
| lock_time | max 10 us | 5.1 to 7.11 | 5.74 to 8.39 | 5.74 to 7.75 | 5.74 to 12.23 | 5.74 to 7.75 | model bench | pending |
| integrated_jitter | max 10 ps | n/a | 10.32 | n/a | n/a | n/a | model bench | pending |
| bandwidth_drift | min 1.5, max 3.0 MHz | 1.951 to 2.465 | 1.569 to 2.436 | 1.983 to 2.853 | 2.618 to 3.679 | 1.584 to 2.014 | model bench | pending |
| phase_margin_drift | min 50 deg | 64.69 to 65.39 | 64.86 to 67.49 | 63.05 to 63.92 | 51.25 to 64.82 | 60.84 to 63.88 | model bench | met |
| lock_time_drift | max 10 us | 5.1 to 7.75 | 5.74 to 9.03 | 5.1 to 7.75 | 5.74 to 12.23 | 5.74 to 7.75 | model bench | pending |

<!-- end of product -->

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, OpenVAF, Icarus
Verilog, Verilator, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout,
Netgen, tclsh, and python3 with numpy, pytest and matplotlib (.ci/run puts the Python
packages in a venv under build/). Sign-off is the command `signoff`, which
the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand on the pending list (signoff/pending) a clean run ends with
SIGNOFF OPEN.

Run the main job, which netlists the schematics and runs every bench of the sign-off
configurations at every corner, with the planted faults:

    make signoff

Pass the tests of the measurement code, the fitted model, the loop figures, the generators,
the band rule, the divider's operating point and the report readers:

    make test

Each target below was tried once as a new user would, in a fresh clone with an empty HOME,
on the shared eight-core machine while other simulations ran, so the wall times are loose.

| Target | What it does | Trial |
|---|---|---|
| `make netlist` | xschem netlists of every leaf schematic in build/netlist | 1 s (697a4ef) |
| `make layout` | the six drawn blocks (ring, v2i, buffer, bias cell, regulator, first divider cell) from layout/*.tcl in build/layout | inside make extract |
| `make extract BLOCK=ring` | the block drawn and extracted, with parallel devices merged, into build/extracted-own (all six without BLOCK) | 19 s for the first three with their layout, 11 s of CPU (363f966); all six not timed |
| `make plot` | doc/ring_layout.png from the drawn ring | not tried |
| `make bench BLOCK=ring CORNER=typical` | one bench at one corner, outside the sign-off command | 698 s, 407 s of CPU (363f966) |
| `make model CORNER=fast` | the model bench at one corner (bandwidth, phase margin, lock time and supply jitter for N = 24 to 29) | 1012 s with MODEL_JOBS=1, 741 s of CPU (363f966), before its ring decks took the bias cell and the regulator; `tclsh tools/bench.tcl -config signoff/product.toml model fast DIR` on the extraction took 1733 s of CPU (9bd56c6) |
| `make budget` | the model bench at slow with the noise budget, its plot in build/run/model-slow | 764 s with MODEL_JOBS=1, 714 s of CPU, rj_ps 9.558 as in CI (4bc5979) |
| `make logic` | gain-table generator tests, Verilator lint, a Yosys synthesis, the reset test and the logic bench | 135 s with the netlists, 111 s of CPU, failures = 0 (4bc5979) |
| `make flow` | the control logic through the kit's OpenROAD flow on copies in build/flow, and its timing session | 1131 s with FLOW_THREADS=1, 652 s of CPU (363f966) |
| `make loop CORNER=typical N=29` | the loop bench with all 40 periods on transistors | 7437 s, 6976 s of CPU of which 5729 s in the 40-period run (363f966): lock 50.2 ppm, TIE 5.21 ps over the last ten periods from a 75 ps start, count error 0, spur -55.4 dBc, gaps 712 ps, power 34.4 mW |
| `make test` | the Tcl tests of the generators, the band rule, the crossing runner, the flow's report reader, the divider's operating point in shuffled device orders and the datasheet generator, then pytest | 53 s, passed (363f966) |
| `make signoff` | `signoff run` on signoff/pll.toml, signoff/ring.toml and signoff/product.toml | not tried (hours of CPU, see the CI history below) |
| `make datasheet BUILD=DIR` | the two results tables of this README, the generated parts of doc/datasheet.md and three of its plots, from the sign-off reports, bench logs and run record of the CI run whose build folder DIR is (build by default) | 14 s on the build folder of the CI run of ff62bf2 (4bc5979); before that a clone without a CI run stopped on a missing build/ci/run.txt, and now names BUILD |

.ci/run installs what it uses, runs `make netlist`, `make layout`, `make extract` and `make test`, prints
the pending list and runs `signoff run` on the configurations in signoff/ side by side. The
whole runs on eight cores so far:

| Commit | Time | Verdict |
|---|---|---|
| edab5c0 | 5916 s | FAIL: the reff bench overran its 30 minutes at fast beside the loop bench |
| aa2d3bf | 7566 s | FAIL: the loop bench, carrying the model fit run, overran its 90 minutes at every corner |
| 937207f | 6706 s | FAIL (the project's CI): the loop bench overran its 90 minutes at slow |
| 01c6e46 | 6326 s | FAIL on signoff/ring.toml: its ring bench at fast on the drawn blocks overran 30 minutes; signoff/pll.toml SIGNOFF OPEN (spec 41 of 45 rows met in 4560 s, every loop bench done, slow in 72 minutes) |
| bcfe3f3 | 6658 s | PASS: signoff/pll.toml SIGNOFF OPEN (spec 41 of 45 items in 5015 s, faults 1 of 3 in 1553 s), signoff/ring.toml SIGNOFF PASS (DRC 1210 s, spec 5152 s) |
| 569a4b2 | 3022 s | FAIL on the faults check of signoff/pll.toml: the patch of band_bits_swapped, written for the placed ring schematic, did not apply to the wired one; spec OPEN, 43 of 45 items in 2620 s (bandwidth and phase margin, both pending); loop cpu_path_s 1555, 1295 and 1564 s at typical, slow and fast; signoff/ring.toml SIGNOFF PASS |
| 3283e32 | 2585 s | FAIL on two rows of signoff/pll.toml: the effective-resistance bench at fast stopped on a falling edge that crossed half height twice (r3_on_time and r3_multiplication gave no value), and ring_mismatch still wired the old v2i (stretch row, not measured); spec 43 of 45 items in 1896 s, every loop row met, faults 3 of 3 caught in 644 s; signoff/ring.toml SIGNOFF PASS |
| ff62bf2 | 2685 s | PASS: signoff/pll.toml SIGNOFF PASS (spec 45 of 45 items in 1992 s, faults 3 of 3 caught in 649 s; loop cpu_path_s 867, 1176 and 1186 s at typical, slow and fast), signoff/ring.toml SIGNOFF PASS |
| 103213f | 4695 s | PASS: signoff/pll.toml SIGNOFF PASS (spec 45 of 45 items in 3780 s, faults 3 of 3 caught in 826 s; loop cpu_path_s 1730, 2222 and 2216 s at typical, slow and fast), signoff/ring.toml SIGNOFF PASS; for its first 20 minutes the machine also carried up to six simulations of other work |
| dced547 | 3610 s | PASS: signoff/pll.toml SIGNOFF PASS (spec 47 of 47 items in 2836 s, faults 3 of 3 caught in 704 s; loop cpu_path_s 1900, 1541 and 1501 s at typical, slow and fast; model_crossings 1061 s of CPU), signoff/ring.toml SIGNOFF OPEN (ring_top_band and ring_top_band_ip pending while the bias cell, regulator and divider cell are undrawn; every drawn check passed) |
| 4f16215 | 3388 s | PASS: signoff/pll.toml SIGNOFF PASS (spec 47 of 47 items in 2664 s, faults 3 of 3 caught in 673 s; loop cpu_path_s 1759, 1389 and 1401 s at typical, slow and fast), signoff/ring.toml SIGNOFF OPEN (the same two rows pending); documents, pending text and the datasheet generator changed since dced547 |
| f5356e0 | 3008 s | PASS, as the landing check reported it; its logs were not kept here |
| 7631610 | 3146 s | PASS: signoff/pll.toml SIGNOFF PASS (spec 47 of 47 items in 2394 s, faults 3 of 3 caught in 640 s; loop cpu_path_s 1582, 1245 and 1234 s at typical, slow and fast; model_crossings 984 s of CPU), signoff/ring.toml SIGNOFF PASS (every cell of the ring bench drawn) |
| 827eb3d | over 7140 s | not finished: at 119 minutes signoff/pll.toml was in its faults; signoff/product.toml SIGNOFF OPEN (spec 1 of 4 in 3326 s, model_cpu_s 1778 to 2701 s a place), signoff/ring.toml SIGNOFF PASS; the landing check's run of the same commits also ran past its 7200 s |
| df49eed | 4446 s | exit 0: signoff/pll.toml SIGNOFF OPEN (spec 44 of 45 items in 3568 s, integrated_jitter pending; faults 3 of 3 caught in 714 s; loop cpu_path_s 2036, 1593 and 1688 s at typical, slow and fast), signoff/product.toml SIGNOFF OPEN (spec 1 of 4 in 1438 s, three rows pending; model_cpu_s 774 to 1164 s a place), signoff/ring.toml SIGNOFF PASS |
| be44ff5 | 5124 s | exit 0: signoff/pll.toml SIGNOFF OPEN (spec 44 of 45 items in 3781 s, integrated_jitter pending; faults 3 of 3 caught in 1169 s; loop cpu_path_s 1964, 1561 and 1545 s at typical, slow and fast), signoff/product.toml SIGNOFF OPEN (spec 2 of 7 in 1901 s, five rows pending; model_cpu_s 1098 to 1507 s a place), signoff/ring.toml SIGNOFF PASS |
| c921959 | stopped at about 5500 s | FAIL on signoff/product.toml: the model bench at slow_cold found no operating point on its band deck with the v2i as now drawn (failure note on the model bench's operating point at slow_cold); signoff/ring.toml SIGNOFF PASS; signoff/pll.toml was stopped while it ran |
| 1393ce1 | stopped at about 2750 s | FAIL on signoff/product.toml: with the smaller gmin step at every place the band deck at slow found no operating point; signoff/ring.toml SIGNOFF PASS; signoff/pll.toml was stopped while it ran |
| 9ebb80e | 5621 s | exit 0: signoff/pll.toml SIGNOFF OPEN (spec 44 of 45 items in 4343 s, integrated_jitter pending; faults 3 of 3 caught in 1091 s; loop cpu_path_s 2229, 1734 and 1892 s at typical, slow and fast), signoff/product.toml SIGNOFF OPEN (spec 2 of 7 in 2368 s, five rows pending; model_cpu_s 1285 to 1903 s a place), signoff/ring.toml SIGNOFF PASS |

The run of 9ebb80e is the one that the results tables name: a fresh clone with an empty
HOME, eight cores and CI=true, with nothing else on the machine. Its processes took 36,940 s
of user and 427 s of system CPU, so the eight cores were busy for about 84% of the run.
signoff/ring.toml is signed off. signoff/pll.toml and signoff/product.toml end SIGNOFF OPEN,
which is not signed off, with their misses on the pending list: integrated jitter at slow
(10.70 ps on the schematics and 10.32 ps on the extraction against 10 ps), and on the
extraction the bandwidth at slow_cold N = 25 and 28 (3.57 and 3.52 MHz, up to 3.68 MHz one
or two counts off the counted residual) and the lock time at slow_cold N = 29 (12.23 us).
Against the run of be44ff5 it took 497 s longer, with the same benches, the v2i's two spaces
beside wide metal widened, and the model bench's smaller gmin step at slow_cold; the loop
bench's longest path took 2229 s at typical against 1964. The stretch rows gate nothing:
quadrature gave a 3 sigma of -12.49 to +11.22 ps over 30 samples at typical, and supply
jitter 132 to 220 ps. The commit after 9ebb80e changes a
paragraph of Loop model; the commit after that holds what `make datasheet` writes from this
run, and the last one adds a sentence on this run to a failure note.

Outside CI, on a machine shared with other runs, the loop bench on all six extracted cells
(scratch copy of signoff/pll.toml on 37458a0) met every loop row at typical, slow and fast,
with 1229, 1165 and 1470 s of CPU on its longest path. At typical on the extraction the ring
bench took 505 s on one core, ring_mismatch 992 s of CPU for its 30 samples and the reff
bench 926 s (commit 53130ba).

## Control logic and model

rtl/ctrl.sv holds the start-up sequencer (preset asserted from reset, 160-cycle wait),
the band search of three windows and a fourth that counts band 0 or recounts the kept
band, the gain code from the (N, band) table corrected by the kept band's residual, lock
and loss of lock, the DIV-domain REF watchdog and the register block. doc/logic.md has
its ports, registers and the cases of the logic bench, which closes the loop around a
behavioural model in ngspice and runs ctrl through d_cosim.

models/gain_table.csv is written by tools/gain_table.tcl from the ring, v2i, lpf and
model benches (the ring's slope at v2i code 15, scaled to each code by the v2i's
transconductance ratio, and each (N, band) pair calibrated to the model's per-period
bandwidth), aimed at 2.5 MHz, above the window's centre, because the integrated jitter at
slow falls with the bandwidth, and the logic (through rtl/gain_table.svh, written by tools/gain_rom.tcl), the
model and the loop bench read it. The model bench (benches/model.tcl) measures the
blocks on each corner's netlists and fits a per-period model of the switched-resistor
loop, with the loop delay. It also runs ctrl through d_cosim around a banded Verilog-A
oscillator (models/vcoband.va) and the fitted per-period filter for the lock time from
enable, and at slow the noise budget (python/umber_pulse/budget.py): the ring's ISF from
charge kicks into one output, its device noise at frozen bias points with each source's
noise-modulating function, and .noise of the v2i and filter, shaped by the per-period loop
and integrated from 100 kHz to 50 MHz. It keeps each N's band by the logic's own search
rule (tools/band_rule.tcl).
doc/model.md describes it. Its bandwidths, lock times and jitter are model figures, and
the jitter is an estimate, not a transistor figure.

## The loop bench

benches/loop.tcl is the bench loop of signoff/pll.toml. It runs at N = 29 at every corner
in the specification's two runs, because 40 transistor periods do not fit in 30 minutes a
corner: a settling run of 40 periods with the fitted oscillator and divider
(models/vcodiv.va) and every other block on transistors, and a pair of ten-period runs
with every block on transistors, started in lock. Every deck it simulates is a plain file
in benches/ that reads its numbers from a loop_params.spice written into its own run
folder. The Tcl chooses the codes, fits the model, steps the voltage and prints the figures.

- Band and gain are chosen as the logic chooses them. Two decks side by side
  (loop_bands.sp) measure bands 0 to 3 and 4 to 7 at VTUNE = VREG/2 with bias, regulator,
  filter (preset asserted), v2i, ring and buffers. The band and its 128-cycle residual come
  from the logic's search rule (tools/band_rule.tcl), and the gain code from the table for
  (N, band) raised by the residual.
- Beside them the divider alone counts from a supply ramp (loop_divider_state.sp), and
  every named divider node is held at one instant of that count by .ic while each whole-IP
  deck finds its operating point. The divider's latch chain has many operating points with
  its clock held apart, and gmin stepping picked one by the order of the netlists' devices.
- The kept band 0.1 V above and below VREG/2 gives the tuning law as a parabola, beside the
  operating point of the IP without its divider (loop_hint_ip.sp).
- One open-loop whole-IP run (loop_open.sp, PFD off, C3 holding VTUNE) at the voltage that
  the law gives measures the DIV period and the first DIV edge there, and the oscillator and
  divider are fitted to its edges. One step along the fitted law gives the lock voltage.
- Two lock-state runs of 60 periods side by side, with the fitted model and C3 started
  4 mV apart, give by interpolation the filter voltages and the lock skew where C3 no
  longer drifts. C3 settles over microseconds, and a settling run started from its own end
  state alone missed lock at typical. With the trimmed v2i the loop needs about 55 periods
  to carry the phase to its in-lock skew of 0.4 to 0.8 ns, so 25 periods were too few
  (doc/failures/loop-lock-state-trimmed.md).
- The pair (loop_pair.sp) starts from the open-loop run's own operating point with the
  filter at the lock state and REF 50 ps either side of the lock skew. Count, spur and
  gaps are the worse of the two runs, power is the +50 ps run's, and `correction_pct` comes
  from the difference of their phase errors, which starts at 100 ps and in which the lock
  skew cancels.
- Beside the pair the settling run (loop_settle.sp) starts 50 ps off the lock skew. It is
  judged against its own settled skew (the mean of its last ten periods) and run again from
  its own end state while its start lies more than 10 ps from 50 ps. `lock_ppm` and
  `tie_pp_ps` come from the run that started within the window, and both start errors are
  printed.
- `step_error_pct` is 100 x the largest |d(k)/d(0) - m(k)/m(0)| over REF edges k = 0 to 10,
  where d(k) is the +50 ps run's DIV minus REF error less the -50 ps run's, and m(k) is the
  settling run's error less its settled skew.

A whole-IP deck whose operating point fails is run again along the next path (the partial
hints held by .ic or offered as .nodeset, each with and without the plain Newton pass), a
settling deck with and without the plain Newton pass, and the bench fails when every path
fails. The bench prints the CPU time of every run (`cpu_*_s`) and of its longest path
(`cpu_path_s`, the sum over its stages of the longest run or chain of runs in each).
On commit 7eecc58, the three corners side by side outside the sign-off command, the runs
took in seconds of CPU:

| Stage | Runs | Typical | Slow | Fast |
|---|---|---|---|---|
| band decks and divider state | bands_low, bands_high; divider_state | 51.3, 53.6; 69.2 | 54.8, 57.5; 61.0 | 72.7, 79.7; 73.5 |
| tuning law and IP hint | slope_up, slope_down, hint_ip | 13.4, 13.4, 2.6 | 15.1, 14.7, 3.3 | 17.5, 17.4, 2.3 |
| open-loop run | open | 95.6 | 134.1 | 134.8 |
| lock-state runs | lock_high, lock_low | 321.3, 320.6 | 350.9, 325.9 | 311.8, 326.3 |
| pair beside the settling runs | loop_plus, loop_minus; settle (runs) | 442.7, 443.1; 380.3 (3) | 424.6, 437.5; 358.9 (2) | 572.2, 592.4; 375.9 (2) |
| longest path, cpu_path_s | | 1584.4 | 1265.4 | 1293.3 |

They gave lock 29.8, 3.25 and 12.3 ppm, TIE 3.51, 0.79 and 1.36 ps, count error 0,
correction 42.8, 41.4 and 59.3%, spur -53.6, -54.6 and -51.4 dBc, step error 6.94, 16.30
and 6.73% and power 34.4 mW at typical (gain codes 12, 15 and 8 in bands 4, 7 and 2).

The same runs take up to twice as long on a loaded machine, so the figure that counts is
the one of the whole CI run below.

`python3 -m umber_pulse.plot --data settle.data --out FILE` draws the DIV minus REF phase
error and the output frequency error of a settling run from its settle.data. The plots of
doc/datasheet.md (tuning curves, the model's lock from enable and the noise budget) are
written by `make datasheet` from the same CI run as the results table.

The transistor decks contain no ideal element between the blocks. Static control bits
(band, gain, N, window, enables) come from DC sources at the values that the logic would
drive. The deck holds the divider clock 0.35 V apart and the divider's latches at their
counted state by .ic while the operating point is found, because ngspice finds none with
the ring balanced, and the whole-IP deck also starts the ring with a 60 ps, 200 uA current
pulse into one ring output at t = 0. Both act before the first REF edge only.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block, sizes explained beside each device |
| layout/ | Magic scripts of the drawn ring, v2i and output buffer |
| spice/ | the levels above the leaf cells: mmd.spice and umber_pulse.spice |
| rtl/ | the control logic and its generated gain table |
| models/ | the gain table and the fitted oscillator and divider in Verilog-A |
| benches/ | an ngspice deck for every leaf cell, the model, logic and loop benches |
| python/umber_pulse/ | the effective-resistance bench and the spur, TIE and lock-frequency extraction |
| tests/ | pytest tests, logic generator tests, planted faults in tests/faults/, inputs written here in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, datasheet, logic and model notes, failure notes and plots |
| tools/ | the bench runner, the crossing runner, the gain-table generators and the VCE probe writer |

The leaf schematics are wired diagrams drawn in xschem, with the reason for each size beside
the device, and they are the source of every netlist. Each was redrawn from an earlier grid of
labelled devices, and netgen matched the redrawn cell's netlist with the earlier one, device
for device and with equal parameters.
