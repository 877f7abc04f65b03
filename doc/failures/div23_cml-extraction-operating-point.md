With div23_cml drawn and its own extraction in signoff/ring.toml, next to the extracted bias cell and regulator, benches/ring_top.sp found no operating point at typical: dynamic and true gmin stepping, source stepping and the transient operating point all failed. Slow and fast went through and gave 3.11341 and 4.8793 GHz. As for the regulator (failure note on ring_top's operating point with the extracted regulator), the extraction does not move the divider's operating point, so the matrix alone decides which start converges.

We reran the decks that signoff wrote for the three corners outside signoff (ngspice with the kit's .spiceinit), with `op` in place of the transient, the divider cell from its extraction or, at typical, from its schematic with wire loads, and one change to the .nodeset at a time:

| Hints added | Extracted, typical | Extracted, slow | Extracted, fast | Schematic, typical |
|---|---|---|---|---|
| none | fails | converges | converges | converges |
| NB at 0.91 V, CKPL and CKPL2 at 1.38 V | converges | converges | fails | converges |
| CKPL and CKPL2 at 1.39 V | converges | converges | fails | not run |
| NB at VCC - 1.6 V, CKPL and CKPL2 at VCC - 1.12 V | not run | not run | fails | not run |
| NB at VCC - 1.6 V | converges | converges | converges | fails |
| NB at 0.9 V | converges | converges | converges | fails |
| NB at VCC - 1.6 V, VREF at VCC - 0.14 V | fails | converges | fails | converges |

NB sits at 0.80, 0.91 and 0.99 V at slow, typical and fast, so VCC - 1.6 V is near it at every corner. No change converged on both netlists, so none of them fixes the order itself. The deck now hints NB at VCC - 1.6 V, the one change that converged on the extraction at all three corners, and `signoff run -j 1 signoff/ring.toml` then gave 3.95507, 3.11341 and 4.8793 GHz at typical, slow and fast, each after dynamic gmin stepping. In the same deck with the divider's schematic the hint stops typical from converging, so a run on the schematic cells has to be checked again.

## Hints on every node

The fixes above each suited one netlist, so the deck now hints every named node of the six cells and every net of the deck at its operating point on the extraction, linear in VCC between the slow and fast corners (the bias nodes follow temperature, which moves with VCC from corner to corner). We ran `op` on the deck with each cell's device lines in file order and in three shuffled orders (seeds 1 to 3, as in the divider's order test), on the extraction that signoff/ring.toml runs, on the schematic cells of build/layout and on the schematic cells with wire loads of build/netlist. The table gives the orders that converged out of four:

| Netlists | Corner | Old hints | Every node hinted |
|---|---|---|---|
| Extraction | typical | 2 | 4, plain Newton |
| Extraction | slow | 4 | 4, dynamic gmin |
| Extraction | fast | 4 | 4, plain Newton |
| Schematic | typical | 0 | 4, plain Newton |
| Schematic | slow | 4 | 4, dynamic gmin |
| Schematic | fast | 4 | 4, plain Newton |
| Schematic with wire loads | typical | 2 | 4, plain Newton |
| Schematic with wire loads | slow | 4 | 4, dynamic gmin |
| Schematic with wire loads | fast | 4 | 4, plain Newton |

At typical and fast the kit's NaN temperature warning is gone. At slow (125 C) it stays, and hints on the HBT temperature nodes did not remove it, but dynamic gmin stepping converges in every order. The frequency did not move where both decks converge: `signoff run -j 1 signoff/ring.toml` gave 3.95507, 3.11341 and 4.8793 GHz at typical, slow and fast, and the whole transient in file order gave 4.22319 and 5.35138 GHz at typical and fast with wire loads and 4.19242 GHz at slow without them, with either deck. When a netlist change moves a cell's operating point, tools/ring_top_nodeset.tcl takes the hints again from the extraction's operating point at the three corners.
