# Supply sensitivity of the ring

The ring, its v2i and its buffers all run from VCC, and the ring's frequency at a fixed band and VTUNE moves with VCC through four paths:

- the band switches, whose gates the level shifters pull up to VCC, so that a higher VCC lowers their on-resistance and slows the ring;
- the v2i, whose ITUNE rises with VCC through the output resistance of the devices whose drains follow VCC, and a larger ITUNE slows the ring by 1.0 to 1.2%/uA;
- the ring's loads and tails, hung on TOP 100 Ohm below VCC, so that every stage node and every tail collector follows VCC;
- the buffers, whose collectors sit on VCC, and here a higher VCC speeds the ring up, most likely through the smaller collector-base capacitance of the buffers' input devices, which load the ring.

The plan allows the ring 0.2 %/V (Ring and bands). The specification's stretch row on supply-induced jitter takes the ring's sensitivity from its bench into the model.

## Measurement

We measure as the ring bench does, at band 4, VTUNE 0.5 V through 10 kOhm and VCC stepped by 5% either way around the corner's own value. The ring drives its four buffers, each with 100 fF on its outputs. The IB feeds are ideal 50 uA sources, VREG is a 1.0 V source and the gain code is 8. The frequency is timed over ten periods after 3 ns. Each path gets its own supply source in a copy of the netlists (for the gate path, the level shifters' pull-ups get a pin of their own), so it can be stepped alone.

The ring bench itself does not run on this branch, because it still wires the five-pin v2i. Its figures of -1.39, -2.66 and -0.68 %/V at typical, slow and fast came from the old v2i. With the trimmed v2i the same method gives -3.00, -2.90 and -3.14 %/V.

The decks and the copies are scratch files that are not part of the project. They were made at commit cb77fa7 and were run one at a time by `tclsh tools/bench.tcl build/supply/DECK.sp CORNER build/run/supply-RUN-CORNER`. The failure notes give every change that a copy makes.

| Run | Deck | What it holds |
|---|---|---|
| split | split.sp | product ring and v2i, each path on its own source |
| base | base.sp | product ring and v2i, every path stepped together |
| gate | gate.sp | band switches on VREG |
| v2iw | v2i.sp | cascoded v2i |
| reg | reg.sp | regulated TOP |
| gatev2i | gatev2i.sp | band switches on VREG, cascoded v2i |
| three | three.sp | all three changes |
| threebw | threeb.sp | all three changes, buffers on the regulated TOP |
| threef | threef.sp | as threebw, with the v2i's floor drawn through the cascoded output mirror |
| vreg_RUN, ib_RUN | vreg_RUN.sp, ib_RUN.sp | VREG or every IB feed stepped by 5% instead of VCC, at typical |
| ron | ron.sp | on-resistance of one band switch, hv at VCC and lv at 1.0 V (DC) |
| v2idc, v2idcss, v2idcf | v2i_dc.sp, v2i_dc_ss.sp, v2i_dc_floor.sp | ITUNE of the product and the cascoded v2i with their VCC pins in groups (DC) |
| v2irange, v2irangew | v2i_range.sp | ITUNE over VTUNE, product against the cascoded v2i (DC) |
| headroom | headroom.sp | operating points of the changed ring and v2i |
| rails | rails.sp | VREF, VREG and IB of the bias block and the ldo against VCC |

The runs gatev2i, three, headroom, vreg_v2i, vreg_threeb and ib_threeb used a first cut of the cascoded v2i whose sources MS1, MS2 and M5 kept their product widths. The cut in v2iw, threebw and v2irangew has them three times as wide. At typical, slow and fast the two cuts differ by 0.01 to 0.03 uA/V in ITUNE, and only the wider one holds its sources in saturation at the slow-cold crossing.

## Split

| Path stepped alone (%/V) | Typical | Slow | Fast | Slow-cold crossing |
|---|---|---|---|---|
| band switches' gate drive | -0.68 | -1.46 | -0.26 | -0.47 |
| v2i | -1.87 | -1.05 | -2.74 | -12.6 |
| ring loads and tails | -1.25 | -2.39 | -0.68 | -1.84 |
| buffers | +0.80 | +2.00 | +0.52 | +0.66 |
| all together | -3.00 | -2.90 | -3.14 | -14.3 |

The paths add up to the whole within 0.02 %/V at the three corners. At the slow-cold crossing the lower step takes VCC to 2.256 V, below the specified range, and the v2i's sources MS1 and MS2 leave saturation there. The upper step alone gives -4.06 %/V. Inside the v2i, the output mirror (MP, MQ and the copy MO under them) accounts for 1.82, 0.93 and 2.48 uA/V of the 1.65, 1.01 and 2.26 uA/V by which ITUNE rises at typical, slow and fast (ring-supply-v2i-cascodes in the failure notes).

## Attempts

| Ring (%/V) | Typical | Slow | Fast | Slow-cold crossing | Note |
|---|---|---|---|---|---|
| product | -3.00 | -2.90 | -3.14 | -14.3 | |
| band switches on VREG | -2.33 | -1.43 | -2.94 | -14.0 | ring-supply-gate-rail |
| cascoded v2i | -1.35 | -2.06 | -0.69 | -2.18 | ring-supply-v2i-cascodes |
| regulated TOP | -1.96 | -0.74 | -2.62 | -12.6 | ring-supply-regulator |
| switches on VREG and cascoded v2i | -0.68 | -0.58 | -0.42 | not run | |
| all three | +0.40 | +1.59 | +0.14 | not run | |
| all three, buffers on the regulated TOP | -0.26 | -0.25 | -0.30 | -0.62 | |
| as above, floor through the cascoded mirror | -0.15 | -0.11 | -0.23 | -0.45 | ring-supply-v2i-cascodes |

Each change takes out its own path and leaves the others as they were. With all three, the buffers' path is left, and it has the opposite sign. Only with the buffers on the regulated TOP as well does the ring come to -0.25 to -0.30 %/V at the three corners. Drawing the v2i's floor current through its cascoded output mirror then brings typical and slow within 0.2 %/V (-0.15 and -0.11), but fast stays at -0.23, so no copy meets 0.2 %/V at every corner. At the slow-cold crossing the wider sources of the cascoded v2i also remove the step below the supply range.

| Cost against the product | Typical | Slow | Fast |
|---|---|---|---|
| switches on VREG: band 4 at 0.5 V | +3.0% | +2.2% | +3.4% |
| switches on VREG: band 7 at 0.8 V | +7.3% | +6.6% | +7.9% |
| cascoded v2i: transconductance at code 8 | -5.4% | not run | not run |
| cascoded v2i: band 4 range, 0.2 to 0.8 V | 12.8 against 13.6% | 10.1 against 10.4% | 15.7 against 17.1% |
| regulated TOP: power from VCC | +0.05 mW | +0.05 mW | +0.04 mW |
| buffers on the regulated TOP: pass device | 600u/0.45u, 8.9 mA from VCC in all | 600u/0.45u | 600u/0.45u |

At the slow-cold crossing the regulated TOP keeps 0.287 V across its pass device and the OTA's tail keeps 0.21 V. The cascoded v2i's copy devices MF1 and MO keep 0.17 V there, and the v2i loses 5.5% of its transconductance.

## Paths outside the bench

The bench holds VREG and every IB fixed, but in the IP both come from blocks on VCC. A run of the bias block and the ldo together gives 24.5, 15.3 and 24.5 mV/V of VREG per volt of VCC at typical, slow and fast (17.4 at the slow-cold crossing), and IB rises by 5.4 %/V at typical (5.3 at slow, 5.2 at fast, 6.4 at the slow-cold crossing). At typical the ring moves by -9.8 %/V of VREG in the product, through the v2i's reference at VREG/2, and by -16.1 %/V with all four changes, which also hang the switch gates and TOP on VREG. Stepping every IB feed moves the product ring by 0.41% per percent of IB and the changed one by 0.40%.

Taken at typical, these add about -0.24 %/V through VREG and +2.2 %/V through IB to the product's -3.00, and about -0.39 and +2.15 %/V to the -0.26 of all four changes. The IB path is the largest that is left, so the bias block's line regulation has to come down before any change in the ring can show at the IP. The run of the bias and the ldo is `tclsh tools/bench.tcl build/supply/rails.sp CORNER build/run/supply-rails-CORNER`.

These IB figures are from the bias cell with the MOS beta-multiplier core. The delta-VBE core that replaced it moves its output current by 1.5 %/V of VCC at typical (operating-point sweep from 2.375 to 2.625 V, in the failure note on the bias current at the crossings), so by the same 0.41 ratio the IB path now adds about +0.6 %/V at typical instead of +2.2 %/V. That is an estimate from the two figures, and the rails run was not repeated with the new core, so the VREG path and the slow and fast corners are not measured again.

## Against the rows

The model turns the ring's sensitivity into supply-induced jitter in proportion. Its last figures were 20 to 222 ps at -0.7 to -2.7 %/V, so 3 ps needs about 0.04 %/V at slow, five times less than the plan's 0.2 %/V. The best copy here (-0.11 %/V at slow at the bench) would give about 9 ps at slow by the same proportion, and about 130 ps with the VREG and IB paths of the old bias core (about +1.6 %/V). That is an estimate from the model's last figures, and the model was not run on any copy.
