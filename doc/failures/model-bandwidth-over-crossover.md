The first gain table was filled from the continuous loop-gain formula, scaled so that the architecture's typical point gave 2.1 MHz, and that formula gives the open-loop crossover rather than the closed-loop -3 dB point. The per-period model of the model bench, fitted at each corner with the first table's codes, gave crossovers of 1.92 to 2.57 MHz at typical but closed-loop bandwidths of 3.34 to 4.51 MHz, because the loop peaks with a phase margin of 47 to 55 degrees and carries the delay from the PFD to P2 and P3 (slow: 3.37 to 3.85 MHz with codes 3 to 6, fast: 4.45 to 5.01 MHz with codes 0 and 1). The table generator now scales the formula pair by pair to the model bench's bandwidths. With that scaling every case picks code 0, and code 0 still leaves typical and fast above 3 MHz, so the trim range of R1 sits too low by a factor of about 1.6 to 2 for those corners. The filter itself was not changed here.
