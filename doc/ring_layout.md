# Ring layout

The ring, its band bank, the two bias diodes and the band level shifters are drawn by layout/ring.tcl in Magic. The devices are the kit's own: layout/devices.py writes one flat cell for each device size from the kit's KLayout PCells into build/layout/devices.gds, and Magic reads that file after `gds readonly true`, so each device keeps the kit's layers when the layout is written back to GDS. `make layout` builds both, and writes build/layout/ring.mag and the cells below it. No GDS or extraction output is committed.

## Floorplan

Each of the four stages is one cell, 42 um wide and 55 um tall:

- the two tails (npn13G2 with Nx = 4 and 6) and their emitter resistors at the bottom, over the VSS rail;
- the input and latch pairs above them, then the OUTN and OUTP buses and the two loads under the TOP rail;
- two bank rows on top, one for each output, each with the fixed capacitor and the seven switched units of SW0 (one), SW1 (two) and SW2 (four), every unit above its own switch.

The rails (VSS, IB, ITUNE, TOP, SW0 to SW2 and each bank row's VSS) run from edge to edge, so the stages of a row join by abutment. Stages 0 and 1 form the lower row, flipped upside down, and stages 3 and 2 sit above them mirrored left to right, so the layout is point-symmetric about the middle of the phase channel. Each stage takes its inputs at its left edge and gives its outputs at its right edge on Metal4 straps, so a stage's outputs meet the next stage's inputs across the 4.6 um channel between the rows. The eight phase tracks there are 8.4 um long each, and a track that joins two stages of one row lies at mid-channel, so every phase has the same strap length to within 3 um. The crossing of PH3 into stage 0 happens in the channel at the left end.

The bank's top plates are joined on TopMetal1 along each row. OUTP reaches its bus on a TopMetal1 riser at the left, where no TopVia1 may sit beside the fixed capacitor, and OUTN on a 0.4 um Metal5 riser at the right. The bias diodes (Q1, Q2 with R2, R3) sit right of the upper row, and the supply resistor R1 and the three level shifters left of it. Every bank row has a substrate tie under its capacitors, within the 20 um latch-up reach of its switches.

The schematic's estimated wire loads have no drawn counterpart, so the layout is matched against build/layout/ring.spice, the ring netlist without its cparasitic lines, which `make layout` writes.

## Results

All figures below come from one run of `signoff run signoff/ring.toml` on the committed layout (extraction of capacitance only, Magic). The schematic figures are the ring bench on the schematic through `signoff sim signoff/pll.toml ring` at commit 63a0894 (tests/cases/ring_figures.txt), whose ring, v2i, buffer and bench are unchanged since.

| Check | Result |
|---|---|
| DRC, kit KLayout deck (main and extra rules) | no violation |
| LVS against the ring netlist without wire loads | 107 devices and 16 ports match |
| Area | 15,706 um2 |
| Wiring capacitance, whole ring | 596 fF |
| Wiring capacitance on each phase node | 17.3 to 19.1 fF (schematic estimate 10 fF) |

Each node's wiring is mostly to VSS (about 10 fF) and to its own bank's bottom plates. The two sides of one output couple by 2.6 to 2.9 fF.

The extracted ring runs at 0.85 to 0.94 of the schematic, least in band 7 at the fast corner. The ring bench prints, at VTUNE 0.2, 0.5 and 0.8 V, these band frequencies:

| Band | Typical, GHz | Ratio | Slow, GHz | Ratio | Fast, GHz | Ratio |
|---|---|---|---|---|---|---|
| 0 | 1.56 / 1.88 / 2.25 | 0.93 | 1.35 / 1.58 / 1.80 | 0.94 | 1.80 / 2.20 / 2.75 | 0.91 |
| 1 | 1.66 / 2.00 / 2.39 | 0.92 | 1.44 / 1.68 / 1.91 | 0.93 | 1.92 / 2.34 / 2.92 | 0.91 |
| 2 | 1.79 / 2.16 / 2.57 | 0.92 | 1.55 / 1.80 / 2.05 | 0.93 | 2.07 / 2.52 / 3.15 | 0.90 |
| 3 | 1.94 / 2.33 / 2.77 | 0.91 | 1.67 / 1.94 / 2.20 | 0.92 | 2.23 / 2.72 / 3.38 | 0.89 |
| 4 | 2.12 / 2.54 / 3.01 | 0.91 | 1.82 / 2.11 / 2.39 | 0.92 | 2.44 / 2.97 / 3.68 | 0.89 |
| 5 | 2.31 / 2.76 / 3.26 | 0.89 | 1.98 / 2.29 / 2.58 | 0.91 | 2.67 / 3.24 / 3.99 | 0.87 |
| 6 | 2.59 / 3.07 / 3.60 | 0.89 | 2.20 / 2.52 / 2.83 | 0.91 | 2.98 / 3.61 / 4.42 | 0.87 |
| 7 | 2.89 / 3.41 / 3.97 | 0.88 | 2.43 / 2.78 / 3.10 | 0.90 | 3.34 / 4.01 / 4.87 | 0.85 |

The ratio is extracted over schematic at 0.5 V. Band overlap is 66.2, 60.1 and 70.3% at typical, slow and fast, and ring_top_band (band 7 at 0.8 V) is 3.10 GHz at slow against its limit of 2.9 GHz.

The ring bench's v2i and output buffers are schematics, so the sign-off command counts ring_top_band as met on the schematic, although the ring in the run is the extracted one.
