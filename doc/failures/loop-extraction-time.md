With the ring, the v2i and the buffers on their extraction, the loop bench at typical met every row, but its longest path came to 2135 s of CPU, against 867 s in the CI run of commit ff62bf2 on the schematic blocks. That is past the 35 minutes that a corner may take. The run was `LOOP_JOBS=1 signoff sim -j 1 --out build/run/loop-typical-pex signoff/pll.toml loop --corner typical` on commit 53130ba, one simulation at a time beside the work of five other benches on the eight cores (load average about 9).

| Stage | Runs, s of CPU | Longest |
|---|---|---|
| band decks and divider state | 68.7, 82.6; 100.8 | 100.8 |
| tuning law and IP hint | 21.5, 21.4, 3.1 | 21.5 |
| open-loop run | 209.3 | 209.3 |
| lock-state runs | 496.2, 461.9 | 496.2 |
| pair beside the settling runs | 727.8, 798.1; 654.5 + 652.7 | 1307.2 |

The first settling run started 65.39 ps off its own settled skew, more than 10 ps from 50 ps, so a second one followed, and the two together set the last stage. With one settling run the path would have been 1626 s.

## Where the CPU goes

The bench's own decks were run again from the same folder, two at a time on the same machine, with the drawn blocks swapped between their extraction (commit d3eeb3d) and their schematics with wire loads (build/netlist):

| Deck | Blocks | CPU |
|---|---|---|
| open-loop whole-IP run, 30 ns | all three extracted | 204.9 s |
| | v2i extracted, ring and buffers schematic | 178.5 s |
| | ring and buffers extracted, v2i schematic | 154.4 s |
| | all three schematic | 129.7 s |
| | v2i extracted without any capacitor, ring and buffers schematic | 191.4 s |
| | v2i extracted without its capacitors under 100 aF, ring and buffers schematic | 197.4 s |
| | schematic v2i with the extraction's capacitors (those on segment joints left out), ring and buffers schematic | 169.6 s |
| settling deck, first 80 ns | all three extracted | 141.7 s |
| | all three schematic | 130.5 s |
| | all three schematic, bias block of commit ff62bf2 | 135.7 s |

The whole-IP runs (the open-loop run and the pair) cost about 1.6 times their schematic time on the extraction, and the v2i's share is the larger, although the v2i costs little in the ring bench. The settling and lock-state decks hold the v2i but no ring, and cost about 1.09 times. The new bias block is not the cause. One deck moves by about 10% from run to run on this machine, so no single part of the v2i's extraction stands out: neither its capacitors nor its long resistors, drawn as 79 segments for 40 in the schematic (each an r3_cmc device with its own thermal node), explain the cost alone.

Nothing was cut in the bench. The whole-IP runs set most of the path, so the v2i's extraction is where to look next, with each candidate measured on the open-loop deck of this run on an idle machine.

## Lock skew of the first settling run

The first settling run starts 50 ps off the lock skew that the two lock-state runs give. After their 60 periods the interpolated skew is still on its way in (-5.29 ps over the last five periods in the run above), while a settling run from the interpolated filter state settles in about 30 periods. So the first settling run settled 15 ps past the lock skew and started 65.39 ps off it.

The bench now takes the rest of the way as the geometric tail of the last three five-period means of the interpolated skew. With d1 the last step of those means and q its ratio to the step before, the tail is d1 q / (1 - q). A ratio outside 0 to 0.9 (an overshoot, or steps lost in noise) adds nothing. Replayed on the lock-state runs of the run above, q came to 0.655 and the tail to -10.05 ps, so the lock skew moves from -450.58 to -460.63 ps against the -465.56 and -464.05 ps at which its two settling runs settled. The first settling run would then start about 55 ps off instead of 65.39 ps. The tolerance stays at 10 ps.

The bench with the tail (commit 658aee2) was run at typical by `tclsh tools/bench.tcl loop typical build/run/loop-typical`, up to three simulations at once on a machine at a load average of about 7. Its first settling run started 54.14 ps off its own settled skew of -464.4 ps, so one settling run served. Every deck took longer than in the run above (the band decks by 1.38 times, the others by 1.09 to 1.21 times), so the CPU figures compare only in their shape:

| Figure | Run above (commit 53130ba) | With the tail (commit 658aee2) |
|---|---|---|
| lock_ppm | 10.46 | 7.82 |
| tie_pp_ps | 1.149 | 0.974 |
| count_error | 0 | 0 |
| correction_pct | 55.73 | 54.66 |
| spur_dbc | -50.30 | -49.68 |
| gap_ps | 710.65 | 710.72 |
| step_error_pct | 6.75 | 7.42 |
| start_error_plus_ps, start_error_minus_ps | 103.31, 3.25 | 94.24, -5.77 |
| lock_skew_ps (pair) | -504.21 | -505.30 |
| settle_first_start_error_ps | 65.39 | 54.14 |
| settle_runs | 2 | 1 |
| lock_state_skew_ps | -450.6 | -460.6 |
| power_mw, open_freq_ppm | 34.88, -3948 | 34.88, -3948 |
| cpu_bands_s, cpu_hints_s | 194.2, 104.0 | 268.7, 124.4 |
| cpu_open_s | 209.3 | 228.0 |
| cpu_lock_high_s, cpu_lock_low_s | 496.2, 461.9 | 586.4, 588.5 |
| cpu_loop_plus_s, cpu_loop_minus_s | 727.8, 798.1 | 961.6, 948.1 |
| cpu_settle_s, cpu_settle2_s | 654.5, 652.7 | 785.3, none |
| cpu_total_s | 4298.9 | 4491.0 |
| cpu_path_s | 2135.1 | 1932.3 |

Every row of the loop bench was met in both. The last stage is now the pair, not the settling lane, and at the run above's deck times the path would have been 1626 s. Both are inside the 35 minutes that a corner may take (1932 s is 32 minutes), with little to spare on a loaded machine, and the whole-IP runs (open-loop run and pair) remain the larger part of the path.

## Series segments of the v2i's resistors

The v2i's rppd resistors are drawn in 73 segments for 37 devices in the schematic. R5 and R6 each have 16 segments of 18 um, R4 has four, and RA16 and RB16 two each. RA1 and RB1 meet on MID, which nothing else touches. A step in tools/merge_parallel.tcl that joined two segments of one width on such a net (37 joints, 36 devices written) was measured and is not kept.

The open-loop deck of the run above was copied from its folder with the v2i swapped, and two decks ran side by side (`ngspice -b benches/loop_open.sp` on commit c95596d, one series after the other):

| Series | v2i | CPU, s | DIV period, ns |
|---|---|---|---|
| 1 | segments, as extracted | 230.7 | 10.03964 |
| 1 | joined, each joint's two contact heads added as length | 202.2 | 10.03986 |
| 2 | segments, as extracted | 223.8 | 10.03964 |
| 2 | joined, summed length | 212.1 | 10.06716 |

The effective resistance between the ends of each joined device was compared in a deck of the rppd devices alone, at typical (res_typ, 25 C), slow (res_wcs, 125 C) and fast (res_bcs, -40 C):

| Resistor | Summed length, typical / slow / fast | Heads added as length, typical / slow / fast |
|---|---|---|
| R5, R6 | -1.42 / -1.15 / -1.68% | -0.02 / +0.25 / -0.29% |
| R4 | -0.87 / -0.70 / -1.04% | -0.01 / +0.16 / -0.17% |
| RA1 with RB1 | -0.89 / -0.72 / -1.06% | -0.01 / +0.17 / -0.18% |
| RA16, RB16 | -0.60 / -0.48 / -0.71% | -0.01 / +0.11 / -0.12% |

Each contact head is 35e-6/w Ohm in the kit's model, so a joint takes 70 Ohm (w = 1 um) or 140 Ohm (w = 0.5 um) with it. The joined netlist with the heads added as length keeps the frequency within 22 ppm, but signoff's pex check refuses it, because R5 and R6 then come to 292.08 um against 288 um in the schematic. With the summed length, which the check accepts (`signoff run -j 1 signoff/ring.toml` passed), the DIV period moved by 0.27%. The CPU fell by 12% and 5% in the two series, which is within the 10% by which one deck moves from run to run. A gain of that size does not pay for a change in the circuit, so the v2i keeps its segments.

Note that R5 and R6 are drawn at the schematic's length without an allowance for their 15 joints each, so the drawn resistors are 1.4% above the schematic's at typical. RA16, RB16 and R4 are drawn shorter than in the schematic, by about the heads of their joints.
