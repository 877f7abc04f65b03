The own extraction folds each floating piece of metal into the series couplings between its neighbours, which gives every pair of those neighbours a capacitor. On the drawn v2i its 79 floating nets turned Magic's 1340 capacitors into 2575, and 1724 of them were under 1 aF (0.05 fF in all). Once the ring, the v2i and the buffers ran on their extraction in every bench, one 12 ns ring transient at typical (band 4, VTUNE 0.5 V) took 16.6 to 20.7 s of CPU against 11.5 to 13.7 s on the schematic cells with wire loads. With only the ring extracted it took 14.4 s, and with only the v2i 18.7 s, so the v2i's couplings set the cost.

Fix: tools/merge_parallel.tcl leaves out every capacitor under 10 aF after the fold, and prints how many it dropped and their sum. The v2i keeps 712 capacitors and 709.95 of Magic's 866.73 fF (82%), the ring 338 and 541.98 of 595.62 fF (91%), and the buffer 25 and 21.14 of 30.27 fF (70%). The dropped capacitors add up to 0.61, 0.36 and 0.01 fF.

Runs: benches/ring_top.sp at band=4 vtune=0.5 in the deck that tools/bench.tcl composes at typical, with the extraction of commit 3108477 and that of commit d3eeb3d run in turn, twice each, on the shared machine (load average about 10). CPU: 18.44 and 16.62 s before, 12.40 and 12.60 s after, and 11.47 s on the schematic cells with wire loads in the same series. The frequency moved from 2.51986 to 2.52080 GHz (+0.04%). Dropping the capacitors under 1 aF alone gave 14.6 s, and no capacitor at all in the v2i 12.2 s.
