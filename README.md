# umber-pulse

umber-pulse is an integer-N clock synthesizer IP on IHP SG13G2 for the DRAM PHY of a
memory controller. It multiplies a 100 MHz reference by N = 24 to 29 and gives four
quadrature phases at 2.4 to 2.9 GHz, taken straight from the stages of a four-stage
npn13G2 CML ring with a 3-bit band bank. The loop filter is a switched-resistor network
with no charge pump. The PFD switches C1 to a regulated 1.0 V rail or to ground through
R1, and non-overlapping pulses cut from the divider's stage outputs gate R2 and R3, so
ripple on C1 never reaches the tuning node and R3 acts about N/2 times larger.

```
 REFIN - refrx - REF -+---------- pfd -- UP/DN --+        VREG (1.0 V) - ldo - bias
                      |           ^ DIV          v
                      |                         lpf -- VTUNE -- v2i -- ITUNE -- ring -- PH0..PH3 -- cmlbuf x4 -- CKI, CKQ
                      |           P2, P3 - pulsegen <- MO2..MO4 <- mmd <- cmlbuf (stage 1) <-+
                      +- ctrl (rtl/ctrl.sv, REF clock): band, gain, preset, enables, lock, error
```

## Results

<!-- results: written by make datasheet (tools/datasheet.tcl) from build/signoff/pll, build/signoff/ring and build/ci/run.txt -->

Every figure is from schematic netlists with estimated wire loads, at the corners of the
specification (typical: tt, 25 C, 1.2 V and 2.5 V; slow: ss and wcs, 125 C, -5%; fast: ff
and bcs, -40 C, +5%). The loop rows come from the loop bench on commit e20f007, run at the
three corners by tools/bench.tcl outside the sign-off command, with the same script,
netlists and corner headers that `signoff run` uses. The logic flow rows come from `make flow`
on commit 7bf5fbb. Every other row comes from `.ci/run` on a fresh
clone of commit edab5c0, and the fast figures of r3_on_time and r3_multiplication from the
`.ci/run` of commit aa2d3bf. The loop rows are from N = 29: lock and TIE from the settling
run with the fitted oscillator and divider, count, correction, spur, gaps and power from
the ten-period transistor runs, and the step error from both (see below). The bandwidth,
phase margin, lock time, supply jitter and integrated jitter are figures of the model that
the model bench fits to the block netlists, and the integrated jitter is an estimate. A
dash marks a figure that no run has given, and a range gives the least and greatest of
the values printed for N = 24 to 29. The last rows are the project's own, from the block
benches.

| Row | Limit | Typical | Slow | Fast | Made by | Status |
|---|---|---|---|---|---|---|
| lock_typical | max 100 ppm | 18.3 |  |  | loop bench | met |
| lock | max 100 ppm | 18.3 | 34.43 | 33.21 | loop bench | met |
| transistor_count | max 0 | 0 | 0 | 0 | loop bench | met |
| transistor_correction | min 1 % | 73.7 | 71.23 | 96.8 | loop bench | met |
| band_low | max 2.4 GHz | 1.675 | 1.435 | 1.968 | ring bench | met |
| band_high | min 2.9 GHz | 4.533 | 3.458 | 5.721 | ring bench | met |
| band_overlap | min 10 % | 61.53 | 55.68 | 65.34 | ring bench | met |
| ref_spur | max -35 dBc | -48.33 | -48.82 | -44.64 | loop bench | met |
| det_jitter | max 6 ps | 2.145 | 3.242 | 3.869 | loop bench | met |
| r3_on_time | max 1.0 ns | 0.8228 | 0.8148 | 0.8679 | reff bench | met (fast: CI run of commit aa2d3bf) |
| r3_multiplication | min 10 | 18.23 | 18.87 | 18.4 | reff bench | met (fast: CI run of commit aa2d3bf) |
| pulse_gap | min 0 ps | 795.9 | 711.4 | 856.7 | loop bench | met |
| bandwidth | min 1.5, max 3.0 MHz | 2.98 to 3.744 | 2.158 to 3.728 | 4.184 to 5.33 | model bench | missed |
| phase_margin | min 50 deg | 50.25 to 57.22 | 51.95 to 60.65 | 48.77 to 54.44 | model bench | missed |
| lock_time | max 10 us | 5.1 to 7.11 (5.74 to 7.11 on 9d09593) | 5.1 to 7.75 | 5.74 to 7.11 | model bench | met |
| integrated_jitter | max 10 ps |  | 10.62 |  | model bench | missed |
| model_agreement | max 20 % | 4.295 | 9.485 | 5.796 | loop bench | met |
| power | max 50 mW | 34.11 |  |  | loop bench | met |
| quadrature | min -5, max 5 ps | - | - | - | mismatch bench | not measured (stretch) |
| supply_jitter | max 3 ps | 67.82 to 85.63 | 125.1 to 222.4 | 19.96 to 26.3 | model bench | missed (stretch) |
| logic_bench | max 0 | 1 |  |  | logic bench | missed |
| logic_reset | max 0 | 0 |  |  | logic bench | met |
| logic_setup | min 0 ns | 0.6921 |  |  | logic flow | met |
| logic_hold | min 0 ns | 0.0566 |  |  | logic flow | met |
| logic_route | max 0 | 0 |  |  | logic flow | met |
| ring_drift | min -3, max 3 % | -0.7444 | -1.823 | 0.1833 | ring bench | met |
| pfd_wide_in_lock | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_wide_miss | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_enable | max 0 | 0 | 0 | 0 | pfd bench | met |
| refrx_duty_square | min 45, max 55 % | 50.81 | 51.09 | 50.54 | refrx bench | met |
| refrx_duty_sine | min 45, max 55 % | 53.71 | 53.36 | 54.01 | refrx bench | met |
| div23_cml_ratio2 | min 1.95, max 2.05 | 2 | 1.999 | 2 | div23_cml bench | met |
| div23_cml_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_cml bench | met |
| div23_cml_fmax | min 5 GHz | 9 | 6.5 | 10 | div23_cml bench | met |
| div23_cml_vce | max 1.5 V | 1.326 | 1.199 | 1.413 | div23_cml bench | met |
| cml2cmos_width | min -40, max 40 ps | 7.576 | -3.215 | 14.57 | cml2cmos bench | met |
| ldo_vreg | min 0.97, max 1.03 V | 0.997 | 0.9951 | 0.9987 | ldo bench | met |
| bias_vref | min 0.97, max 1.03 V | 1.001 | 1.001 | 0.9994 | bias bench | met |
| bias_current_low | min 35 uA | 49.75 | 44.07 | 59.46 | bias bench | met |
| bias_current_high | max 65 uA | 50.15 | 44.5 | 59.9 | bias bench | met |
| div23_tspc_ratio2 | min 1.95, max 2.05 | 2 | 2 | 2 | div23_tspc bench | met |
| div23_tspc_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_tspc bench | met |
| mmd_count_29_fmax | min 28.5, max 29.5 | 29 | 29 | 29 | mmd bench | met |
| mmd_count_24_fmax | min 23.5, max 24.5 | 24 | 24 | 24 | mmd bench | met |
| mmd_vce | max 1.5 V | 1.233 | 1.15 | 1.433 | mmd bench | met |
| pulse_gaps_open_loop | min 500 ps | 774.2 | 679.5 | 834.6 | pulsegen bench | met |
| r3_pulse_n24 | max 1.0 ns | 0.8366 | 0.8294 | 0.8478 | pulsegen bench | met |

<!-- end of results -->


The drawn ring, v2i and output buffer are also judged by signoff/ring.toml: DRC, LVS and
extraction pass, and its one row, ring_top_band (the top of the fastest band, at least
2.9 GHz), is met on the extracted blocks at 3.92, 3.07 and 4.80 GHz at typical, slow and
fast (`signoff run -j 1 signoff/ring.toml` on commit aae72d5, outside CI).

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

Pass the tests of the measurement code, the fitted model, the loop figures, the generators
and the report readers:

    make test

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of every leaf schematic in build/netlist |
| `make bench BLOCK=ring CORNER=typical` | one bench at one corner, outside the sign-off command |
| `make model CORNER=fast` | the model bench at one corner (bandwidth, phase margin, lock time and supply jitter for N = 24 to 29) |
| `make budget` | the model bench at slow with the noise budget, and doc/phase_noise.png |
| `make logic` | gain-table generator tests, Verilator lint, a Yosys synthesis, the reset test and the logic bench |
| `make flow` | the control logic through the kit's OpenROAD flow on copies in build/flow, and its timing session |
| `make loop CORNER=typical N=29` | the loop bench with all 40 periods on transistors (not run) |
| `make test` | the Tcl tests of the generators, the crossing runner and the flow's report reader, then pytest |
| `make signoff` | `signoff run` on signoff/pll.toml and signoff/ring.toml |

.ci/run installs what it uses, runs `make netlist`, `make layout` and `make test`, prints
the pending list and runs `signoff run` on the configurations in signoff/ side by side. The
whole runs on eight cores so far:

| Commit | Time | Verdict |
|---|---|---|
| edab5c0 | 5916 s | FAIL: the reff bench overran its 30 minutes at fast beside the loop bench |
| aa2d3bf | 7566 s | FAIL: the loop bench, carrying the model fit run, overran its 90 minutes at every corner |
| 937207f | 6706 s | FAIL (the project's CI): the loop bench overran its 90 minutes at slow |
| 01c6e46 | 6326 s | FAIL on signoff/ring.toml: its ring bench at fast on the drawn blocks overran 30 minutes; signoff/pll.toml SIGNOFF OPEN (spec 41 of 45 rows met in 4560 s, every loop bench done, slow in 72 minutes) |

The loop bench's steps were then cut (see the failure note on the loop bench's time), which took its
critical path at slow from 75 to 53 minutes of CPU and its whole CPU from 144 to 90
minutes, with the model fit back in. The ring configuration's bench has had 60 minutes
since the run of 01c6e46, and no whole CI run has checked that yet.

## Control logic and model

rtl/ctrl.sv holds the start-up sequencer (preset asserted from reset, 160-cycle wait),
the band search of three windows and a fourth that counts band 0 or recounts the kept
band, the gain code from the (N, band) table corrected by the kept band's residual, lock
and loss of lock, the DIV-domain REF watchdog and the register block. doc/logic.md has
its ports, registers and the cases of the logic bench, which closes the loop around a
behavioural model in ngspice and runs ctrl through d_cosim.

models/gain_table.csv is written by tools/gain_table.tcl from the ring, lpf and model
benches, and the logic (through rtl/gain_table.svh, written by tools/gain_rom.tcl), the
model and the loop bench read it. The model bench (benches/model.tcl) measures the
blocks on each corner's netlists and fits a per-period model of the switched-resistor
loop, with the loop delay. It also runs ctrl through d_cosim around a banded Verilog-A
oscillator (models/vcoband.va) and the fitted per-period filter for the lock time from
enable, and at slow the noise budget (python/umber_pulse/budget.py): the ring's ISF from
40 charge kicks, its device noise at frozen bias points, and .noise of the v2i and
filter, shaped by the per-period loop and integrated from 100 kHz to 50 MHz.
doc/model.md describes it. Its bandwidths, lock times and jitter are model figures, and
the jitter is an estimate, not a transistor figure.

## The loop bench

benches/loop.tcl is the bench loop of signoff/pll.toml. It runs at N = 29 at every
corner in the specification's two runs, because 40 transistor periods with the search
do not fit in 30 minutes a corner. On commit e20f007 each ten-period transistor run took
1050 to 1339 s of CPU, so 40 periods with the search would take well over an hour a corner
on one thread.

- Band and gain are chosen as the logic chooses them. A deck of bias, regulator, filter
  (preset asserted), v2i, ring and buffers measures all eight bands at VTUNE = VREG/2,
  the band nearest N x 100 MHz is kept, and the gain code comes from the table for
  (N, band), raised by the residual count.
- The lock voltage is found in one whole-IP run with the PFD off and VTUNE held by a
  source through 1 ohm. ngspice pauses the transient at the end of each 11.5 ns level,
  the secant moves the source and the run resumes, until the step is under 0.3 mV. Each
  level is timed over N output periods from 0.5 ns after its step, which is one DIV
  period. A whole-IP deck whose operating point fails is run again along the next of six
  operating-point paths.
- A whole-IP run from its own operating point at the lock voltage, VTUNE held, fits the
  phase-domain oscillator and divider (models/vcodiv.va): its frequency and that of the
  search's first level give the tuning slope, and its edges give the divider's phases,
  with DIV's own edge time from mid-level to 90% of its rise. A search level that follows
  a VTUNE step still carries the ring's settling, so the levels alone gave the model up to
  three times the ring's slope.
- Two 25-period settling runs with that model and every other block on transistors
  start side by side from VTUNE and N1 where the model runs at N x 100 MHz, with C3 there
  and 4 mV below.
  In lock the switch charge holds VTUNE some millivolts above C3, and C3 settles over
  microseconds, so the C3 start of no C3 drift is interpolated, and the lock skew and the
  filter voltages of lock are taken there.
- The settling run for the figures starts from that state 50 ps off the lock skew and
  gives `lock_ppm` and `tie_pp_ps` over its last ten of 40 periods. An open-loop whole-IP
  run from the same state places the REF edges of two ten-period transistor runs, which
  start 50 ps either side of the lock skew. They give `count_error`, `spur_dbc` and
  `gap_ps` (the worse of the two), `power_mw` (the +50 ps run), and `correction_pct` from
  the difference of their phase errors, in which the lock skew cancels. Each run's start
  error is printed against the lock skew that the pair gives.
- `step_error_pct` is 100 x the largest |d(k)/d(0) - m(k)/m(0)| over REF edges k = 0 to 10,
  where d(k) is the +50 ps run's DIV minus REF error less the -50 ps run's, and m(k) is the
  settling run's error less its settled skew.

The bench prints the CPU time of each of its runs (`search_cpu_s`, `fit_cpu_s`,
`lock_skew_cpu_s`, `align_cpu_s`, `settle_cpu_s`, `loop_plus_cpu_s`, `loop_minus_cpu_s` and
the band and hint decks). The whole-IP runs take 60 points a VCO cycle, the settling run
50 and the lock-state runs 25. On commit e20f007, the three corners side by side outside
the sign-off command, they were in seconds of CPU:

| Run | Typical | Slow | Fast |
|---|---|---|---|
| band deck and slope | 220 | 227 | 285 |
| operating-point hints | 232 | 149 | 18 |
| search | 341 (2 levels) | 682 (5 levels) | 359 (2 levels) |
| fit run | 336 | 389 | 346 |
| lock-state runs (two) | 586 | 572 | 570 |
| alignment run | 249 | 355 | 237 |
| settling run | 841 | 821 | 803 |
| transistor runs | 1050, 1052 | 1089, 1102 | 1339, 1317 |

doc/lock_transient.png shows the DIV minus REF phase error and the output frequency error
of the settling run at typical in the CI run of commit edab5c0 (fitted oscillator and
divider, every other block on transistors, started 50 ps off the lock skew). It was drawn
by `python3 -m umber_pulse.plot` from that run's settle.data.

The transistor decks contain no ideal element between the blocks. Static control bits
(band, gain, N, window, enables) come from DC sources at the values that the logic would
drive. The deck holds the divider clock 0.35 V apart by .ic while the operating point is
found, because ngspice finds none with the ring balanced, and the whole-IP deck also
starts the ring with a 60 ps, 200 uA current pulse into one ring output at t = 0. Both
act before the first REF edge only.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block, sizes explained beside each device |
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
