The lock-voltage search set C3 (N3) by .ic and let VTUNE run free, one whole-IP run a voltage. At typical (commit be19102, gain table of 0fa2647) its five runs took 301 to 345 s of CPU each and did not agree with each other: 0.567915 V gave +540 ppm, 0.567143 V +341 ppm, 0.565815 V -339 ppm and 0.566477 V +185 ppm, about 200 ppm of scatter against the 184 ppm that the 0.3 mV tolerance allows. In an open run with the PFD off, VTUNE creeps from its start towards C3 plus the charge that the R2 and R3 switches leave on C2 each period (1.4 mV after one period, 3.3 mV after five chained runs), so each run timed a VTUNE still on the move, and each paid for its own operating point.

The search is now one whole-IP run with VTUNE held by a source through 1 ohm. ngspice pauses the transient at the end of each 11.5 ns level, the secant moves the source and the run resumes, so the operating point is solved once and each level times a fixed VTUNE. It settled in two levels at typical and fast and three at slow (450, 492 and 744 s of CPU with the operating point, commit of this note).

The voltage that VTUNE needs is not the one that C3 needs, because the same switch charge holds VTUNE some millivolts above C3 in lock too. Starting every filter node at the VTUNE found would open the loop with a frequency error that only the slow C3 tail removes. The settling run with the fitted oscillator therefore starts every node at the lock voltage, and the filter voltages it reaches one period before its end (VTUNE, N1 and C3, 0.7 ns ahead of REF) start the settling run for the figures, the alignment run and both transistor runs.
