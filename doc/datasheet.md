# umber-pulse datasheet

umber-pulse multiplies a 100 MHz reference by N = 24 to 29 and gives four quadrature
phases at 2.4 to 2.9 GHz on IHP SG13G2. The ring, the v2i, the output buffer, the bias cell,
the regulator and the first divider cell are drawn, and ring_top_band is judged on their
extraction (see Ring layout), as are the model bench's rows in the product's conditions.
The control logic is placed and routed by the kit's OpenROAD flow (see Control logic).
Every other figure is from schematic netlists with estimated wire loads.

The tables and plots of this datasheet are written by `make datasheet` (tools/datasheet.tcl
and tools/datasheet_plots.tcl) from the reports and bench logs of one CI run, which the
results name, and are not edited by hand. Only the prose between them is.

## Ports

<!-- ports: written by make datasheet (tools/datasheet.tcl) -->

The ports are those of the subcircuit umber_pulse in spice/umber_pulse.spice.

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
| CKIP, CKIN | out | VCC | 0 degree differential CML clock, figures for an 8.1 by 8.1 um cap_cmim on each output (the loop decks' load), a lighter load lowers the ring's frequency |
| CKQP, CKQN | out | VCC | 90 degree differential CML clock, figures for an 8.1 by 8.1 um cap_cmim on each output (the loop decks' load), a lighter load lowers the ring's frequency |
| REF | out | VDD | squared reference for the control logic |
| DIV | out | VDD | divider output |
| WIDE | out | VDD | lock-window flag, retimed on REF's falling edge and synchronised by ctrl with two flops |
| VCC, VDD, VSS | supply |  | 2.5 V and 1.2 V, both within 5% |

<!-- end of ports -->

## Operating conditions

<!-- supplies: written by make datasheet (tools/datasheet.tcl) -->

The corners are those of the specification's limits (signoff/pll.limits.toml), at which every bench runs.

| Corner | MOS | Resistors, capacitors and HBT | Temperature | VDD | VCC |
|---|---|---|---|---|---|
| typical | tt | typ | 25 C | 1.20 V | 2.500 V |
| slow | ss | wcs | 125 C | 1.14 V | 2.375 V |
| fast | ff | bcs | -40 C | 1.26 V | 2.625 V |

<!-- end of supplies -->

## Results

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

## In the product's conditions

signoff/product.toml runs the model bench on the extraction of the six drawn blocks, with
the ring decks fed by the bias cell and the regulator and loaded as umber_pulse loads them,
while the blocks that are not drawn yet run from their schematics. Its rows are held at
typical, slow and fast and at the crossings slow_cold (ss and wcs, -40 C) and fast_hot_low
(ff and bcs, 125 C), both on the slow corner's supplies, except integrated jitter, which is
held at slow alone.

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

## Ring frequency

Band code 7 is the fastest. Gain code 15 gives each band its widest range, and the other
codes scale the slope by the v2i's transconductance ratio and leave the frequency at
VTUNE = VREG/2 unchanged. The temperature compensation rides on the v2i's fixed current. The
supply sensitivity misses the plan's 0.2 %/V through the band switches' gate drive, the v2i's
output mirror and the ring's loads (doc/supply.md).

<!-- ring: written by make datasheet (tools/datasheet.tcl) -->

Frequencies in GHz from the ring bench (v2i at gain code 15, ring and four buffers, schematic netlists with estimated wire loads) in the CI run of commit 9ebb80e. doc/tuning_curves.png plots them.

| Band | typical 0.2 V | typical 0.5 V | typical 0.8 V | slow 0.2 V | slow 0.5 V | slow 0.8 V | fast 0.2 V | fast 0.5 V | fast 0.8 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.807 | 2.028 | 2.270 | 1.590 | 1.742 | 1.907 | 2.004 | 2.309 | 2.648 |
| 1 | 1.943 | 2.180 | 2.439 | 1.706 | 1.868 | 2.043 | 2.157 | 2.484 | 2.847 |
| 2 | 2.102 | 2.357 | 2.633 | 1.839 | 2.012 | 2.198 | 2.336 | 2.688 | 3.078 |
| 3 | 2.289 | 2.564 | 2.860 | 1.994 | 2.179 | 2.377 | 2.546 | 2.928 | 3.349 |
| 4 | 2.512 | 2.809 | 3.128 | 2.176 | 2.374 | 2.584 | 2.799 | 3.215 | 3.672 |
| 5 | 2.783 | 3.104 | 3.447 | 2.391 | 2.602 | 2.826 | 3.109 | 3.564 | 4.061 |
| 6 | 3.115 | 3.462 | 3.830 | 2.648 | 2.873 | 3.109 | 3.496 | 3.996 | 4.537 |
| 7 | 3.530 | 3.903 | 4.293 | 2.956 | 3.194 | 3.441 | 3.992 | 4.541 | 5.126 |

| Figure | Meaning | typical | slow | fast |
|---|---|---|---|---|
| f_fixed_ghz | frequency at band 4, VTUNE 0.5 V (GHz) | 2.809 | 2.374 | 3.215 |
| f_sat_ghz | band 7 at VTUNE 1.0 V, v2i saturated (GHz) | 4.561 | 3.535 | 5.532 |
| kv_ghz_per_v | slope at band 4, VTUNE 0.5 V (GHz/V) | 1.026 | 0.6809 | 1.452 |
| drift_pct | change from -40 to 125 C at band 4, VTUNE 0.5 V (%) | -0.1856 | -2.434 | 2.348 |
| overlap_pct | least overlap of adjacent bands (%) | 39.34 | 31.62 | 48.04 |
| power_ring_mw | power of the ring's VCC feed, bias left out (mW) | 8.052 | 6.506 | 9.314 |
| power_buf_mw | power of the four output buffers (mW) | 14.03 | 11.81 | 15.51 |
| vce_max_v | largest collector-emitter voltage (V) | 1.246 | 1.225 | 1.313 |
| vcc_sens_pct_per_v | frequency change per volt of VCC at band 4, VTUNE 0.5 V (%/V) | -3.006 | -2.902 | -3.141 |

<!-- end of ring -->

![Tuning curves](tuning_curves.png)

## Ring layout

The ring with its band bank, bias diodes and band level shifters, the v2i with its gain trim,
the CML output buffer, the bias cell, the regulator and the first divider cell are drawn in
Magic by layout/ring.tcl, layout/v2i.tcl, layout/cmlbuf.tcl, layout/bias.tcl, layout/ldo.tcl
and layout/div23_cml.tcl (notes in doc/ring_layout.md). signoff/ring.toml judges them on the
project's own extraction (`make extract`), in which parallel fingers and units are merged and
floating nets are folded into their neighbours' couplings. Its rows ring_top_band and
ring_top_band_ip read band 7 at VTUNE 0.8 V and v2i code 15 with the bias cell's currents,
VREG from the regulator and umber_pulse's buffer loads, all of them extracted. In the CI run
of df49eed they gave 3.955, 3.113 and 4.879 GHz at typical, slow and fast. The planted fault
band_cap_open (a band capacitor's strap cut in a patched copy of layout/ring.tcl) must fail
LVS. The benches of signoff/pll.toml still simulate the schematics with their estimated wire
loads.

<!-- layout: written by make datasheet (tools/datasheet.tcl) -->

From signoff/ring.toml in the CI run of commit 9ebb80e (DRC in the kit's KLayout deck, LVS and the project's own extraction).

| Cell | Area (um2) | DRC | LVS | Extraction |
|---|---|---|---|---|
| bias | 7121 | pass: no violation | pass: 55 devices and 20 ports match | pass: 327.9 fF and 0 resistors of wiring in build/signoff/ring/netlists/bias.spice |
| cmlbuf | 923.4 | pass: no violation | pass: 9 devices and 7 ports match | pass: 21.14 fF and 0 resistors of wiring in build/signoff/ring/netlists/cmlbuf.spice |
| div23_cml | 5627 | pass: no violation | pass: 71 devices and 12 ports match | pass: 199.8 fF and 0 resistors of wiring in build/signoff/ring/netlists/div23_cml.spice |
| ldo | 10610 | pass: no violation | pass: 16 devices and 6 ports match | pass: 142.1 fF and 0 resistors of wiring in build/signoff/ring/netlists/ldo.spice |
| ring | 15580 | pass: no violation | pass: 107 devices and 16 ports match | pass: 538.7 fF and 0 resistors of wiring in build/signoff/ring/netlists/ring.spice |
| v2i | 12290 | pass: no violation | pass: 127 devices and 11 ports match | pass: 708.4 fF and 0 resistors of wiring in build/signoff/ring/netlists/v2i.spice |

<!-- end of layout -->

![Ring layout](ring_layout.png)

## Loop

The loop bench closes the loop at N = 29 at every corner in two runs. The settling run has
40 periods with the fitted oscillator and divider and every other block on transistors. The
transistor pair is two ten-period runs with every block on transistors, started 50 ps either
side of lock. The correction comes from the difference of the pair's phase errors, in which
a miss of the lock skew cancels. The step error compares the pair with the settling run.

<!-- loop: written by make datasheet (tools/datasheet.tcl) -->

From the loop bench at N = 29 in the CI run of commit 9ebb80e.

| Figure | Run | Meaning | typical | slow | fast |
|---|---|---|---|---|---|
| lock_ppm | settling run | frequency error over the last ten periods (ppm) | 30.22 | 1.772 | 15.58 |
| tie_pp_ps | settling run | peak-to-peak TIE over the last ten periods (ps) | 3.564 | 0.8762 | 1.686 |
| count_error | transistor pair | VCO cycles per period against N | 0 | 0 | 0 |
| correction_pct | transistor pair | phase error removed in ten periods (%) | 42.92 | 41.5 | 69.02 |
| spur_dbc | transistor pair | reference spur (dBc) | -53.63 | -54.66 | -51.28 |
| gap_ps | transistor pair | least gap between PFD activity, P2 and P3 (ps) | 711.1 | 595.4 | 792.4 |
| power_mw | +50 ps transistor run | power from both supplies (mW) | 34.42 | 26.06 | 46.06 |
| step_error_pct | pair against settling run | step response error (%) | 6.717 | 15.89 | 2.531 |
| settle_start_error_ps | settling run | start error against its own settled skew (ps) | 58.65 | 46.94 | 51.3 |
| settle_runs | settling run | runs until the start lay within 10 ps of 50 ps | 3 | 2 | 2 |
| lock_skew_ps | transistor pair | lock skew (ps) | 435.4 | -839.5 | 57.76 |
| start_error_plus_ps | transistor pair | +50 ps run's start against the pair's lock skew (ps) | 93.75 | 237.9 | -19.71 |
| start_error_minus_ps | transistor pair | -50 ps run's start against the pair's lock skew (ps) | -6.404 | 137.8 | -119.2 |
| open_freq_ppm | open-loop run | DIV frequency error at the fitted voltage (ppm) | -4380 | -8587 | -1488 |
| vlock_v | fit and one step | lock voltage (V) | 0.6432 | 0.3781 | 0.5203 |
| band | band decks | band kept by the search rule | 4 | 7 | 2 |
| gain | band decks | gain code | 12 | 15 | 10 |
| residual | band decks | residual count | 5 | 6 | 0 |
| cpu_path_s | every run | CPU time on the longest path (s) | 2229 | 1734 | 1892 |

<!-- end of loop -->

## Model

The model bench fits a per-period model of the switched-resistor loop to each corner's block
netlists (doc/model.md) and runs ctrl through d_cosim around the fitted oscillator for the
lock time from enable. The temperature ends have not been run.

<!-- model: written by make datasheet (tools/datasheet.tcl) -->

From the model bench in the CI run of commit 9ebb80e: the per-period model fitted to each corner's block netlists, with each N's band and gain code as the logic picks them. These are model figures, and the supply jitter is for 20 mV of 1 MHz ripple on VCC.

| Corner | N | Band | Gain code | Lock point (V) | Bandwidth (MHz) | Phase margin (deg) | Lock time (us) | Supply jitter (ps) |
|---|---|---|---|---|---|---|---|---|
| typical | 24 | 2 | 12 | 0.586 | 2.273 | 65.14 | 7.75 | 166.3 |
| typical | 25 | 3 | 12 | 0.441 | 2.288 | 64.84 | 5.74 | 170.2 |
| typical | 26 | 3 | 12 | 0.576 | 2.394 | 65.05 | 6.38 | 163.7 |
| typical | 27 | 4 | 12 | 0.394 | 2.249 | 64.97 | 7.75 | 172.5 |
| typical | 28 | 4 | 11 | 0.522 | 2.343 | 65.03 | 6.47 | 166.9 |
| typical | 29 | 4 | 12 | 0.645 | 2.42 | 65.02 | 8.39 | 162.6 |
| slow | 24 | 5 | 12 | 0.402 | 1.779 | 66.34 | 6.38 | 210.6 |
| slow | 25 | 5 | 10 | 0.588 | 1.633 | 67.14 | 7.02 | 220 |
| slow | 26 | 6 | 14 | 0.348 | 2.043 | 66.31 | 7.75 | 178.1 |
| slow | 27 | 6 | 11 | 0.486 | 1.994 | 66.34 | 6.47 | 181.7 |
| slow | 28 | 6 | 11 | 0.661 | 1.744 | 67.08 | 8.39 | 197.5 |
| slow | 29 | 7 | 15 | 0.368 | 2.42 | 65.4 | 6.38 | 135.5 |
| fast | 24 | 0 | 13 | 0.411 | 2.246 | 62.49 | 7.11 | 162.8 |
| fast | 25 | 0 | 12 | 0.534 | 2.756 | 63.42 | 6.47 | 133.5 |
| fast | 26 | 1 | 13 | 0.432 | 2.475 | 63.26 | 7.11 | 150.7 |
| fast | 27 | 1 | 12 | 0.547 | 2.842 | 63.52 | 5.74 | 132.4 |
| fast | 28 | 2 | 12 | 0.412 | 2.348 | 63.4 | 7.11 | 161.5 |
| fast | 29 | 2 | 11 | 0.527 | 2.797 | 63.59 | 6.47 | 137.7 |

The noise budget at slow, N = 29, integrates from 100 kHz to 50 MHz. It is an estimate from device noise and the ring's ISF, because ngspice has no periodic noise analysis. doc/phase_noise.png plots it.

| Source | Random jitter (ps rms) |
|---|---|
| ring, white | 6.714 |
| ring, flicker | 3.08 |
| v2i | 7.49 |
| R1 | 0.4212 |
| R2 | 0.3177 |
| R3 | 1.904 |
| total | 10.7 |

<!-- end of model -->

![Lock transient from enable](lock_transient.png)

![Phase noise by source](phase_noise.png)

## Control logic

ctrl (rtl/ctrl.sv) runs on REF and holds the start-up sequencer, the band search, the gain
choice, lock and loss of lock and the register block (doc/logic.md).

<!-- registers: written by make datasheet (tools/datasheet.tcl) -->

Registers are written on the rising edge of REF (reg_write with reg_address and reg_write_data), and reg_read_data follows reg_address without a clock. Bits that are not listed read 0, and writes to read-only fields and to address 7 are ignored. The table is read from rtl/ctrl.sv.

| Address | Bits | Field | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | 2:1 | window | 1 | read/write | WIN code, applied at once |
| 0 | 0 | enable | 0 | read/write | 1 starts the sequence, 0 returns to idle (preset on, PFD and bias off, error cleared) |
| 1 | 4:0 | n_value | 24 | read/write | N, where 24 to 29 are accepted and restart the sequence, and any other value is refused and leaves N and the loop as they were |
| 2 | 7 | band_override | 0 | read/write | band override, a write restarts the sequence |
| 2 | 2:0 | band_forced | 4 | read/write | band used with the band override |
| 3 | 7 | gain_override | 0 | read/write | gain override, applied at once |
| 3 | 3:0 | gain_forced | 8 | read/write | gain code used with the gain override |
| 4 | 2 | n_refused | 0 | read only | the last N written was refused, cleared by the next accepted N |
| 4 | 1 | error | 0 | read only | the band search found no band |
| 4 | 0 | lock | 0 | read only | lock |
| 5 | 7:4 | gain | 8 | read only | gain code in use |
| 5 | 2:0 | band | 4 | read only | band in use |
| 6 | 7:0 | residual_signed | -128 | read only | kept band's 128-cycle count minus 128, two's complement, saturating at 127 |

<!-- end of registers -->

The logic bench closes its loops around a behavioural model in ngspice with ctrl in
d_cosim (doc/logic.md). The flow places and routes
ctrl with the kit's OpenROAD flow (flow/run.tcl) at the slow and fast corners with a 5%
derate. Its power estimate is above the 0.5 mW that the architecture's budget gives the
logic. The flow's `make lvs` fails as installed on this kit, so the routed netlist is not
compared with the layout.

<!-- logic: written by make datasheet (tools/datasheet.tcl) -->

From the logic and flow benches in the CI run of commit 9ebb80e. Both run once, at the corners of their own settings.

| Figure | Bench | Meaning | Value |
|---|---|---|---|
| failures | logic bench | failed cases of the logic bench | 0 |
| listed_misses | logic bench | listed misses, which do not fail it | 0 |
| reset_unknown | logic bench | unknown outputs after reset in Icarus | 0 |
| setup_slack_slow_ns | flow bench | setup slack at slow, 5% derate (ns) | 0.5212 |
| setup_slack_fast_ns | flow bench | setup slack at fast, 5% derate (ns) | 1.29 |
| hold_slack_slow_ns | flow bench | hold slack at slow (ns) | 0.1654 |
| hold_slack_fast_ns | flow bench | hold slack at fast (ns) | 0.0596 |
| route_violations | flow bench | router violations | 0 |
| antenna_violations | flow bench | antenna violations | 0 |
| die_area_um2 | flow bench | die area (um2) | 51940 |
| core_area_um2 | flow bench | core area (um2) | 36380 |
| cell_area_um2 | flow bench | standard cell area (um2) | 21890 |
| cells | flow bench | standard cells | 1417 |
| power_typical_mw | flow bench | power estimate at typical, default activity (mW) | 1.78 |

<!-- end of logic -->

## Plots

<!-- plots: written by make datasheet (tools/datasheet.tcl) -->

The first three plots are written by `make datasheet` from the same run as the tables.

| Plot | Shows | Made from |
|---|---|---|
| doc/tuning_curves.png | tuning curves of every band at the three corners | the ring bench's printed frequencies in the CI run of commit 9ebb80e |
| doc/lock_transient.png | VTUNE, band and lock from enable at typical, N = 29 | the model bench's lock deck of the CI run of commit 9ebb80e (lock29.sp with that run's fitted parameters), simulated again with its waveforms written |
| doc/phase_noise.png | phase noise at the output by source, slow, N = 29 | the noise budget (python/umber_pulse/budget.py) on the model bench's files of the CI run of commit 9ebb80e at slow |
| doc/ring_layout.png | the drawn ring | `make plot` (tools/layout_plot.py) from the own extraction's GDS |

<!-- end of plots -->
