Band 7 at VTUNE 0.8 V and code 15 met 2.9 GHz at slow on the extracted ring, v2i and buffers only because the ring benches fed every IB pin 50 uA from an ideal source, VREG 1.0 V from a source, and 8.2 um cap_cmim to all eight buffer outputs. In umber_pulse the bias cell gives 44.43 uA to the v2i and 44.45 uA to the ring at slow (regulator at 1.008 V), the divider-clock buffer drives only the first divider cell, the dummy buffer is open, and CKI and CKQ carry the loop decks' 8.1 um cap_cmim. With those conditions in benches/ring_top.sp the extracted blocks gave 2.8959 GHz at slow against the 2.9 GHz of ring_top_band, and 3.6638 and 4.5098 GHz at typical and fast. The schematics with their wire loads gave 3.2577 GHz at slow in the same deck.

The schematic carried 10 fF of estimated wiring on each phase. The extraction has about 10 fF from each phase to VSS, spread over its buses, straps, tracks and the bank's top-plate strip on Metal1 to TopMetal1, 2.6 fF between the two sides of one output, and 2.3 to 6 fF from each bank bottom plate to VSS, which band 7 sees in series with the open switches. We ran ring_top at slow on copies of the extracted ring with one group of capacitors left out:

| Left out | GHz at slow |
|---|---|
| nothing | 2.8959 |
| phase to VSS | 3.3165 |
| phase P to phase N of one output | 3.0964 |
| bank bottom plates to everything | 3.0869 |
| phase to bank bottom plates | 2.9060 |
| every capacitor on a phase | 3.7109 |

The coupling between the two sides counts about twice, because they swing apart, so the drawn phase wiring loads each phase like 15 fF to VSS. Shorter or narrower routes were not drawn. The eight phase tracks are 8.4 um long so that every phase sees the same wiring (their spans run from 0.6 to 7.8 um), the bus and strap lengths follow the device rows, and the bottom plates are the kit's cmim and switch cells, so Magic's per-layer areas put the reach of a reroute at about 1 fF a phase (estimate, not run). More tail current, smaller bank switches or a buffer with less input capacitance each change the schematic's figures, and with them the ring tables, the gain table and the logic tables.

The fix moves capacitance from the fixed load to the wire estimate. XCW1 to XCW8 go from 10 to 15 fF, which is the drawn wiring above, and the fixed capacitors XC11 to XC42 from 3 by 3 um to 2.395 by 2.395 um (13.98 to 8.99 fF with the kit's 1.5 fF/um2 and 40 aF/um), so each phase of the schematic keeps 23.99 fF against 23.98 fF before, and cmim and cparasitic share the corner factor. The drawn ring loses 5 fF of real capacitance on each phase. A trial on the netlists alone gave 3.1029 GHz at slow on the extraction and 3.25699 against 3.25768 GHz on the schematic. After `make layout extract`:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| ring_top, extracted, before | 3.6638 | 2.8959 | 4.5098 |
| ring_top, extracted, after | 3.95467 | 3.11204 | 4.88025 |
| ring_top, schematic, before | 4.22369 | 3.25768 | 5.35119 |
| ring_top, schematic, after | 4.22319 | 3.25699 | 5.35138 |

The fix has one cost on the extraction. With less fixed capacitance the devices carry a larger share of each phase, and benches/ring.sp with its ideal sources gives ring_drift -3.07% at slow on the mended extraction (-0.80% at typical, +1.74% at fast). The schematic's figures, which signoff/pll.toml holds, do not move.

The bias cell also moves the ring over temperature. A copy of benches/ring.sp with the bias cell and the regulator gave +3.76% from -40 to 125 C at fast (band 4, VTUNE 0.5 V, schematic) against the 3% of ring_drift, and -0.73% at slow. On the extraction it gave +3.33% at fast and -1.34% at slow. That copy lost the operating point in some of its 31 runs under each hint we tried: none, `noopiter`, and a .nodeset on the bias cell and the regulator, with and without the IB pins (at typical -40 C, 125 C and the VCC steps, at fast a VCC step). benches/ring.sp therefore keeps its ideal sources, and the drift stays open as its own pending row. ring_top's single point found its operating point at every corner with the .nodeset on the bias cell and the regulator.

signoff/ring.toml lists the bias cell, the regulator and div23_cml with no layout, so it holds ring_top_band and ring_top_band_ip to ROW/schematic, which runs the extracted ring, v2i and buffers with those three cells from their schematics. Both rows stay pending until those cells are drawn.
