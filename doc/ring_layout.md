# Ring, v2i and buffer layout

The ring, its band bank, the two bias diodes and the band level shifters are drawn by layout/ring.tcl in Magic, the v2i and the CML output buffer that the ring bench places around the ring by layout/v2i.tcl and layout/cmlbuf.tcl, the bias cell that feeds them by layout/bias.tcl, the regulator that gives the v2i its VREG by layout/ldo.tcl, and the first divider cell on the divider clock by layout/div23_cml.tcl. The scripts share their drawing helpers in layout/draw.tcl. The devices are the kit's own: layout/devices.py writes one flat cell for each device size from the kit's KLayout PCells into build/layout/devices.gds, and Magic reads that file after `gds readonly true`, so each device keeps the kit's layers when the layout is written back to GDS. `make layout` builds it, and writes build/layout/ring.mag, v2i.mag, cmlbuf.mag, bias.mag, ldo.mag, div23_cml.mag and the device cells below them. No GDS or extraction output is committed.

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

## Bias cell

The bias cell is 79.8 um wide and 89.2 um tall (7,121 um2). The sixteen output mirrors MO0 to MO15 stand in one row with MP1 and MP2 in its middle and a shorted dummy at each end, all on one PG gate bar, and their drains leave at the top edge as the IB pins. Below the VCC rail, a second PMOS row holds the stacked start-up pull-ups, MB1 to MB3, the amplifier's tail MA5 with its pair MA1 and MA2 side by side, and the enable switches, and the NMOS row under channel A holds the loads MA3 and MA4, the core pair MN1 and MN2 side by side and the start-up and enable devices. At the bottom, R2A and R2B alternate column by column beside R3, R1 and RS, Q1 stands next to Q2, and RT lies in two segments along the VSS rail, with CR over the resistor field and CC and CP over the PMOS rows.

The long resistors are drawn as segments in series, each shortened by the contact ends of its joints as for the v2i:

| Resistor | Segments | Segment length, um | Width, um |
|---|---|---|---|
| R2A, R2B (rppd) | 8 | 32.26 | 0.5 |
| R3 (rppd) | 8 | 30.81 | 0.5 |
| R1 (rppd) | 3 | 25.82 | 1.0 |
| RT (rsil) | 2 | 66.095 | 0.5 |

The joint of RT takes 1.31 um of its 133.5 um, which is just inside the 1% to which LVS holds a merged length, so RT is not folded further. Q2 stays one npn13G2 with Nx = 8, as in the schematic, and Q1 stands beside it rather than in its middle. Signoff's LVS multiplies only by m, so eight Nx = 1 units would not match Q2, and that split was not tried.

LVS drops the two dummies, and the checks of all six cells are under Results.

The extraction keeps the schematic's net names, so the .nodeset of benches/ring_top.sp on xbias.pg, xbias.pb and xbias.ng reaches the drawn nets. The ring_top item of that run (ring_top_band/schematic, with the extracted ring, v2i, buffers and bias cell) found its operating point at every corner through gmin stepping, with VREF at 1.0067, 1.0121 and 1.0037 V at typical, slow and fast. The same deck with the bias cell's schematic was run by `signoff sim` on a scratch copy of signoff/ring.toml as it stood before the bias cell was drawn:

| Corner | f_high_ghz, bias schematic | f_high_ghz, bias extracted |
|---|---|---|
| typical | 3.9547 | 3.95441 |
| slow | 3.112 | 3.11313 |
| fast | 4.8803 | 4.87778 |

The schematic's two wire estimates are lower than the drawn wiring:

| Net | Estimate (to VSS) | Extracted | Largest shares |
|---|---|---|---|
| PG | 40 fF | 84.1 fF | 49.6 fF to VCC, 9.2 fF to VSS |
| VREF | 10 fF | 25.0 fF | 9.6 fF to VSS, 6.7 fF to PB, 5.5 fF to XB |

PG runs as a 68 um gate bar along the mirror row, partly under the bottom plate of CC, and most of its wiring capacitance goes to VCC, in parallel with CP (about 0.6 pF) and the gates of eighteen 16 um devices. VREF carries CR. The difference is a few percent of either node, and ring_top moves by less than 0.1%, so the schematic keeps its estimates.

## Regulator

The regulator is 120 um wide and 88.4 um tall (10,608 um2), and most of it is taken by its two capacitors, CG (57.7 um) and CO (58 um), which sit side by side along the bottom edge with no device under them. Their bottom plates come up to the VSS rail along their upper edge on via stacks, and their top plates reach the G and VREG tracks on TopMetal1 strips. Above the rail is one NMOS row facing a channel of eight Metal3 tracks, and above the channel the PMOS row under the VCC rail. From the left the rows hold the pair M1 and M2 side by side in one orientation under their loads M3 and M4, the enable switch M7, the mirror M5, M0 and M6 with the diode between its two copies, the enable switch M8, the pass device M9, and the disable switches M11 to M13 under the long pull-up M10.

The VSS rail carries substrate ties over its whole length, and the PMOS row sits in one n-well tied under the VCC rail. Magic's netlist has 36 devices, which the merge of fingers takes to 16.

The schematic estimates 3 fF of wiring on G (XCW2) and 10 fF on VREG (XCW1). The merged extraction has 29.7 fF on G (17.0 fF to VSS, 6.7 fF to VREG, 2.2 fF to VCC) and 40.3 fF on VREG (24.7 fF to VSS). A Magic extraction of the same layout without the two capacitors gives 16.9 and 26.1 fF, so about 13 fF on each node is the edge of its capacitor's top plate over the larger bottom plate, which the kit's cap_cmim model already counts in its perimeter term. Both nodes carry about 5 pF of MIM, so the drawn wiring adds under 1% to their load, and the estimates were left as they are.

With the regulator's extraction in the ring bench, ring_top_band/schematic gave 3.95467, 3.11204 and 4.88025 GHz at typical, slow and fast, the same figures as with its schematic. The deck found its operating point at typical only after three more of the regulator's nodes were hinted (failure note on ring_top's operating point with the extracted regulator).

## First divider cell

layout/div23_cml.tcl draws div23_cml on 104.2 by 54.0 um (5,627 um2). Its four latches stand in two rows about a channel that carries the clock tracks CKPL and CKPL2, the NB track and a VSS rail with substrate ties. L1 and L2 are above the channel and L4 and L3 below it upside down, so every clock pair has its bases next to the tracks and each track takes two short and two long drops. The followers QEP and QEN stand at the left end of the channel beside the CKP and CKN pins. The bias diode with CB, the vref network with CR and the modulus pull-up are on the left, and the two output stages are on the right.

Each latch has its data row (the input devices, R and the hold pair) over its clock row (E, T, F and RE), its QN and QP buses 2 um apart over the data row, and its loads under the VCC rail. A bus runs only as far as its own devices and load. L1 and L4 are mirrored, so the inputs that come from the right-hand latches sit at their right ends, and q2n, S and MIN reach their bases on Metal4 lines without a bus. A first draw with both buses across the whole latch, 0.4 um apart, put 10 to 19 fF on each latch node and took the div23_cml bench's f_max_ghz at slow down to 5.0.

The fold of layout/devices.py draws REP and REN as two segments in series and RP2 as four, and LVS compares their merged lengths. RP2's segments are shortened by the contact ends of their joints, as for the v2i. REP and REN keep their whole length, because their joint would take them past the 1% of LVS, so the extraction gives them 1.1% more resistance than the schematic.

The estimated wire loads of the schematic compare with the own extraction as follows:

| Net | Estimate, fF | To VSS, fF | Largest couplings, fF | Total, fF |
|---|---|---|---|---|
| q1p | 3 | 4.39 | q1n 1.34, vref 0.70 | 7.75 |
| q1n | 3 | 3.98 | q1p 1.34, q2p 1.21 | 7.74 |
| q2p | 5 | 5.26 | q1n 1.21, q2n 0.92 | 8.75 |
| q2n | 5 | 5.93 | q2p 0.92, e2h 0.46 | 8.78 |
| q3p | 3 | 4.33 | q3n 1.20, vref 0.56 | 7.27 |
| q3n | 4 | 4.73 | q3p 1.20, e3h 0.46 | 7.52 |
| sp | 3 | 6.02 | vref 1.60, sn 0.96 | 10.41 |
| sn | 2 | 3.15 | sp 0.96, e4h 0.46 | 5.05 |
| vref | 4 | 8.88 | pbx 1.69, sp 1.60 | 16.33 |
| ckpl | 6 | 4.50 | nb 1.73, ckpl2 1.61 | 9.59 |
| ckpl2 | 6 | 5.41 | ckpl 1.61, nb 0.40 | 9.42 |

To VSS the drawn wiring carries 0.75 to 2.2 times the estimates, and the couplings, which the estimates leave out, add 1.9 to 7.4 fF. The schematic keeps its estimates, because div23_cml_fmax is met on the extraction too. The div23_cml bench, run by `signoff sim` on a scratch copy of signoff/pll.toml with a div23_cml entry for the extraction, gives:

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| f_max_ghz, schematic / extraction | 9.0 / 8.0 | 6.5 / 6.0 | 10.0 / 10.0 | div23_cml_fmax, 5 at least |
| mo_width_periods_5g, schematic / extraction | 0.681 / 0.653 | 0.393 / 0.304 | 0.814 / 0.794 | |
| ratio_p0, ratio_p1 on the extraction | 2.000, 3.000 | 1.999, 3.000 | 2.000, 3.000 | div23_cml_ratio2, div23_cml_ratio3 |
| vce_max_v on the extraction | 1.300 | 1.173 | 1.378 | div23_cml_vce, 1.5 at most |

`signoff run -j 1 signoff/ring.toml` with the bias cell, the regulator and the divider cell all drawn gave no DRC violation in any cell, an LVS match of 71 devices and 12 ports for div23_cml and 199.8 fF of wiring in its own extraction. ring_top_band and ring_top_band_ip are then measured on the layout and met at 3.95507, 3.11341 and 4.8793 GHz at typical, slow and fast, once the deck hints the divider's NB (failure note on ring_top's operating point with the extracted divider cell). With the bias cell and the regulator still on their schematics, the ring_top_band/schematic items gave 3.95534, 3.11231 and 4.88113 GHz (commit b8c4f82).

## Wire loads

The schematics' estimated wire loads (cparasitic, 15 fF on each ring output and 8 fF on each buffer output) have no drawn counterpart, so each block is matched against build/layout/CELL.spice, its netlist without the cparasitic lines, which `make layout` writes. The extraction then stands in for the estimates.

The ring's 15 fF is what its drawn wiring puts on each phase: 9.7 to 10.9 fF to VSS and 2.6 to 2.9 fF to the other side of the same output, which counts about twice because the two sides swing apart. The fixed capacitors XC11 to XC42 (2.395 by 2.395 um, 9 fF) are sized with that estimate. Each bank bottom plate adds 2.3 to 6 fF to VSS, which the estimate leaves out, so at band 7 the extraction stays a few percent below the schematic. The buffer's drawn outputs carry only its own wiring, not the wires to the next stage that the 8 fF stood for.

## Extraction in the benches

Three [[cell]] entries in signoff/pll.toml (ring, v2i and cmlbuf, each with its layout and `extracted = "build/extracted-own/CELL.spice"`) put every bench that holds the ring, the v2i or the buffer (ring, ring_mismatch, reff, model and loop) on the extraction that `make extract` writes. They were in the configuration from commit 3108477 to c95596d and were taken out again at 4e181c2, because on the extraction the model bench's lock run at slow, N = 27, did not lock within 10 µs (failure note on the model's lock at slow, N = 27, on the extracted blocks), so signoff/pll.toml simulates the schematics with their wire loads for now. tools/bench.tcl reads the same entries, so it follows the configuration, and takes the schematics when it is given -schematic.

The model bench locks every N at slow on the extraction (Results below). Magic's netlist from `signoff extract` is flat and keeps the schematic's port order and net names, so the ring bench's probes (v(xring.ei0), v(xbuf0.e) and the like) reach the same nodes as on the schematic. tools/merge_parallel.tcl then changes it in three ways:

- every finger and array unit is merged with its parallel twins, with their junction areas and perimeters summed;
- every floating piece of metal is folded into the series couplings between its neighbours;
- every capacitor under 10 aF is left out after the fold.

| Block | Devices, Magic / merged | Capacitors, Magic / kept | Floating nets | Capacitance kept, fF | Share of Magic's |
|---|---|---|---|---|---|
| ring | 171 / 107 | 541 / 338 | 19 | 538.75 of 592.39 | 91% |
| v2i | 269 / 166 | 1340 / 712 | 79 | 709.95 of 866.73 | 82% |
| buffer | 9 / 9 | 45 / 25 | 5 | 21.14 of 30.27 | 70% |
| bias | 107 / 80 | 511 / 251 | 30 | 327.95 of 447.87 | 73% |
| regulator | 36 / 16 | 52 / 49 | 0 | 142.11 of 142.14 | 100% |
| divider cell | 76 / 76 | 500 / 257 | 33 | 199.81 of 224.03 | 89% |

The fold gives every pair of a floating net's neighbours a capacitor, which took the v2i to 2575 capacitors, most of them under 1 aF. One 12 ns ring transient at typical (benches/ring_top.sp at band 4 and VTUNE 0.5 V, composed by tools/bench.tcl) took 16.6 and 18.4 s of CPU with them, and 12.4 and 12.6 s once those under 10 aF were left out (commit d3eeb3d), against 11.5 s on the schematic cells with wire loads in the same series. The frequency moved from 2.51986 to 2.52080 GHz. The machine carried other work at a load average of about 10 on its eight cores, so only times of one series compare. In the whole IP the extraction costs more: the loop bench's open-loop run took about 1.6 times its schematic time, mostly through the v2i (failure note on the loop bench's time on the extraction). The v2i keeps the segments of its long resistors, each with its own contact heads, and LVS merges them before it compares.

## Results

benches/ring_top.sp runs the ring, the v2i and the four buffers as umber_pulse has them: the bias cell's currents on every IB pin, VREG from the regulator, the first divider cell on the divider-clock buffer, 8.1 um cap_cmim on CKI and CKQ and the dummy buffer open. Every one of these cells is drawn, and signoff/ring.toml runs the deck on their extractions. The ring bench tables below were run before the bias cell, the regulator and the divider cell were drawn, with those three from their schematics. benches/ring.sp still feeds 50 uA from ideal sources, because with the bias cell it lost the operating point in some of its runs (failure note on band 7 in the product's conditions).

### Extracted against schematic

The top of the fastest band (band 7, VTUNE 0.8 V, v2i code 15) is where the extraction costs the ring most. The extracted figures are ring_top_band of `signoff run -j 1 signoff/ring.toml` on commit 0abb049, with all six cells extracted, and the schematic figures are those of `tclsh tools/bench.tcl -schematic benches/ring_top.sp CORNER DIR` (with wire loads):

| Corner | Schematic with wire loads, GHz | Extracted, GHz | Ratio |
|---|---|---|---|
| typical | 4.22319 | 3.95507 | 0.937 |
| slow | 3.25699 | 3.11341 | 0.956 |
| fast | 5.35138 | 4.87930 | 0.912 |

Almost all of the loss is in the ring, the v2i and the buffers. With the bias cell, the regulator and the divider cell from their schematics beside the extracted ring, v2i and buffers, the same deck gave 3.95467, 3.11204 and 4.88025 GHz.

### Ring bench on the extraction

A copy of the ring bench with the bias cell, the regulator and ring_top's loads in place of its sources and loads was run by `tclsh tools/bench.tcl DECK CORNER DIR`, with the ring, v2i and cmlbuf entries of commit 3108477 in a scratch copy of signoff/pll.toml. At typical, with `noopiter` added, the runs at -40 C and at one VCC step still found no operating point, so drift and supply sensitivity are missing there. It printed these band frequencies at VTUNE 0.2, 0.5 and 0.8 V, in GHz:

| Band | Typical | Slow | Fast |
|---|---|---|---|
| 0 | 1.73 / 1.94 / 2.17 | 1.46 / 1.61 / 1.77 | 2.08 / 2.34 / 2.63 |
| 1 | 1.85 / 2.08 / 2.32 | 1.56 / 1.72 / 1.89 | 2.23 / 2.51 / 2.82 |
| 2 | 2.00 / 2.24 / 2.49 | 1.68 / 1.85 / 2.03 | 2.40 / 2.70 / 3.03 |
| 3 | 2.17 / 2.43 / 2.70 | 1.82 / 2.00 / 2.19 | 2.61 / 2.93 / 3.29 |
| 4 | 2.38 / 2.65 / 2.94 | 1.98 / 2.17 / 2.37 | 2.85 / 3.20 / 3.58 |
| 5 | 2.61 / 2.90 / 3.21 | 2.16 / 2.36 / 2.57 | 3.14 / 3.52 / 3.92 |
| 6 | 2.92 / 3.23 / 3.56 | 2.39 / 2.60 / 2.83 | 3.52 / 3.93 / 4.36 |
| 7 | 3.28 / 3.61 / 3.95 | 2.66 / 2.88 / 3.11 | 3.98 / 4.42 / 4.88 |

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| f_low_ghz | 1.732 | 1.461 | 2.079 | band_low, 2.4 at most |
| f_high_ghz | 3.955 | 3.112 | 4.880 | band_high, 2.9 at least |
| overlap_pct | 40.46 | 36.86 | 42.85 | band_overlap, 10 at least |
| drift_pct | none | -1.34 | +3.33 | ring_drift, -3 to 3 |
| f_sat_ghz | 4.185 | 3.224 | 5.191 | |
| kv_ghz_per_v (band 4) | 0.937 | 0.649 | 1.218 | |
| power_ring_mw, power_buf_mw | 8.06, 14.03 | 5.86, 10.23 | 10.75, 18.97 | |
| vce_max_v | 1.248 | 1.281 | 1.341 | |

benches/ring.sp itself, with its 50 uA sources, VREG source and 8.2 um loads, gave on the same extraction:

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| f_low_ghz | 1.740 | 1.550 | 1.900 | band_low, 2.4 at most |
| f_high_ghz | 4.017 | 3.288 | 4.670 | band_high, 2.9 at least |
| overlap_pct | 40.66 | 31.84 | 50.47 | band_overlap, 10 at least |
| drift_pct | -0.80 | -3.07 | +1.74 | ring_drift, -3 to 3 |
| f_sat_ghz | 4.257 | 3.373 | 5.028 | |
| vcc_sens_pct_per_v | -2.88 | -2.80 | -3.02 | |
| power_ring_mw, power_buf_mw | 8.05, 14.02 | 6.51, 11.81 | 9.31, 15.50 | |

With the smaller fixed capacitors the device capacitance carries a larger share of each phase, so the ideal-source drift at slow is just outside ring_drift on the extraction, while the schematic that signoff/pll.toml simulates keeps its figures. With the bias cell's currents the same point drifts -1.34% at slow and +3.33% at fast.

### Drawn checks

`signoff run -j 1 signoff/ring.toml` on commit 15ccf34, after a clean `make netlist layout extract`, gave SIGNOFF PASS. DRC, LVS and extraction pass for all six cells, the fault band_cap_open is caught by LVS, and ring_top_band and ring_top_band_ip are met on the layout at 3.95507, 3.11341 and 4.8793 GHz at typical, slow and fast.

The kit's deck, as signoff runs it, does not report a space beside wide metal, the kit's rules M1.e (0.22 um beside Metal1 wider than 0.3 um over more than 1 um) and M5.f (0.6 um beside Metal5 wider than 10 um over more than 10 um). In the v2i the input halves' source bars keep 0.26 um from the VCC rail, and the two filter capacitors' bottom plates keep 0.65 um apart on Metal5 (layout/v2i.tcl, upper PMOS row and capacitors). No check in the project measures these two rules. A scratch KLayout script run on the six cells' GDS on commit 15ccf34 found no space under either rule, nor under M1.f, or Mn.e and Mn.f on Metal2 to Metal5.

| Check | Ring | v2i | Buffer | Bias cell | Regulator | Divider cell |
|---|---|---|---|---|---|---|
| DRC, kit KLayout deck (main and extra rules) | no violation | no violation | no violation | no violation | no violation | no violation |
| LVS against the netlist without wire loads | 107 devices, 16 ports | 127 devices, 11 ports | 9 devices, 7 ports | 55 devices, 20 ports | 16 devices, 6 ports | 71 devices, 12 ports |
| Area | 15,582 um2 | 12,285 um2 | 923 um2 | 7,121 um2 | 10,608 um2 | 5,627 um2 |
| Wiring capacitance of the own extraction | 539 fF | 708 fF | 21.1 fF | 328 fF | 142 fF | 200 fF |

Each ring phase carries 17.3 to 19.1 fF of its own wiring in the merged extraction, of which 9.7 to 10.9 fF go to VSS and 2.6 to 2.9 fF to the other side of the same output.

### Model bench on the extraction

`MODEL_JOBS=1 tclsh tools/bench.tcl model CORNER DIR`, with the ring, v2i and cmlbuf entries of commit 3108477 in a scratch copy of signoff/pll.toml, locked every N at every corner. The gain table is aimed from the schematic runs at the three corners and the two crossings and held in the bandwidth window on the extraction runs (Loop model, Gain table). The model bench measures the ring in its own decks with 50 uA IB sources, VREG from a source and 8.2 um cap_cmim on every buffer output, so its bands at slow sit a few percent above the ring bench's.

| N | Band | Code | Lock point, V | Bandwidth, MHz | Phase margin, deg | Lock, us |
|---|---|---|---|---|---|---|
| 24 | 5 | 15 | 0.350 | 1.909 | 66.3 | 6.38 |
| 25 | 5 | 13 | 0.499 | 2.116 | 66.1 | 5.10 |
| 26 | 5 | 14 | 0.656 | 2.046 | 66.3 | 7.02 |
| 27 | 6 | 14 | 0.407 | 2.038 | 66.3 | 7.75 |
| 28 | 6 | 15 | 0.553 | 2.357 | 65.2 | 7.75 |
| 29 | 6 | 14 | 0.706 | 1.881 | 66.7 | 9.67 |

The first table is the slow corner, where no code changed with the new table. At N = 29 the integrated-jitter estimate is 10.06 ps (ring 7.03 white and 0.46 flicker, v2i 6.93, R3 1.82 ps), against 10 ps. Code 15 there gives 2.142 MHz and 9.59 ps, but slow_cold picks the same cell with a larger residual and would then run at 3.22 MHz (failure note on the integrated jitter at slow on the extraction). The slow run took 490 s of CPU.

| Corner | Bands, N = 24 to 29 | Codes | Bandwidth, MHz | Phase margin, deg | Lock, us |
|---|---|---|---|---|---|
| typical | 3, 3, 4, 4, 5, 5 | 12, 13, 13, 10, 10, 10 | 1.709 to 2.515 | 64.7 to 65.3 | 5.74 to 7.11 |
| fast | 1, 2, 2, 3, 3, 4 | 11, 9, 11, 10, 10, 12 | 2.115 to 2.766 | 62.5 to 63.7 | 5.74 to 7.11 |

Every case now lies inside the bandwidth row. Typical N = 28 gives 1.709 MHz at code 10 (1.415 MHz at code 8 before), and fast N = 24 and 26 give 2.679 and 2.766 MHz at code 11 (2.928 and 3.032 MHz at code 12 before). Both corners print lock_code_mismatches = 1. The lock run's logic settles on code 13 instead of 12 at typical N = 24 and on code 10 instead of 11 at fast N = 26. On the schematics these changes moved slow and slow_cold N = 24 to code 13 (1.980 and 2.860 MHz) and fast N = 26 to code 11 (2.350 MHz), and every other case kept its code and figures.

### Loop bench on the extraction

`LOOP_JOBS=3 tclsh tools/bench.tcl loop slow DIR` (LOOP_JOBS=2 at typical and fast), with [[cell]] entries for all six drawn cells in a scratch copy of signoff/pll.toml on commit 37458a0, ran the loop bench at N = 29 on the extracted ring, v2i, buffers, bias cell, regulator and first divider cell, with the other blocks from their schematics. Every loop row is met at every corner:

| Figure | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| band, gain code | 5, 10 | 7, 14 | 3, 10 | |
| lock_ppm | 5.05 | 4.11 | 23.69 | lock, 100 at most |
| tie_pp_ps | 0.585 | 0.505 | 2.520 | det_jitter, 6 at most |
| count_error | 0 | 0 | 0 | transistor_count, 0 |
| correction_pct | 59.67 | 55.19 | 58.62 | transistor_correction, 1 at least |
| spur_dbc | -51.88 | -58.89 | -48.97 | ref_spur, -35 at most |
| gap_ps | 715 | 603 | 796 | pulse_gap, 0 at least |
| step_error_pct | 4.49 | 7.54 | 13.51 | model_agreement, 20 at most |
| power_mw | 34.64 | 25.85 | 46.11 | power, 50 at most |
| cpu_path_s | 1229 | 1165 | 1470 | |

The fast corner ran its settling run twice. The runs shared the machine with other work, so their CPU times compare only roughly with those of a CI run. The reff and ring_mismatch benches were not run on the extraction.
