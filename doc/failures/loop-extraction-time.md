With the ring, the v2i and the buffers on their extraction, the loop bench at typical met every row, but its longest path came to 2135 s of CPU, against 867 s in the CI run of commit ff62bf2 on the schematic blocks. That is past the 35 minutes that a corner may take. The run was `LOOP_JOBS=1 signoff sim -j 1 --out build/run/loop-typical-pex signoff/pll.toml loop --corner typical` on commit 53130ba, one simulation at a time beside the work of five other benches on the eight cores (load average about 9).

| Stage | Runs, s of CPU | Longest |
|---|---|---|
| band decks and divider state | 68.7, 82.6; 100.8 | 100.8 |
| tuning law and IP hint | 21.5, 21.4, 3.1 | 21.5 |
| open-loop run | 209.3 | 209.3 |
| lock-state runs | 496.2, 461.9 | 496.2 |
| pair beside the settling runs | 727.8, 798.1; 654.5 + 652.7 | 1307.2 |

The first settling run started 65.39 ps off its own settled skew, more than 10 ps from 50 ps, so a second one followed, and the two together set the last stage. With one settling run the path would have been 1626 s.

## Where the CPU goes

The bench's own decks were run again from the same folder, two at a time on the same machine, with the drawn blocks swapped between their extraction (commit d3eeb3d) and their schematics with wire loads (build/netlist):

| Deck | Blocks | CPU |
|---|---|---|
| open-loop whole-IP run, 30 ns | all three extracted | 204.9 s |
| | v2i extracted, ring and buffers schematic | 178.5 s |
| | ring and buffers extracted, v2i schematic | 154.4 s |
| | all three schematic | 129.7 s |
| | v2i extracted without any capacitor, ring and buffers schematic | 191.4 s |
| | v2i extracted without its capacitors under 100 aF, ring and buffers schematic | 197.4 s |
| | schematic v2i with the extraction's capacitors (those on segment joints left out), ring and buffers schematic | 169.6 s |
| settling deck, first 80 ns | all three extracted | 141.7 s |
| | all three schematic | 130.5 s |
| | all three schematic, bias block of commit ff62bf2 | 135.7 s |

The whole-IP runs (the open-loop run and the pair) cost about 1.6 times their schematic time on the extraction, and the v2i's share is the larger, although the v2i costs little in the ring bench. The settling and lock-state decks hold the v2i but no ring, and cost about 1.09 times. The new bias block is not the cause. One deck moves by about 10% from run to run on this machine, so no single part of the v2i's extraction stands out: neither its capacitors nor its long resistors, drawn as 79 segments for 40 in the schematic (each an r3_cmc device with its own thermal node), explain the cost alone.

Nothing was cut in the bench. The whole-IP runs set most of the path, so the v2i's extraction is where to look next, with each candidate measured on the open-loop deck of this run on an idle machine.
