The model bench keeps, for each N, the band whose frequency at VTUNE = 0.5 V is nearest the target, while ctrl keeps the band whose count is nearest 128 and lets a 128-cycle count win a tie. At slow, N = 24, band 4 (2.291 GHz) is counted only in a 64-cycle window (61 counts expected from its frequency, 122 scaled, a distance of 6) and band 5 (2.514 GHz) in a 128-cycle window (134 counts expected, a distance of 6), so the logic keeps band 5 in the lock run where the bench fitted its filter and gave bandwidth and phase margin for band 4. At fast, N = 25, band 1 (2.591 GHz, 133 counts expected) is nearer by 0.7 MHz, but band 0 (2.409 GHz, 123 counts expected) is counted later in the fourth window at the same distance of 5, and the logic keeps band 0. The gain code is the same in both cases (2 at slow, 0 at fast). The lock run prints the band and code that the logic held at lock and counts every N where they differ from the bench's as lock_code_mismatches. This is not fixed yet. The bench's band choice should follow the logic's windows and tie rule.
