# Loop model

The model bench (benches/model.tcl, bench `model`) measures the blocks of the loop on the corner's own netlists and fits a per-period model of the switched-resistor loop from them. It then gives the closed-loop bandwidth, phase margin and supply jitter for N = 24 to 29 with the gain codes that the logic reads from models/gain_table.csv, and the lock time from enable with the logic itself in the loop, each also at every residual within two counts of the one that the band rule gives.

## Measurements

Each corner runs four kinds of plain decks, all through the corner's header and netlist.

| Deck | Blocks | Result |
|---|---|---|
| benches/model_bands.sp | v2i, ring, four cmlbuf, bias, ldo, div23_cml | frequency of every band at VTUNE = 0.5 V, hence the band that the logic's search keeps for each N and its 128-cycle residual (tools/band_rule.tcl) |
| benches/model_codes.sp | v2i | ITUNE per volt of VTUNE at every gain code, about VREG/2 |
| benches/model_ring.sp | v2i, ring, four cmlbuf, bias, ldo, div23_cml | each kept band and code at VTUNE = 0.3 and 0.7 V, and the first deck of each band also at VCC ± 5% (quadratic tuning curve, lock point, κ, supply sensitivity) |
| benches/model_divider.sp | mmd, pulsegen, lpf as load | stage pulses MO2 to MO4 and the P2 and P3 gates against DIV at the lock frequency, N = 24 and 29 |
| benches/model_filter.sp | pfd, pulsegen, lpf, v2i | nine periods from the lock point with the table's code, DIV offset by 0 and ±0.2 ns in turn |

The ring decks share one circuit, benches/model_oscillator.spice, which feeds and loads the ring as umber_pulse does: IB from the bias cell, VREG from the regulator, 8.1 µm cap_cmim on each side of CKI and CKQ, the divider clock on the first div23_cml cell and the dummy buffer open. The bench copies the operating-point hints of benches/ring_top.sp into it, because without them the bias cell, the regulator and the divider cell found no operating point in some device orders. At slow_cold the bench also sets dynamic gmin stepping to divide by 3 a step instead of 10 (failure note on the model bench's operating point at slow_cold). The codes deck runs the v2i alone from an ideal 50 µA IB into a diode-connected npn13G2, because only the ratio between codes is used and the oscillator's own operating point is slow to find at every code. The divider deck clocks the mmd at N × 100 MHz at cmlbuf levels through 50 Ω, so P3 comes from the real pulse generator driven by the divider stage that the IP uses. Moduli 25 to 28 take the pulse timing on the straight line between N = 24 and 29 in VCO periods. The filter deck drives the pulse generator with the measured stage pulses through 50 Ω.

From the filter deck we fit, over the last eight periods, the node-1 step per ns of UP and of DN, the share of the node-1 to VTUNE difference that each P2 moves on both nodes, the share of the VTUNE to C3 difference that each P3 moves on both nodes, the mid times of P2 and P3 after REF, and the UP and DN overlap at zero phase error. Each fit has an offset term, which takes up the charge injection of the switches.

## Per-period loop

The state before the PFD acts is node 1, VTUNE, C3 and the DIV edge time, all as deviations from lock. In each period the PFD moves node 1 by its gain on the active side times the phase error and leaks it by the overlap, P2 and P3 share charge at their mid times, and the DIV edge moves by κ times the integral of VTUNE over the period. The bandwidth is the first frequency at which the reference-to-DIV transfer falls below −3 dB, and the phase margin is read where the open loop crosses unity. Both are evaluated on the unit circle at 100 MHz, so the delay from the PFD to P2 and P3 is included.

The supply jitter is 20 mV of 1 MHz ripple on VCC, turned into a frequency deviation by the measured supply sensitivity of the kept band and taken through the closed loop to the DIV edge, as peak to peak.

## Lock from enable

The lock run (benches/model_lock.sp, driven from benches/model_lock.tcl) closes the loop around ctrl, which runs through d_cosim in Icarus with the register script of the logic bench (N written, then enable with WIN code 1). Every N from 24 to 29 is run at each corner, from reset to the lock flag, and lock_us is the time from the enable write to lock. The run stops at lock and goes on to 24 µs at most, so that a lock later than the 10 µs of the row is still timed. A run with no lock within 24 µs stops the bench after its figures are printed.

The oscillator is models/vcoband.va, written in continuous time. It integrates the frequency of the band that the logic drives, and from that phase it gives DIV and the P2 and P3 gates, with no VCO-rate signal. Its fitted values come from this corner's decks:

| Value | Source |
|---|---|
| frequency of each band at VTUNE = 0.5 V | model_bands.sp |
| slope and curvature of each kept band | model_ring.sp at 0.3, 0.5 and 0.7 V |
| slope and curvature of the other bands | those of the nearest kept band, scaled by frequency (they run only at VREG/2, in the search) |
| P2 and P3 start and width after DIV, in VCO cycles | model_divider.sp |
| node-1 charge and discharge rates, P2 and P3 shares, reset overlap | model_filter.sp fits at the lock point of each N |

The PFD and filter are not transistors in this run. A first lock deck with the transistor PFD, pulse generator, filter and v2i around the same oscillator took 452 s of CPU for 1 µs at typical, so a run to lock would have taken about 40 to 75 minutes a corner. The lock run therefore uses the per-period model. The PFD is a tristate PFD of XSPICE flip-flops whose reset follows the measured overlap. Node 1 charges towards VREG and discharges towards ground at the rates that give the fitted node-1 step per ns of UP and DN at the lock point. P2 and P3 share charge between node 1, VTUNE and C3 at rates that move the fitted shares over the measured gate widths. The charge-injection offsets of the fit are left out. The preset holds all three nodes at VREG/2, and they start there, so the settling of the preset from 0 V and the start-up of bias and regulator are not in this run (the sequencer waits 160 cycles for them). WIDE samples UP at REF + W and DN at DIV + W. W is not measured by the model bench, because the window search of the pfd deck costs over 200 s of CPU; it is 1.42 ns, the logic bench's typical value for WIN code 1. DIV reaches the PFD and the logic through an adc_bridge, so its edges fall on the time grid of the run (50 ps at most).

The lock runs below come from `signoff sim signoff/pll.toml model --corner typical|slow|fast` on commit 74569bd. The release is the preset's release after enable, and lock_us is lock after enable.

| N | typical band, code | release µs | lock µs | slow band, code | release µs | lock µs | fast band, code | release µs | lock µs |
|---|---|---|---|---|---|---|---|---|---|
| 24 | 2, 0 | 5.82 | 7.11 | 5, 2 | 4.45 | 7.02 | 0, 0 | 5.82 | 6.47 |
| 25 | 3, 0 | 4.45 | 5.10 | 5, 0 | 4.45 | 5.10 | 0, 0 | 5.82 | 7.11 |
| 26 | 3, 0 | 4.45 | 5.74 | 5, 3 | 4.45 | 6.38 | 1, 0 | 4.45 | 5.74 |
| 27 | 4, 0 | 5.82 | 7.11 | 6, 2 | 5.82 | 7.11 | 2, 0 | 5.82 | 6.47 |
| 28 | 4, 0 | 5.82 | 6.47 | 6, 0 | 5.82 | 7.11 | 2, 0 | 5.82 | 6.47 |
| 29 | 4, 0 | 5.82 | 7.11 | 6, 6 | 5.82 | 7.75 | 2, 0 | 5.82 | 7.11 |

Since the WIDE synchroniser (two REF flops) went into the logic, the typical run on commit 9d09593 gave the same figures but lock at N = 25 one 64-cycle count later, 5.74 µs, because the first count ended before the synchronised quiet count reached 32. Slow and fast were not run again on that commit.

Bands and codes are those that the logic held at lock. In these runs the bench kept the band nearest N × 100 MHz by frequency, and at slow N = 24 and fast N = 25 the logic kept another band at the same code, so those two runs used filter rates fitted for the bench's band (lock_code_mismatches = 1 at slow and at fast). The bench now takes the band and residual of every N from tools/band_rule.tcl, which runs the logic's search windows, doubled 64-cycle counts and tie rule on the bands deck's frequencies. On commit 94ba03e (`tclsh tools/bench.tcl model CORNER DIR` with MODEL_JOBS=1) every corner printed lock_code_mismatches = 0. Slow N = 24 then kept band 5 at code 2 and locked 6.38 µs after enable, and fast N = 25 kept band 0 at code 0 and locked at 7.11 µs. The other lock times were those of the table, with typical N = 25 at 5.74 µs as above, except fast N = 27, which locked one 64-cycle count later (7.11 against 6.47 µs). Slow and fast had not been run since the WIDE synchroniser went in, and it moved typical N = 25 in the same way. The release comes 4.45 µs after enable when three search windows suffice and 5.82 µs when the fourth is needed, and lock follows in whole 64-cycle counts. The six lock runs took 72.7 s (typical), 74.3 s (slow) and 80.3 s (fast) of CPU, and the whole bench 714.3, 681.8 and 778.1 s (model_cpu_s, the CPU of its ngspice runs).

## Residuals near the counted one

The count of a search window moves by one with the phase of DIV at its start, and the ring drifts between calibrations, so the logic may count a residual up to two counts either side of the band rule's and run another code of the table. Each code that the table gives there, other than the case's own, runs as a near case on the same ring, named by N and code (27c11): a ring deck of its band at that code, its own lock point, a filter deck there, the per-period loop from that fit, and a lock run. In the lock run the logic writes the code to the gain register ahead of enable (script 4 of the logic bench's cosim) and searches the band as before; the model's oscillator has no gain input, so the code acts through the ring curves and the filter rates. The bench prints, for every N and every residual within two counts, the code and that case's bandwidth, phase margin and lock time, and the rows bw_mhz_drift, pm_deg_drift and lock_us_drift, which signoff/product.toml holds to the specification's limits. The supply steps stay on the first ring deck of a band at a case's own code, so the own cases' figures are as before.

When the logic counts another residual than the band rule at a case's own run, that run keeps the filter rates of the bench's code and counts in lock_code_mismatches. The near case of the logic's code times it on its own rates.

## Gain table

The code scales the v2i's transconductance about VREG/2 and leaves the ring's current at the lock frequency as it is. At code k the lock point therefore moves to 0.5 + (v − 0.5)/s and κ to s κ, with s the ratio of the two codes' transconductance from the codes deck. From the filter fit at the case's own lock point, the bench gives the per-period loop's bandwidth and phase margin at every code for which the lock point stays inside 0.05 to 0.95 V (bw_mhz_N_cK and pm_deg_N_cK), and that lock point (lock_v_N_cK). Against ring decks run at two codes in the same band, the ratio of κ matched the transconductance ratio within 0.5% at slow, slow_cold and fast on the extraction. Far from the case's own code the figures are rough: at slow_cold N = 25 the run at code 15 predicted 2.99 MHz for code 10, and the run at code 10 gave 3.57 MHz.

tools/gain_table.tcl reads those figures from model bench logs, one log per place, and picks for each (N, band) cell the base code and the two raise counts. Every case of the cell must hold 1.6 to 2.9 MHz at its own residual and 1.5 to 3 MHz with at least 50 degrees when the residual is up to two counts off, because the count of a window moves by one with the phase of DIV and the ring drifts between calibrations. The cases of the held places (the three corners of signoff/pll.toml on the schematics) are kept inside first, then the worst and the summed distance of all cases outside the window decide, then the distance from 2.3 MHz, then the distance from the previous table. Slow N = 29 is held above the bandwidth at which rj_ps would reach 10 ps, with rj_ps going as the bandwidth to the −0.37.

Lock time is held within 10 µs at the same residuals. A code that has a lock run at the case (the case's own code where the logic ran it, and the near cases' codes) counts by its lock time. A code without one counts by its lock point, which must lie nearer to VREG/2 than the least distance at which a run of the logs locked late (and no farther than the greatest at which one locked in time), because the filter slews VTUNE from its preset at VREG/2 and the lock time climbs steeply with that distance. Where a late run of the same case lies nearer to VREG/2, such a code counts as later than that run. Bandwidth and phase margin are scored first and lock time after them, because a loop outside its window is a worse part at every lock than one that locks late once from enable. A code whose lock run does not lock counts as outside the window. A cell that no case picks copies the nearest picked band at the same N. Per-code figures beyond a step where the bandwidth stops climbing with the code are not used, because at a low loop gain the closed loop can dip under −3 dB early.

The committed table was aimed at commit bf2fa9d from runs on commit df1b129. Aimed again with the lock rule from the logs in tests/cases/gain_table (the lines that the generator reads, from `tclsh tools/bench.tcl model` runs on commit 4a7f0ed with that table, MODEL_JOBS=1, at the five places of signoff/product.toml and the three corners of signoff/pll.toml), it is the same table, every cell as before, and `make test` checks that they give it again:

    tclsh tools/gain_table.tcl fast_ext=LOG fast_hot_low_ext=LOG fast_sch=LOG slow_cold_ext=LOG \
        slow_ext=LOG slow_sch=LOG typical_ext=LOG typical_sch=LOG held=typical_sch,slow_sch,fast_sch

One code gives a different loop gain at each place. Within one cell the bandwidth at the same code is up to 2.2 times higher at slow_cold on the extraction than at slow on the schematics (κ 1.33 times, the rest from the filter's charge rate), so where such places share a cell one of them leaves the window (pending rows product:spec:bandwidth and ring_gain_spread).

## In the product's conditions

signoff/product.toml runs the model bench on the extraction of the six drawn blocks at typical, slow and fast and at the crossings slow_cold (ss and wcs, −40 °C) and fast_hot_low (ff and bcs, 125 °C), both on VDD 1.14 V and VCC 2.375 V. The blocks that are not drawn run from their schematics. The crossing bench on the schematics (model_crossings) left signoff/pll.toml, because on the schematics the bias cell's current at fast_hot_low puts band 0 11% above 2.4 GHz at VREG/2, so N = 24 kept a residual of 14 with its lock point at 0.087 V and found no lock. The extraction runs slower and locks there at 0.36 V.

With the table of commit df1b129, `MODEL_JOBS=1 tclsh tools/bench.tcl -config signoff/product.toml model PLACE DIR` gave these ranges over N = 24 to 29, and `tclsh tools/bench.tcl -schematic model CORNER DIR` the schematic rows:

| Place | Netlist | Bandwidth, MHz | Phase margin, deg | Lock, µs | rj_ps |
|---|---|---|---|---|---|
| typical | extraction | 2.144 to 2.346 | 64.8 | 5.10 to 7.11 | |
| slow | extraction | 1.824 to 2.434 | 64.9 | 5.74 to 8.39 | 10.32 |
| fast | extraction | 2.334 to 2.716 | 63.1 | 5.74 to 7.75 | |
| slow_cold | extraction | 1.824 to 3.572 | 51.8 | 5.74 to 8.39, none within 12 µs at N = 29 | |
| fast_hot_low | extraction | 1.724 to 2.014 | 62.4 | 5.74 to 7.75 | |
| typical | schematics | 2.249 to 2.420 | 64.8 | 5.74 to 8.39 | |
| slow | schematics | 1.633 to 2.420 | 65.4 | 6.38 to 8.39 | 10.70 |
| fast | schematics | 2.246 to 2.842 | 62.5 | 5.74 to 7.11 | |

The table of commit bf2fa9d, aimed again from these runs, changes five cells, and every schematic case keeps its code.

With that table and the near cases (commit 4a7f0ed, `tclsh tools/bench.tcl model` with MODEL_JOBS=1 at each place, the schematic rows with signoff/pll.toml), every residual within two counts of each case's own gave:

| Place | Netlist | Bandwidth, MHz | Phase margin, deg | Lock, µs |
|---|---|---|---|---|
| typical | extraction | 1.951 to 2.465 | 64.7 | 5.10 to 7.75 |
| slow | extraction | 1.570 to 2.436 | 64.9 | 5.74 to 9.03 |
| fast | extraction | 1.983 to 2.853 | 63.0 | 5.10 to 7.75 |
| slow_cold | extraction | 2.618 to 3.679 | 51.2 | 5.74 to 12.23 |
| fast_hot_low | extraction | 1.585 to 2.014 | 60.8 | 5.74 to 7.75 |
| typical | schematics | 1.919 to 2.788 | 64.2 | 5.74 to 8.39 |
| slow | schematics | 1.561 to 2.420 | 65.4 | 6.38 to 9.03 |
| fast | schematics | 2.080 to 2.842 | 62.5 | 5.74 to 7.11 |

Slow_cold misses at N = 25 and 28 (bandwidth) and N = 29 (lock time), the cases of the pending rows product:spec:bandwidth_drift and product:spec:lock_time_drift; the failure note on lock time one or two counts off the counted residual has the cases and the attempts. The own cases' figures were those of the runs without near cases to the last digit. The failure note on the loop in the product's conditions gives the figures of the earlier table and what stays open.

## Results

These come from `make model CORNER=typical|slow|fast` on commit 0fa2647, with the compensated v2i and the table as committed (refilled from the ring, lpf and model benches of that v2i, the model runs having used the previous table). Band and code are those of the run; a code above 0 comes from a raise for the residual.

| N | typical band, code | bw_mhz | pm_deg | slow band, code | bw_mhz | pm_deg | fast band, code | bw_mhz | pm_deg |
|---|---|---|---|---|---|---|---|---|---|
| 24 | 2, 0 | 3.41 | 56.3 | 4, 2 | 2.29 | 60.6 | 0, 0 | 4.18 | 54.4 |
| 25 | 3, 0 | 3.67 | 52.4 | 5, 0 | 2.36 | 57.0 | 1, 0 | 4.30 | 52.5 |
| 26 | 3, 0 | 3.48 | 54.9 | 5, 3 | 2.87 | 56.3 | 1, 0 | 5.33 | 48.8 |
| 27 | 4, 0 | 3.74 | 50.3 | 6, 2 | 2.74 | 56.4 | 2, 0 | 4.58 | 49.6 |
| 28 | 4, 0 | 3.55 | 52.2 | 6, 0 | 2.16 | 58.6 | 2, 0 | 4.59 | 50.3 |
| 29 | 4, 0 | 2.98 | 57.2 | 6, 6 | 3.73 | 51.9 | 2, 0 | 4.93 | 49.6 |

The slow corner lies inside 1.5 to 3 MHz except at N = 29, where the refill raised band 6 to code 6 for a residual that the previous table did not see, so the table wants another pass of the generator with the model run on its own codes. At typical and fast the lowest code still gives too much loop gain, so R1 over its eight codes must rise by about 1.6 (typical) to 2 (fast) before the table can centre those corners. Phase margin misses 50 degrees at fast for N = 26, 27 and 29 (48.8 to 49.6 degrees). The supply jitter is 68 to 86 ps at typical, 125 to 222 ps at slow and 20 to 26 ps at fast, against 3 ps, from the ring's measured supply sensitivity. Each corner took 660 to 770 s of CPU with other runs on the machine.

With the logic's band rule (commit 94ba03e, as above) two cells of this table change. Slow N = 24 runs band 5 at code 2 and gives 2.71 MHz and 57.8 degrees, and fast N = 25 runs band 0 at code 0 and gives 4.82 MHz and 52.8 degrees. Every other cell gave the same band, code, bandwidth and phase margin as the table, to the digits shown.

Before the v2i was compensated (commit 366dc92, every N at code 0) the bench gave 3.00 to 3.74 MHz at typical, 1.58 to 2.50 MHz at slow and 4.15 to 4.95 MHz at fast.

With the P3 fault (tests/faults/p3_wrong_stage.patch) applied to a copy of commit 366dc92, the P3 gate shrank from 0.66 to 0.81 ns to 0.25 to 0.37 ns, and at slow the bench gave 3.30 to 4.61 MHz and 19 to 44 degrees. The sign-off faults check cannot catch it while the clean bandwidth row misses at typical and fast.

## Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate. The budget (python/umber_pulse/budget.py) takes the ring's impulse sensitivity from a transient and every noise density from .noise, shapes each source by the per-period loop above, and integrates the output phase noise from 100 kHz to 50 MHz. The model bench runs it at the slow corner for N = 29 through benches/budget.tcl and prints rj_ps with one figure per source. `make budget` runs the model bench at slow and leaves its plot in the run folder (build/run/model-slow/phase_noise.png). doc/phase_noise.png is written by `make datasheet` from the budget of the CI run.

### Sources

| Source | Deck | Measurement |
|---|---|---|
| ring devices | benches/budget_ring.sp | ISF from 40 charge kicks into PH0P in one transient, noise current into PH0P, into PH0N and between them at 8 frozen points over half the cycle |
| v2i | benches/budget_noise.sp | .noise of the v2i driving the ring's ITUNE input, referred to VTUNE |
| R1 and the PFD switches | benches/budget_noise.sp | integrated .noise on node 1 with UP and DN both on |
| R2 and its switch | benches/budget_noise.sp | integrated .noise across node 1 and VTUNE with P2 on |
| R3 and its switch | benches/budget_noise.sp | integrated .noise across VTUNE and C3 with P3 on |

The ring runs in the kept band with ITUNE from a noiseless source set to the v2i's output at the lock point, so the v2i noise is counted once. From 9 ns, when the ring's period has settled, 1 fC kicks go into PH0P alone, spaced by 4 + 1/40 of the measured ring period so that they walk once through the cycle. The phase step of each kick per unit charge gives the ISF of PH0P, g(x) in rad/C. PH0N is PH0P half a cycle later, so its ISF is g(x + 1/2). The eight phase nodes are then held at their values at 8 points over half a cycle through noiseless 1 Ω resistors, and .noise across the resistors of stage 0 gives the noise current into PH0P, into PH0N and between them, from everything on those nodes (collector and base shot and flicker noise, base resistance, the load resistors, the tails and the inputs of stage 1 and of the buffer). The three densities give each node's density and the cross density of the two. The stage is symmetric, so over the second half of the cycle the two nodes swap.

We follow the cyclostationary treatment of the Hajimiri and Lee paper on phase noise in electrical oscillators (IEEE JSSC, 1998). A source converts through its effective ISF, Γ_eff(x) = g(x) α(x), where the noise-modulating function α is the square root of the source's density over the cycle divided by its peak. The density nearest the carrier is the white floor, and it converts through the rms of Γ_eff:

    S_φ(f) = 4 Σ Γ_eff,rms² S_peak / (2πf)²

What the low frequencies hold above that floor (flicker, and tail noise that the internal poles remove near the carrier) converts through the mean of Γ_eff, at each frequency:

    S_φ(f) = 4 Σ Γ_eff,mean² S_peak,excess(f) / (2πf)²

The factor 4 counts the stages and the sum runs over three sources. The correlated part of the two nodes' noise (a share |ρ| of each node's density, with ρ from the cross density at each point) is one source that drives both nodes, and the rest of each node is a source of its own. Every device on a node is lumped into that node's source, so α is the modulation of their sum rather than of each device. With this split the white part holds the cross term of the two nodes exactly.

The differential density repeats every half cycle while the differential ISF changes sign, so a modulating function taken from it alone has a mean of zero by construction. Each node's own noise does not repeat in that way, which is why the budget takes the nodes apart. The earlier upper bound, |g| of the differential ISF against the differential density, is printed alongside as rj_ring_flicker_bound_ps.

The filter noise is sampled. With a switch held on, .noise gives the integrated noise across it (kT/C with the switch's own noise). A pulse that moves a share s of the difference leaves a fraction s(2 − s) of that variance as a new sample in every period. The shares are the fitted leak for the PFD overlap and a21 + a22 and a32 + a33 for P2 and P3. A sample enters the per-period state on node 1 alone (overlap), or as charge moved between node 1 and VTUNE (P2) or VTUNE and C3 (P3).

These are not included:
- reference noise, which the specification does not state;
- the PFD's delay noise and the regulator's noise on VREG;
- the bias cell's noise on the IB pins, because the decks feed them from noiseless 50 µA sources (a copy of the decks fed by the bias cell and the regulator gave 12.51 ps on the extraction at slow, against 10.32 ps, but found no operating point at the ring deck's frozen points on the schematics);
- the jitter of the divider and the output buffers.

### Shaping

The ring and the v2i are frequency sources at the oscillator, so their output density is the free-running one times |1 − H(f)|², where H is the per-period closed-loop transfer from the reference to the DIV edge at z = exp(j2πfT). The v2i's density at VTUNE becomes a fractional frequency through κ. Each filter sample is a white sequence of one value per period (density 2σ²T), taken to the DIV edge by the per-period model. The upper limit of 50 MHz is the Nyquist frequency of that model, so the shaping near the top of the band is approximate.

For a what-if at another bandwidth, `python3 -m umber_pulse.budget RUN --bandwidth F` scales κ in the per-period loop alone until its −3 dB bandwidth is F, and prints the same figures from the same inputs. The v2i's frequency noise at the ring is kept as measured. Without the option the script prints the loop's own bandwidth as bw_mhz, which matches the model bench's.

### Results

`make budget` on commit 7630e7e (slow corner, N = 29, band 6, code 6, lock point 0.598, κ = 0.426, bandwidth 3.73 MHz) gave the first column and doc/phase_noise.png. The ring ran at 344.3 ps (2.905 GHz) with ITUNE = 36.8 µA, and its free-running phase noise was −82.5 dBc/Hz at 1 MHz. For the second column, the ring deck and script of commit bcfe3f3 (differential kicks of 0.5 fC, the bound) were run outside the bench on the parameters and spectra of that run. They gave exactly the figures that `make budget` gave on commit 0f790c4.

| Source | rj (ps rms, 100 kHz to 50 MHz), 7630e7e | with the bound, bcfe3f3 |
|---|---|---|
| ring, floor near the carrier | 6.46 | 6.20 |
| ring, low-frequency noise | 0.54 | 5.99 (bound) |
| v2i | 5.46 | 5.46 |
| R3 | 2.73 | 2.73 |
| R1 | 0.76 | 0.76 |
| R2 | 0.74 | 0.74 |
| total, rj_ps | 8.97 | 10.62 |

The estimate meets the specification's 10 ps at slow by 1.0 ps, at the loop's present bandwidth. The ISF of PH0P had an rms of 0.021 rad/fC, the differential ISF built from it 0.040 rad/fC (as the differential kicks gave) and the common-mode ISF 0.010 rad/fC. The effective ISF of PH0P's low-frequency excess at 100 kHz had a mean of 0.00057 rad/fC against an rms of 0.013 rad/fC, and the noise into the two nodes at 100 kHz was correlated by 0.13 over the cycle (0.45 at most at one point). The upper bound gave 5.97 ps on the same run (rj_ring_flicker_bound_ps). The floor's part rose from 6.20 to 6.46 ps, by 2.4% through the ISF from single-node kicks and by 1.7% through the two nodes' cross term. Above about 10 MHz the low-frequency excess is small and the sources' means nearly cancel, so the ring_flicker curve of the plot is irregular there, where it adds little. The ring and the v2i dominate, because the loop suppresses them only below its bandwidth and their noise above it is integrated up to 50 MHz. The budget's decks and script took 81 s of CPU, and the whole model bench 587 s (model_cpu_s). `signoff sim signoff/pll.toml model --corner slow` on commit 549c145 printed the same rj_ps (8.9685) and judged the row met.

A trial of the ring deck outside the bench, with 16 frozen points over half the cycle, lost the operating point of one point. With that point filled from its neighbours, the script of commit 7630e7e gave 0.61 ps for the low-frequency part and 8.88 ps in all. With the bound, the decks of commit 4dee101 run outside the bench with 20 kicks and 16 points over the whole cycle gave 11.13 ps at 100 steps a ring period and 11.24 ps at 200.

## Run time

The decks run two at a time, or MODEL_JOBS at a time when that is set. The bands deck and both divider decks are queued at once, the ring decks when the bands are in, the filter decks when the ring and divider decks are in, and the lock run of each N as soon as its filter is fitted. Every deck writes its own files, so two can share the run folder. The lock decks hold only behavioural models, so they run without the kit's models and the netlists. The noise budget's two decks run one after the other at the end.

The bench prints the CPU of every deck (from its shell's times), model_cpu_s, their sum, and model_cpu_path_s, the CPU of the longest chain of decks in which each is written from the results of the one before. At typical and fast it is a divider, a filter and a lock deck, and at slow it ends in the budget's two decks. It is the least wall time that enough free cores could give.

These figures come from `tclsh tools/bench.tcl model CORNER DIR` under /usr/bin/time, one deck at a time (MODEL_JOBS=1), because the machine was shared with other runs. Before is commit bcfe3f3 at typical and commit 8c58561 at slow (the logic's band rule, decks one after another), and after is commit 94ba03e. Every figure printed, the CPU figures aside, was the same to the last digit before and after at typical and at slow.

| Run | Commit | Wall time, s | User and system CPU, s | model_cpu_s | lock_cpu_s | model_cpu_path_s | Two decks at a time, s (estimate) |
|---|---|---|---|---|---|---|---|
| typical, before | bcfe3f3 | 444 | 440 | 438.3 | 45.9 | | |
| typical, before | bcfe3f3 | 502 | 499 | 496.9 | 42.1 | | |
| typical, after | 94ba03e | 506 | 504 | 501.6 | 38.8 | 117.2 | 263 |
| slow, before | 8c58561 | 460 | 458 | 454.9 | 42.8 | | |
| slow, after | 94ba03e | 534 | 532 | 529.5 | 39.5 | 159.1 | 298 |
| slow, after | 94ba03e | 340 | 340 | 337.5 | 25.1 | 111.1 | 189 |
| fast, after | 94ba03e | 510 | 509 | 506.5 | 36.1 | 131.0 | 260 |

The CPU is not cut, because the decks are the same, and the lock decks without the kit save about half a second each. The same decks took up to 1.6 times the CPU from one run to the next with the load of the machine, so the rows compare only roughly. The wall time with two decks at a time was not measured. The last column replays the measured CPU of every deck of the run through the bench's queue with two decks running, and leaves out the bench's own Tcl and the budget's Python. That is a little over half of the wall time of the same run one deck at a time.

The ring decks now feed the ring from the bias cell and the regulator with umber_pulse's loads, which made the bench about twice as costly. Two changes cut that back without moving a figure. The ring, band, filter and divider decks save only the nodes that they measure or write, and only the first ring deck of each band runs the two supply steps, whose figure belongs to the band alone. `tclsh tools/bench.tcl -config signoff/product.toml model typical DIR` with the decks of commit 9123735 (two decks at a time, beside other runs) printed every figure as before to the last digit. It took 625.8 s of CPU (model_cpu_s) and 360 s of wall time, against 710.1 s in a sign-off run of the same configuration before the change. A ring deck's peak memory fell from 209 to 31 MB (one deck run alone under /usr/bin/time).

The near cases add a ring, a filter and a lock deck for each code that the table gives within two counts of a case's residual, two to nine a place with the table of commit bf2fa9d. On commit 4a7f0ed (MODEL_JOBS=1, eight places at once on the eight cores) model_cpu_s rose from 602 to 977 s a place to 853 to 1275 s, 23% in all over the eight places, against the same benches without them run the same way on commit 377747c.
