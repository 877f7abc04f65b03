With R1 fixed at 110 kOhm for UP and for DN, chosen so that the mid gain code gives about 1/1.8 of the old code-0 loop gain, the lpf bench at typical gave an in-lock skew of 1.58 ns at VTUNE = 0.7 V and 1.87 ns at 0.3 V (1.93 and 1.70 ns at slow, 1.64 and 1.47 ns at fast), against a shortest lock window W of 1.47 ns at typical and 1.08 ns at fast, so WIDE would fire in lock. The overlap alone accounts for about 0.47 ns at 0.7 V. The rest is the charge that each resistor's switch end and the switch drain hold after the overlap (end_charge_v70_fc = -1.48), which grows with the resistor's length while the UP current that must cancel it falls with it.

At 55 kOhm, with the v2i at half the transconductance, the lpf bench on commit 2ccb07c gave skews of 0.97 and 0.87 ns at typical, 0.95 and 0.90 ns at slow and 0.91 and 0.85 ns at fast (VTUNE = 0.3 and 0.7 V), all shorter than W. W bounds the whole in-lock pulse, though, which is the skew plus the PFD's reset time. A copy of the pfd bench with the filter on its new ports gave an in-lock UP pulse at v = 0.7 of 1.420, 1.808 and 1.131 ns at typical, slow and fast, against a shortest W of 1.468, 2.103 and 1.079 ns, so WIDE fired in lock at fast at WIN codes 0 and 1 (lock margins of 38, 285 and -60 ps).

Fix: R1 is 42 kOhm (0.5 um by 74 um), which also gives 1.35 times the loop gain of the 55 kOhm filter. The same pfd bench copy gives in-lock UP pulses of 1.233, 1.597 and 0.967 ns and lock margins of 226, 496 and 104 ps at typical, slow and fast, with no WIDE in lock at any WIN code. The lpf bench gives skews of 0.79 and 0.74 ns at typical, 0.75 and 0.75 ns at slow and 0.76 and 0.74 ns at fast, and end charges of +0.18 and -0.23 fC at typical (runs of commit abec118).
