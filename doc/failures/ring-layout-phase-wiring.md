The first floorplan put the four stages in one row with the eight phase tracks below them, each 168 um long at a 1 um pitch in P, N order, and took each output from its bank row to its bus on a Metal4 riser. Extracted, each phase node carried 42 to 54 fF of wiring against the schematic's 10 fF estimate, a third of it coupling from the other side of the same output. The ring bench on that extraction at typical, stopped after 19 of its runs, gave 1.28 GHz for band 0 at VTUNE 0.5 V against 2.02 GHz on the schematic (0.63), and band 0 at 0.2 V did not reach ten periods in 9 ns. The slow corner needs 0.84 of the schematic's 3.46 GHz to keep the top band at 2.9 GHz.

The figures below are band 7 at VTUNE 0.8 V, the point of ring_top_band, on each extraction. The first two rows come from one-point runs of the ring bench's deck, the last two from the whole ring bench under `signoff run signoff/ring.toml` (the one-point run of the third row gave the same 2.99 GHz).

| Change | Wiring a node | Band 7, 0.8 V, extracted over schematic |
|---|---|---|
| Two stage rows around an 18 um channel, upper row mirrored, tracks 84 um | 28.1 to 31.2 fF | 3.10 / 4.53 GHz at typical (0.68) |
| Top plates down on TopMetal1, tracks in phase order at 2 um pitch, narrower | 24.6 to 28.1 fF | 3.54 / 4.53 GHz at typical (0.78) |
| Inputs strapped at each stage's left edge and outputs at its right, 8.4 um tracks, buses and straps of one output 1.45 to 2.4 um apart | 18.2 to 22.0 fF | 2.99 / 3.46 GHz at slow (0.87) |
| OUTN down on a 0.4 um Metal5 riser instead of TopMetal1, channel tracks 1 um apart | 17.3 to 19.1 fF | 3.10 / 3.46 GHz at slow (0.90) |

The last row is the drawn ring. Its outputs meet the next stage's inputs across a 4.6 um channel, so the phase tracks no longer set the load, and the TopMetal1 bars over the band bank and the output buses now carry most of it.
