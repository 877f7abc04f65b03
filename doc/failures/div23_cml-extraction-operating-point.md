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
