At the crossing of fast passives with slow MOS and HBTs on the low supplies, the ring bench printed drift_pct = -4.91 against the 3% of the ring_drift row (band 4, VTUNE 0.5 V: 3.099 GHz at -40 C and 2.947 GHz at 125 C). The bench sets both temperature ends itself, so this run differs from the slow corner (-1.82) only in the resistor and capacitor sections, and the slow-cold crossing gives the slow corner's -1.82 again. The compensation in the v2i takes its reference from an npn VBE over a ratio of rppd resistors, which the resistor section does not move, so the extra drift comes from the ring's own loads or from the v2i's tuning current against them, and the run does not tell which. Neither the ring nor the v2i has been changed for it.

With the trimmed v2i the same crossing gives -5.26% (commit 363f966). The cause was isolated afterwards, and four attempts are recorded, in the note on the tail base current at the crossing (doc/failures/ring-crossing-drift-tail-base.md).
