In a scratch copy, each buffer's input pair (Q1, Q2) was built from four Nx=1 units instead of one device, so that its VBE offset halves under the kit's per-instance area mismatch. The four units put four times the buffer's input capacitance on every ring output, and the ring fell from 2.601 to 2.16 GHz at band 3 and VTUNE 0.548 V without mismatch. The mismatch bench reads eight cycles from 20 ns and stops at 24 ns, so at that frequency its last measure found no edge, and 18 of the 30 samples gave no value (`signoff sim signoff/pll.toml ring_mismatch --corner typical --samples 30 -j 1 --schematic` at commit 363f966). The attempt was run again at band 5, which brought the ring back to 2.545 GHz without mismatch and gave −8.78 to +9.84 ps at 3σ (Quadrature under mismatch, Design attempts). A drawn version must take the added capacitance out of the band bank or the fixed loads, because the slow corner already keeps bands 5 to 7 and would have no faster band left.
