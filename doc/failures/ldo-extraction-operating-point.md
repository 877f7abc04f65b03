With the regulator drawn and its own extraction in signoff/ring.toml, benches/ring_top.sp found no operating point at typical: plain Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed. Slow and fast went through and gave 3.11204 and 4.88025 GHz, as with the schematic regulator. The extraction does not move the regulator's operating point (its devices are the schematic's, merged from their fingers, and its capacitors are open at DC), so the matrix alone decides which start converges, as it did for the divider (failure note on the schematic netlist order).

We reran the deck that signoff wrote for the typical corner outside signoff (ngspice with the kit's .spiceinit, the whole 12 ns transient), with the regulator's subcircuit from the extraction or from its schematic with wire loads, and with one change at a time:

| Change to the deck | Extracted regulator | Schematic regulator |
|---|---|---|
| none | fails | 3.95467 GHz (dynamic gmin) |
| hints on DP, TAIL and X | 3.95467 GHz (dynamic gmin) | fails |
| hints on DP, TAIL, TS, BS and X | fails | 3.95467 GHz (dynamic gmin) |
| `set noopiter` | fails | 3.95467 GHz (dynamic gmin) |
| `.options itl1=500` | fails | 3.95467 GHz (dynamic gmin) |

The hints are DP at VCC - 0.93 V, TAIL at 0.25 V, TS and BS at 10 and 15 mV and X at 0 V, close to the operating point of the schematic run. No change converged on both netlists, so none of them is a fix for the order itself. Every run, converged or not, printed the kit's warning that a temperature limiting function received NaN, so that warning does not tell the failing starts apart.

The deck now hints DP, TAIL and X as well, the one change that converged with the extraction that signoff/ring.toml runs. The same deck, copied from signoff's run folders, then converged at slow and fast too (3.11204 and 4.88025 GHz), and `signoff run -j 1 signoff/ring.toml` gave 3.95467, 3.11204 and 4.88025 GHz at typical, slow and fast. The hints have to be checked again at every corner whenever another cell of the deck changes its netlist, for example when the bias cell or div23_cml is drawn.
