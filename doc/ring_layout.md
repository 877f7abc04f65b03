# Ring, v2i and buffer layout

The ring, its band bank, the two bias diodes and the band level shifters are drawn by layout/ring.tcl in Magic, and the v2i and the CML output buffer that the ring bench places around the ring by layout/v2i.tcl and layout/cmlbuf.tcl. The three scripts share their drawing helpers in layout/draw.tcl. The devices are the kit's own: layout/devices.py writes one flat cell for each device size from the kit's KLayout PCells into build/layout/devices.gds, and Magic reads that file after `gds readonly true`, so each device keeps the kit's layers when the layout is written back to GDS. `make layout` builds it, and writes build/layout/ring.mag, v2i.mag, cmlbuf.mag and the device cells below them. No GDS or extraction output is committed.

## Ring

Each of the four stages is one cell, 42 um wide and 55 um tall:

- the two tails (npn13G2 with Nx = 4 and 6) and their emitter resistors at the bottom, over the VSS rail;
- the input and latch pairs above them, then the OUTN and OUTP buses and the two loads under the TOP rail;
- two bank rows on top, one for each output, each with the fixed capacitor and the seven switched units of SW0 (one), SW1 (two) and SW2 (four), every unit above its own switch.

The rails (VSS, IB, ITUNE, TOP, SW0 to SW2 and each bank row's VSS) run from edge to edge, so the stages of a row join by abutment. Stages 0 and 1 form the lower row, flipped upside down, and stages 3 and 2 sit above them mirrored left to right, so the layout is point-symmetric about the middle of the phase channel. Each stage takes its inputs at its left edge and gives its outputs at its right edge on Metal4 straps, so a stage's outputs meet the next stage's inputs across the 4.6 um channel between the rows. The eight phase tracks there are 8.4 um long each, and a track that joins two stages of one row lies at mid-channel, so every phase has the same strap length to within 3 um. The crossing of PH3 into stage 0 happens in the channel at the left end.

The bank's top plates are joined on TopMetal1 along each row. OUTP reaches its bus on a TopMetal1 riser at the left, where no TopVia1 may sit beside the fixed capacitor, and OUTN on a 0.4 um Metal5 riser at the right. The bias diodes (Q1, Q2 with R2, R3) sit right of the upper row, and the supply resistor R1 and the three level shifters left of it. Every bank row has a substrate tie under its capacitors, within the 20 um latch-up reach of its switches.

## v2i

The v2i is drawn with its gain trim on 12,285 um2. The trim bridge takes the left side: the 34 segment columns of RA1 to RA16 and RB1 to RB16 stand in one row as two serpentines, so that the taps k of both sides lie next to each other, with the trim switches above and below the row and their GAIN decoding at the top and bottom edges. Each switch has its pull-up in the n-well that joins the switch's well to VCC, and beside it a stack of pull-downs with one level for each GAIN bit that is set in its code. The follower pair, the mirrors and the bias take the right side, in rows of devices that face wiring channels:

- the upper PMOS row, with the input devices split in halves (MI1 MI2 MI2 MI1) and their sources MS1 and MS2 on either side, so that the pair and its sources share one centre;
- the NMOS row, with MF1, MF2, MK1 and MK2 mirrored about M7 under the pair's centre;
- the bipolar row with Q3, Q1 (the IB diode), Q2 and the emitter resistors R1 and R2;
- the lower PMOS row with the mirror's diode M1, its copies M2, M3 and M6, and the trim diode M5.

The long resistors lie in a field under these rows, where the halves R5 and R6 of the VREG divider alternate column by column about one centre, and the capacitors are placed over everything. The long resistors are drawn as segments in series (R5 and R6 as sixteen 18 um segments each, RA16 and RB16 as two pieces). LVS merges the segments and compares their sum, and the extraction keeps every segment with its own contact heads.

## Output buffer

The buffer is 29.5 um wide and 31.3 um tall. The pair Q1 and Q2 and its loads R3 and R4 are mirrored about the middle, with the tail Q3 (Nx = 4) centred below and the supply resistor R5 centred above, under the VCC rail. Each pair emitter drops on Metal2 to the tail collector at the same distance from the middle. The bias diode Q4 with its 22.8 um R2 stands at the left, and the tail resistor R1 at the right. INP and INN leave on Metal3 stubs of equal length, so that both sides of a phase see the same input wiring, and OUTN and OUTP have Metal2 pins on the collector risers.

## Wire loads

The schematics' estimated wire loads (cparasitic, 10 fF on each ring output and 8 fF on each buffer output) have no drawn counterpart, so each block is matched against build/layout/CELL.spice, its netlist without the cparasitic lines, which `make layout` writes. The extraction then stands in for the estimates. The buffer's drawn outputs carry only its own wiring, not the wires to the next stage that the 8 fF stood for.

## Extraction in the benches

Three [[cell]] entries in signoff/pll.toml (ring, v2i and cmlbuf, each with its layout and `extracted = "build/extracted-own/CELL.spice"`) put every bench that holds the ring, the v2i or the buffer (ring, ring_mismatch, reff, model and loop) on the extraction that `make extract` writes. They were in the configuration from commit 3108477 to c95596d and were taken out again at 4e181c2, because on the extraction the model bench's lock run at slow, N = 27, did not lock within 10 µs (below), so signoff/pll.toml simulates the schematics with their wire loads for now. tools/bench.tcl reads the same entries, so it follows the configuration, and takes the schematics when it is given -schematic.

At slow the extraction puts N = 27 between bands 6 and 7 (2.583 and 2.836 GHz at v = 0.5, -4.3% and +5.0% of 2.7 GHz). The logic keeps band 6 and the loop has to pull in from VREG/2 to about 0.67 to 0.7 V. `MODEL_JOBS=2 tclsh tools/bench.tcl model slow DIR` with R1 of 42 kOhm and the gain table of the schematic ring (main at commit b8cfc44 with the delta-VBE bias core since taken out) locked N = 24 to 26 in 6.38 to 7.75 µs and stopped at N = 27 on a lock measure out of its interval, and the same bench with R1 of 31 kOhm and a table refilled on the extraction printed lock_us 11.91 without lock there. A wider band range at slow (pending row ring_slow_band_range) or a band search that breaks near-ties towards the band whose lock point lies nearer mid-rail would be the places to look. Magic's netlist from `signoff extract` is flat and keeps the schematic's port order and net names, so the ring bench's probes (v(xring.ei0), v(xbuf0.e) and the like) reach the same nodes as on the schematic. tools/merge_parallel.tcl then changes it in three ways:

- every finger and array unit is merged with its parallel twins, with their junction areas and perimeters summed;
- every floating piece of metal is folded into the series couplings between its neighbours;
- every capacitor under 10 aF is left out after the fold.

| Block | Devices, Magic / merged | Capacitors, Magic / kept | Floating nets | Capacitance kept, fF | Share of Magic's |
|---|---|---|---|---|---|
| ring | 171 / 107 | 541 / 338 | 19 | 541.98 of 595.62 | 91% |
| v2i | 269 / 166 | 1340 / 712 | 79 | 709.95 of 866.73 | 82% |
| buffer | 9 / 9 | 45 / 25 | 5 | 21.14 of 30.27 | 70% |

The fold gives every pair of a floating net's neighbours a capacitor, which took the v2i to 2575 capacitors, most of them under 1 aF. One 12 ns ring transient at typical (benches/ring_top.sp at band 4 and VTUNE 0.5 V, composed by tools/bench.tcl) took 16.6 and 18.4 s of CPU with them, and 12.4 and 12.6 s once those under 10 aF were left out (commit d3eeb3d), against 11.5 s on the schematic cells with wire loads in the same series. The frequency moved from 2.51986 to 2.52080 GHz. The machine carried other work at a load average of about 10 on its eight cores, so only times of one series compare. In the whole IP the extraction costs more: the loop bench's open-loop run took about 1.6 times its schematic time, mostly through the v2i (failure note on the loop bench's time on the extraction). The v2i keeps the segments of its long resistors, each with its own contact heads, and LVS merges them before it compares.

## Results

### Extracted against schematic

The top of the fastest band (band 7, VTUNE 0.8 V, v2i code 15) is where the extraction costs the ring most. benches/ring_top.sp was run at commit 1ad4fb6 by `tclsh tools/bench.tcl -schematic benches/ring_top.sp CORNER DIR` on the schematic cells with their wire loads and by `tclsh tools/bench.tcl benches/ring_top.sp CORNER DIR` on the extraction:

| Corner | Schematic with wire loads, GHz | Extracted, GHz | Ratio |
|---|---|---|---|
| typical | 4.29378 | 3.71541 | 0.865 |
| slow | 3.44214 | 3.05340 | 0.887 |
| fast | 5.12557 | 4.31074 | 0.841 |

The extracted figures are those that the ring bench prints as f_high_ghz in the runs below, and the schematic figures are those of the ring bench in the CI run of commit ff62bf2 (band_high 4.294, 3.442 and 5.126 GHz).

### Ring bench on the extraction

`signoff sim -j 1 --out build/run/ring-CORNER-pex signoff/pll.toml ring --corner CORNER` on commit d3eeb3d printed these band frequencies at VTUNE 0.2, 0.5 and 0.8 V, in GHz:

| Band | Typical | Slow | Fast |
|---|---|---|---|
| 0 | 1.67 / 1.87 / 2.09 | 1.48 / 1.63 / 1.78 | 1.82 / 2.10 / 2.40 |
| 1 | 1.78 / 1.99 / 2.23 | 1.58 / 1.73 / 1.89 | 1.94 / 2.23 / 2.56 |
| 2 | 1.92 / 2.15 / 2.39 | 1.70 / 1.86 / 2.03 | 2.09 / 2.40 / 2.75 |
| 3 | 2.07 / 2.31 / 2.58 | 1.83 / 2.00 / 2.17 | 2.26 / 2.59 / 2.96 |
| 4 | 2.26 / 2.52 / 2.80 | 1.99 / 2.17 / 2.36 | 2.46 / 2.83 / 3.22 |
| 5 | 2.46 / 2.74 / 3.04 | 2.16 / 2.35 / 2.54 | 2.69 / 3.08 / 3.50 |
| 6 | 2.74 / 3.05 / 3.37 | 2.38 / 2.58 / 2.79 | 3.00 / 3.43 / 3.89 |
| 7 | 3.06 / 3.38 / 3.72 | 2.63 / 2.84 / 3.05 | 3.36 / 3.82 / 4.31 |

The ring bench feeds every IB pin 50 uA from an ideal source and loads all four buffers, the dummy too, with an 8.2 um cap_cmim. In these conditions every row of the bench holds at every corner:

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| f_low_ghz | 1.667 | 1.485 | 1.821 | band_low, 2.4 at most |
| f_high_ghz | 3.715 | 3.053 | 4.311 | band_high, 2.9 at least |
| overlap_pct | 47.03 | 38.84 | 55.78 | band_overlap, 10 at least |
| drift_pct | -0.39 | -2.66 | +2.13 | ring_drift, -3 to 3 |
| f_sat_ghz | 3.946 | 3.136 | 4.652 | |
| kv_ghz_per_v (band 4) | 0.913 | 0.612 | 1.266 | |
| vcc_sens_pct_per_v | -2.78 | -2.64 | -2.97 | |
| power_ring_mw, power_buf_mw | 8.05, 14.02 | 6.51, 11.81 | 9.31, 15.50 | |
| vce_max_v | 1.247 | 1.226 | 1.314 | |

Each run took 505, 599 and 717 s of wall time on one core at typical, slow and fast. In the same run at typical with all the fold's capacitors (commit 3108477) it took 665 s. Some operating points met a singular matrix on their first Newton pass (at v2i resistor joints, and in the buffers at slow), and gmin stepping found each of them.

### Drawn checks

`signoff run -j 1 signoff/ring.toml` on commit ac05431 gave SIGNOFF PASS in 90 s of wall time, with ring_top_band at 3.7154, 3.0534 and 4.3107 GHz at typical, slow and fast (ideal 50 uA on every IB pin, 8.2 um cap_cmim on all four buffers), and the fault band_cap_open caught by LVS. In the IP, with the bias cell's own currents and umber_pulse's buffer loads, band 7 at VTUNE 0.8 V is below 2.9 GHz at slow, which fails the row.

| Check | Ring | v2i | Buffer |
|---|---|---|---|
| DRC, kit KLayout deck (main and extra rules) | no violation | no violation | no violation |
| LVS against the netlist without wire loads | 107 devices, 16 ports | 127 devices, 11 ports | 9 devices, 7 ports |
| Area | 15,706 um2 | 12,285 um2 | 923 um2 |
| Wiring capacitance of the own extraction | 542 fF | 710 fF | 21.1 fF |

An earlier run of the same configuration (commit aae72d5, on Magic's netlist, with the v2i as drawn before its trim) found 17.3 to 19.1 fF of its own wiring on each ring phase node (schematic estimate 10 fF), mostly to VSS (about 10 fF) and to its own bank's bottom plates, and 2.6 to 2.9 fF of coupling between the two sides of one output. Each buffer input added 0.81 fF and each buffer output 1.41 fF.
