With every bench of signoff/pll.toml on the extracted ring, v2i and buffer (commits 3108477 to c95596d), the model bench's lock run at slow did not lock N = 27 within 10 us. The extraction runs the ring 0.865, 0.887 and 0.841 times as fast as the schematic with wire loads at band 7 and 0.8 V, which puts 2.7 GHz at slow between band 6 (2.583 GHz at v = 0.5) and band 7 (2.836 GHz). The logic keeps band 6, and the loop then pulls in from VREG/2 to about 0.67 to 0.7 V, where node 1 stays near 0.82 to 0.87 V for several microseconds. `MODEL_JOBS=2 tclsh tools/bench.tcl model slow DIR` with R1 of 0.5 by 74 um and the schematic ring's gain table stopped at N = 27 on a lock measure out of its interval (N = 24 to 26 locked in 6.38 to 7.75 us), and the same bench with R1 of 0.5 by 54 um and a table filled on the extraction printed lock_us 11.91 without lock. Both runs had the delta-VBE bias core, which was taken out afterwards for another reason.

Lock time is a row that was met on the schematics, so signoff/pll.toml went back to them at 4e181c2 and the row ring_layout stays pending. A wider band range at slow (row ring_slow_band_range) or a band search that breaks near-ties towards the band whose lock point lies nearer mid-rail is the fix to try, each checked by the model bench at slow on the extraction.
