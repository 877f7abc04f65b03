With R1 fixed at 110 kOhm for UP and for DN, chosen so that the mid gain code gives about 1/1.8 of the old code-0 loop gain, the lpf bench at typical gave an in-lock skew of 1.58 ns at VTUNE = 0.7 V and 1.87 ns at 0.3 V (1.93 and 1.70 ns at slow, 1.64 and 1.47 ns at fast), against a shortest lock window W of 1.47 ns at typical and 1.08 ns at fast, so WIDE would fire in lock. The overlap alone accounts for about 0.47 ns at 0.7 V. The rest is the charge that each resistor's switch end and the switch drain hold after the overlap (end_charge_v70_fc = -1.48), which grows with the resistor's length while the UP current that must cancel it falls with it.

Fix: R1 is 55 kOhm (0.5 um by 105.6 um), and the v2i runs at half the transconductance, so the loop gain at each code is unchanged. The lpf bench on commit 2ccb07c gives skews of 0.97 and 0.87 ns at typical, 0.95 and 0.90 ns at slow and 0.91 and 0.85 ns at fast (VTUNE = 0.3 and 0.7 V), end charges of +0.66 and -0.63 fC at typical, and 12.9 mV per ns of UP against 6.4 at 110 kOhm. Every skew is shorter than the shortest W at its corner, by 0.17 ns at fast, where the margin is least.

Not mended at fast: W bounds the whole in-lock pulse, the skew plus the PFD's reset time. A copy of the pfd bench with the filter on its new ports (commit 2ccb07c) gives an in-lock UP pulse at v = 0.7 of 1.420, 1.808 and 1.131 ns at typical, slow and fast, against a shortest W of 1.468, 2.103 and 1.079 ns, so WIDE fires in lock at fast at WIN codes 0 and 1 (the bench's lock margin is 38, 285 and -60 ps). The old filter gave 1.327, 1.703 and 1.025 ns for the same pulse. A shorter R1 needs a v2i of still lower transconductance, which narrows each band's tuning range further.
