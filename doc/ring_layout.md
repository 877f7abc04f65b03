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

The v2i is 56 um wide and 39.7 um tall. From the bottom it holds the VSS rail with its substrate ties, the bipolar row, the resistors, the tuning pair and the mirror row under the VCC rail:

- Q3 (Nx = 8) at the left of the bipolar row, as a diode on DIODE with its emitters dropped to VSS, and Q1 and Q2 at the right with their bases joined on IB;
- the resistors laid along x, with R3 and R6 as eight 25 um segments of 0.5 um width in series, stacked at a 1.3 um pitch with DIODE, REF and VSS at their left end, and R2, R1, R4 and R5 beside them;
- M6 (gate REF) and M5 (gate VTUNE) side by side, each with its drains joined on Metal1 above and its sources on Metal2 across the middle;
- M3, M1, M2 and M4 on one poly gate bar and one Metal1 bar (BP), with their sources taken up to the VCC rail.

Both PMOS rows lie in one n-well, tied to VCC under the rail. VTUNE, ITUNE and IB leave at the right edge.

R3 (150 um) and R6 (50 um) are split into segments because a single 150 um resistor would set the block's height. LVS merges the segments and compares their sum. The extracted netlist keeps the eight segments, each with its own contact heads, and the ring bench figures below are simulated with them.

## Output buffer

The buffer is 29.5 um wide and 31.3 um tall. The pair Q1 and Q2 and its loads R3 and R4 are mirrored about the middle, with the tail Q3 (Nx = 4) centred below and the supply resistor R5 centred above, under the VCC rail. Each pair emitter drops on Metal2 to the tail collector at the same distance from the middle. The bias diode Q4 with its 22.8 um R2 stands at the left, and the tail resistor R1 at the right. INP and INN leave on Metal3 stubs of equal length, so that both sides of a phase see the same input wiring, and OUTN and OUTP have Metal2 pins on the collector risers.

## Wire loads

The schematics' estimated wire loads (cparasitic, 10 fF on each ring output and 8 fF on each buffer output) have no drawn counterpart, so each block is matched against build/layout/CELL.spice, its netlist without the cparasitic lines, which `make layout` writes. The extraction then stands in for the estimates. The buffer's drawn outputs carry only its own wiring, not the wires to the next stage that the 8 fF stood for.

## Results

All figures below come from one run of `signoff run -j 1 signoff/ring.toml` on commit aae72d5 (extraction of capacitance only, Magic), in which the ring bench runs the extracted ring, v2i and buffers. The schematic figures are the ring bench on the schematic through `signoff sim signoff/pll.toml ring` at commit 63a0894 (tests/cases/ring_figures.txt), whose ring, v2i, buffer and bench are unchanged since.

| Check | Ring | v2i | Buffer |
|---|---|---|---|
| DRC, kit KLayout deck (main and extra rules) | no violation | no violation | no violation |
| LVS against the netlist without wire loads | 107 devices, 16 ports | 15 devices, 5 ports | 9 devices, 7 ports |
| Area | 15,706 um2 | 2,223 um2 | 923 um2 |
| Wiring capacitance, whole block | 596 fF | 127 fF | 30 fF |

Each ring phase node carries 17.3 to 19.1 fF of its own wiring (schematic estimate 10 fF), mostly to VSS (about 10 fF) and to its own bank's bottom plates, and the two sides of one output couple by 2.6 to 2.9 fF. Each buffer input adds 0.81 fF and each buffer output carries 1.41 fF. The v2i's ITUNE and VTUNE carry 11.0 and 12.0 fF.

The extracted blocks run the ring at 0.84 to 0.93 of the schematic, least in band 7 at the fast corner. The ring bench prints, at VTUNE 0.2, 0.5 and 0.8 V, these band frequencies:

| Band | Typical, GHz | Ratio | Slow, GHz | Ratio | Fast, GHz | Ratio |
|---|---|---|---|---|---|---|
| 0 | 1.55 / 1.86 / 2.23 | 0.92 | 1.34 / 1.57 / 1.79 | 0.93 | 1.79 / 2.18 / 2.73 | 0.91 |
| 1 | 1.65 / 1.99 / 2.37 | 0.91 | 1.43 / 1.67 / 1.90 | 0.93 | 1.90 / 2.32 / 2.90 | 0.90 |
| 2 | 1.78 / 2.14 / 2.55 | 0.91 | 1.54 / 1.79 / 2.04 | 0.92 | 2.05 / 2.50 / 3.12 | 0.89 |
| 3 | 1.92 / 2.31 / 2.74 | 0.90 | 1.66 / 1.93 / 2.19 | 0.92 | 2.21 / 2.70 / 3.35 | 0.88 |
| 4 | 2.10 / 2.51 / 2.98 | 0.90 | 1.80 / 2.09 / 2.37 | 0.91 | 2.42 / 2.94 / 3.64 | 0.88 |
| 5 | 2.29 / 2.73 / 3.23 | 0.88 | 1.96 / 2.27 / 2.56 | 0.90 | 2.64 / 3.20 / 3.95 | 0.86 |
| 6 | 2.56 / 3.04 / 3.56 | 0.88 | 2.17 / 2.50 / 2.80 | 0.90 | 2.95 / 3.56 / 4.36 | 0.86 |
| 7 | 2.86 / 3.37 / 3.92 | 0.86 | 2.41 / 2.75 / 3.07 | 0.89 | 3.30 / 3.96 / 4.80 | 0.84 |

The ratio is extracted over schematic at 0.5 V. Band overlap is 66.5, 60.5 and 70.6% at typical, slow and fast, and ring_top_band (band 7 at 0.8 V) is 3.92, 3.07 and 4.80 GHz against its limit of 2.9 GHz, so the row is met on the drawn blocks at every corner.

With the schematic v2i and buffers around the extracted ring (the same command on commit 18bb6fb), band 7 gave 3.97, 3.10 and 4.87 GHz at 0.8 V. The drawn v2i and buffers lower every band by 1 to 2%. No run separates the two blocks' shares.
