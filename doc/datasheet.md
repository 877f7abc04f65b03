# umber-pulse datasheet

umber-pulse multiplies a 100 MHz reference by N = 24 to 29 and gives four quadrature
phases at 2.4 to 2.9 GHz on IHP SG13G2. The ring is drawn and extracted (see Ring layout),
and the control logic is placed and routed by the kit's OpenROAD flow (see Control logic).
Every other figure is from schematic netlists with estimated wire loads.

## Ports

| Port | Direction | Rail | Function |
|---|---|---|---|
| REFIN | in | VDD | 100 MHz reference, 1.2 V square or AC-coupled sine of 0.4 Vpp or more |
| P3..P0 | in | VDD | N - 16 |
| B2..B0 | in | VDD | band code, higher is faster |
| GAIN3..GAIN0 | in | VDD | loop gain code of the v2i, 0 is the lowest transconductance, steps of 1.08 |
| WIN1, WIN0 | in | VDD | lock-window code |
| EN | in | VDD | bias and regulator enable |
| PRESET | in | VDD | sets every filter node to VREG/2 |
| PFDEN | in | VDD | PFD enable (low holds UP and DN low) |
| CKIP, CKIN | out | VCC | 0 degree differential CML clock |
| CKQP, CKQN | out | VCC | 90 degree differential CML clock |
| REF | out | VDD | squared reference for the control logic |
| DIV | out | VDD | divider output |
| WIDE | out | VDD | lock-window flag, retimed on REF's falling edge; ctrl synchronises it with two flops |
| VCC, VDD, VSS | supply | | 2.5 V and 1.2 V, both within 5% |

## Operating conditions

| Corner | MOS | Passives and HBT | Temperature | VDD | VCC |
|---|---|---|---|---|---|
| typical | tt | typical | 25 C | 1.20 V | 2.500 V |
| slow | ss | wcs | 125 C | 1.14 V | 2.375 V |
| fast | ff | bcs | -40 C | 1.26 V | 2.625 V |

## Ring frequency

Ring bench (v2i at gain code 15, ring and four buffers), signoff/pll.toml in the CI run of commit 3283e32, schematic netlists, frequency in GHz at VTUNE 0.2, 0.5 and 0.8 V. Band code 7 is the fastest. Code 15 gives each band its widest range; the other codes scale the slope by the v2i's transconductance ratio and leave the frequency at VTUNE = VREG/2 unchanged. The compensation rides on the v2i's fixed current, so a fixed code and VTUNE move the ring by 3% or less from -40 to 125 C at band 4 (drift_pct, at the process of each corner). The supply sensitivity misses the plan's 0.2 %/V, through the band switches' gate drive, the v2i's output mirror and the ring's loads (doc/supply.md).

| Band | typical 0.2 | typical 0.5 | typical 0.8 | slow 0.2 | slow 0.5 | slow 0.8 | fast 0.2 | fast 0.5 | fast 0.8 |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.807 | 2.028 | 2.270 | 1.590 | 1.743 | 1.908 | 2.004 | 2.309 | 2.648 |
| 1 | 1.943 | 2.180 | 2.439 | 1.706 | 1.868 | 2.043 | 2.157 | 2.484 | 2.847 |
| 2 | 2.102 | 2.357 | 2.634 | 1.839 | 2.013 | 2.199 | 2.336 | 2.688 | 3.078 |
| 3 | 2.290 | 2.564 | 2.861 | 1.995 | 2.179 | 2.377 | 2.546 | 2.928 | 3.349 |
| 4 | 2.513 | 2.809 | 3.128 | 2.176 | 2.374 | 2.585 | 2.799 | 3.215 | 3.672 |
| 5 | 2.783 | 3.104 | 3.447 | 2.392 | 2.603 | 2.827 | 3.108 | 3.564 | 4.061 |
| 6 | 3.115 | 3.462 | 3.830 | 2.648 | 2.873 | 3.110 | 3.495 | 3.996 | 4.536 |
| 7 | 3.530 | 3.903 | 4.294 | 2.956 | 3.194 | 3.442 | 3.991 | 4.541 | 5.126 |

| Figure | typical | slow | fast |
|---|---|---|---|
| f_fixed_ghz | 2.809 | 2.374 | 3.215 |
| f_sat_ghz | 4.562 | 3.536 | 5.532 |
| kv_ghz_per_v | 1.026 | 0.681 | 1.452 |
| drift_pct | -0.1888 | -2.439 | 2.344 |
| overlap_pct | 39.33 | 31.6 | 48.05 |
| power_ring_mw | 8.052 | 6.506 | 9.314 |
| power_buf_mw | 14.03 | 11.81 | 15.51 |
| vce_max_v | 1.246 | 1.225 | 1.313 |
| vcc_sens_pct_per_v | -3.003 | -2.901 | -3.14 |

## Ring layout

The ring with its band bank, bias diodes and band level shifters, the v2i with its gain trim and the CML output buffer are drawn in Magic by layout/ring.tcl, layout/v2i.tcl and layout/cmlbuf.tcl (notes in doc/ring_layout.md, plot in doc/ring_layout.png). signoff/ring.toml judges them on the project's own extraction (`make extract`: Magic's netlist with parallel fingers and units merged and floating nets folded into their neighbours' couplings). The figures below are from signoff/ring.toml in the CI run of commit 3283e32 (DRC in the kit's KLayout deck, LVS, extraction and the ring_top bench on the extracted ring, v2i and buffers).

| Figure | Ring | v2i | Output buffer |
|---|---|---|---|
| Area | 15,706 um2 | 12,285 um2 | 923 um2 (29.5 x 31.3 um) |
| DRC, kit KLayout deck | no violation | no violation | no violation |
| LVS | match | match | match |
| Wiring capacitance kept in the own extraction | 542 fF | 711 fF | 21 fF |

The top of the fastest band (ring_top_band, band 7 at VTUNE 0.8 V and v2i code 15, at least 2.9 GHz) is 3.05 GHz at slow on the extracted blocks; 4.31 and 3.71 GHz at typical and fast came from the same bench on commit 42c4a5c outside CI. The planted fault band_cap_open (a band capacitor's strap cut in a patched copy of layout/ring.tcl) fails LVS.

The benches of signoff/pll.toml still simulate the schematic ring, v2i and buffers with their estimated wire loads.

## Loop

The loop bench closes the loop at N = 29 at every corner in two runs: a 40-period settling
run with the fitted oscillator and divider and every other block on transistors, and two
ten-period runs on transistors alone started 50 ps either side of lock. The figures below
are from the loop bench on commit 7eecc58 (the v2i's gain trim, R1 of 42 kOhm, the
shortened divider modulus loop), the three corners side by side by tools/bench.tcl outside
the sign-off command.

| Figure | typical | slow | fast |
|---|---|---|---|
| lock_ppm (settling run) | 29.8 | 3.25 | 12.3 |
| tie_pp_ps (settling run) | 3.51 | 0.79 | 1.36 |
| count_error (transistor runs) | 0 | 0 | 0 |
| correction_pct (transistor pair) | 42.8 | 41.4 | 59.3 |
| spur_dbc (transistor runs) | -53.6 | -54.6 | -51.4 |
| gap_ps (transistor runs) | 711.1 | 595.4 | 792.3 |
| power_mw (+50 ps transistor run) | 34.4 | 26.1 | 46.1 |
| step_error_pct (pair against settling run) | 6.94 | 16.30 | 6.73 |
| start_error_plus_ps (against the pair's lock skew) | 94.9 | 239.9 | -29.6 |
| start_error_minus_ps | -5.2 | 139.9 | -129.9 |
| settling runs, start error of the first and of the one used, ps | 40.0, 58.5 (3 runs) | 77.4, 46.4 | 62.0, 50.5 |
| lock skew of the transistor pair, ps | 432.8 | -848.1 | 77.1 |
| open_freq_ppm (open-loop run) | -4378 | -8599 | -1624 |
| vlock_v (fit and one step) | 0.6429 | 0.3773 | 0.5241 |
| band | 4 | 7 | 2 |
| gain | 12 | 15 | 8 |
| residual | 5 | 6 | 0 |
| cpu_path_s | 1584.4 | 1265.4 | 1293.3 |

The pair's starts at slow lie 140 and 240 ps from its own lock skew, not 50 ps either
side: the lock-state runs' interpolated skew misses the pair's by about 190 ps there. The
correction comes from the difference of the two runs, in which that miss cancels; the
step error at slow (16.3% against 20) is the largest of the three corners, and whether
the miss causes it was not checked.

The model bench fits a per-period model of the loop to each corner's block netlists
(doc/model.md) and takes each N's band and gain code as the logic picks them. In the CI run
of commit 3283e32 it gave a closed-loop bandwidth of 2.27 to 2.55 MHz at typical (codes 11
to 13), 2.08 to 2.52 MHz at slow (codes 14 and 15) and 2.40 to 2.60 MHz at fast (codes 8 to
12) over N = 24 to 29, with a phase margin of 62.8 to 66.2 degrees and a lock time from
enable of 5.1 to 7.75 us. The noise budget estimates 9.56 ps of random jitter from 100 kHz
to 50 MHz at slow, N = 29 (2.52 MHz, code 15), against 10 ps. The slow corner sits at the
top of the trim, and the temperature ends have not been run. These are model figures.

## Control logic

ctrl (rtl/ctrl.sv) runs on REF. Its register port is synchronous to REF: reg_write with reg_address and reg_write_data writes on the rising edge, and reg_read_data follows reg_address without a clock. Bits not listed read 0.

| Address | Bits | Field | Reset | Access | A refused or ignored write |
|---|---|---|---|---|---|
| 0 | 0 | enable | 0 | read/write | 1 starts the sequence, 0 returns to idle (preset on, PFD and bias off, error cleared) |
| 0 | 2:1 | WIN | 1 | read/write | applied at once |
| 1 | 4:0 | N | 24 | read/write | 24 to 29 are accepted and restart the sequence; any other value is refused, N and the loop stay as they were and refused is set |
| 2 | 2:0 | forced band | 4 | read/write | used with the band override |
| 2 | 7 | band override | 0 | read/write | a write restarts the sequence |
| 3 | 3:0 | forced gain | 8 | read/write | used with the gain override |
| 3 | 7 | gain override | 0 | read/write | applied at once |
| 4 | 0 | lock | 0 | read only | writes ignored |
| 4 | 1 | error | 0 | read only | writes ignored |
| 4 | 2 | refused | 0 | read only | cleared by the next accepted N |
| 5 | 2:0 | band | 4 | read only | writes ignored |
| 5 | 7:4 | gain | 8 | read only | writes ignored |
| 6 | 7:0 | residual (kept band's 128-cycle count minus 128, two's complement, saturating at 127) | -128 | read only | writes ignored |
| 7 | | none | 0 | none | writes ignored |

In the logic bench (`make logic`, commit a48e642) the loop locked 4.92 to 8.34 us after enable in its behavioural model, and 21 of its 22 cases passed (drift_after_lock is the listed miss, see doc/logic.md).

The logic is placed and routed by the kit's OpenROAD flow (`make flow`, flow/run.tcl) at the slow and fast corners with a 5% derate. On commit 7bf5fbb, one thread:

| Figure | Value |
|---|---|
| setup slack, worst of slow and fast | 0.692 ns |
| hold slack, worst of slow and fast | 0.057 ns |
| violations (router DRC, antenna, slew, capacitance, fanout) | 0 |
| die | 50,425 um2 |
| core | 35,029 um2 |
| standard cells | 1,331, of them 184 flip-flops, 21,040 um2 |
| power estimate at typical, 100 MHz on REF and DIV, default activity | 1.76 mW |

The power estimate is above the 0.5 mW that the architecture's budget gives the logic. The flow's `make lvs` fails as installed on this kit, so the routed netlist is not compared with the layout.

## Block figures

The results below are written by `make datasheet` (tools/datasheet.tcl) from the sign-off reports and the run record of one CI run, and are not edited by hand.

<!-- results: written by make datasheet (tools/datasheet.tcl) from build/signoff/pll, build/signoff/ring and build/ci/run.txt -->

These results are from the `.ci/run` of commit ff62bf2 on 2026-12-22 01:30 UTC, which took 2685 s (signoff/pll.toml SIGNOFF PASS, signoff/ring.toml SIGNOFF PASS), and were written by `make datasheet` (tools/datasheet.tcl) from its sign-off reports. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give.

| Row | Limit | Typical | Slow | Fast | Made by | Status |
|---|---|---|---|---|---|---|
| lock_typical | max 100 ppm | 43.8 | n/a | n/a | loop bench | met |
| lock | max 100 ppm | 43.8 | 3.207 | 12.35 | loop bench | met |
| transistor_count | max 0 | 0 | 0 | 0 | loop bench | met |
| transistor_correction | min 1 % | 42.79 | 41.4 | 59.31 | loop bench | met |
| band_low | max 2.4 GHz | 1.807 | 1.59 | 2.004 | ring bench | met |
| band_high | min 2.9 GHz | 4.294 | 3.442 | 5.126 | ring bench | met |
| band_overlap | min 10 % | 39.33 | 31.6 | 48.05 | ring bench | met |
| ref_spur | max -35 dBc | -53.65 | -54.57 | -51.36 | loop bench | met |
| det_jitter | max 6 ps | 4.854 | 0.7932 | 1.359 | loop bench | met |
| r3_on_time | max 1.0 ns | 0.8176 | 0.7807 | 0.8697 | reff bench | met |
| r3_multiplication | min 10 | 18.23 | 18.76 | 18.71 | reff bench | met |
| pulse_gap | min 0 ps | 711.1 | 595.4 | 792.3 | loop bench | met |
| bandwidth | min 1.5, max 3.0 MHz | 2.269 to 2.55 | 2.078 to 2.518 | 2.401 to 2.596 | model bench | met |
| phase_margin | min 50 deg | 64.68 to 65.4 | 64.43 to 66.2 | 62.8 to 63.64 | model bench | met |
| lock_time | max 10 us | 5.74 to 7.75 | 5.1 to 7.75 | 5.1 to 7.11 | model bench | met |
| integrated_jitter | max 10 ps | n/a | 9.558 | n/a | model bench | met |
| model_agreement | max 20 % | 1.318 | 16.3 | 6.718 | loop bench | met |
| power | max 50 mW | 34.42 | n/a | n/a | loop bench | met |
| quadrature | min -5, max 5 ps | -12.5 to 11.23 | - | - | ring_mismatch bench | stretch (no value at slow, fast) |
| supply_jitter | max 3 ps | 154.4 to 167.1 | 178.8 to 220.3 | 141.4 to 152.9 | model bench | stretch |
| logic_bench | max 0 | 0 | n/a | n/a | logic bench | met |
| logic_reset | max 0 | 0 | n/a | n/a | logic bench | met |
| logic_setup | min 0 ns | 0.6763 | n/a | n/a | flow bench | met |
| logic_hold | min 0 ns | 0.0558 | n/a | n/a | flow bench | met |
| logic_route | max 0 | 0 | n/a | n/a | flow bench | met |
| ring_top_band | min 2.9 GHz | 3.713 | 3.051 | 4.307 | ring bench (signoff/ring.toml) | met |
| ring_drift | min -3, max 3 % | -0.1888 | -2.439 | 2.344 | ring bench | met |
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
| r3_pulse_n24 | max 1.0 ns | 0.8372 | 0.8267 | 0.847 | pulsegen bench | met |

<!-- end of results -->
