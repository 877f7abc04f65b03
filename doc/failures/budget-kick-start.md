The first ring deck of the noise budget started its charge kicks at 4 ns, spaced by 4 + 1/24 periods of N x 100 MHz, and fitted every rising crossing of the run. Three faults showed in trial runs at the slow corner (band 6, ITUNE 41.3 uA, which is the v2i's current at VTUNE = 0.55 V).

- The ring ran at 2.78 GHz rather than 2.9 GHz, so the spacing was 3.87 of its own periods and the 24 kicks fell into eight groups of three phases. The deck now pauses before the first kick, measures the ring's period over four cycles and sets the kick source from it before it resumes.
- The ring's period was still settling after its start (361.9 ps in the first cycle, 359.8 ps at 3 ns, 359.65 ps from about 8 ns). A fit over all crossings read that drift as phase steps: the ISF of the differential kick came out with a mean of 0.043 rad/fC against an rms of 0.057 rad/fC, where a half-wave symmetric ring must give a mean near zero. The kicks now start at 9 ns, and the fit drops crossings more than three periods before the first kick. The same run then gives a mean of 0.0023 rad/fC against an rms of 0.038 rad/fC, and the sensitivity half a cycle apart has the opposite sign.
- A kick of 2 fC moved the phase by up to 0.21 rad, where the step no longer scales with the charge. The kick is now 0.5 fC (up to 0.04 rad), and the analysis refuses a step above 0.2 rad.

Two deck faults were met on the way. A default of itune = 100u on the deck's .param line overrode the value that the bench passes ahead of it, and the ring ran at 1.44 GHz; the budget decks now hold no default for a value that the bench passes. A `stop when time > 8.9n` printed "Error: time: no such node" at the operating point, which the bench reads as a failed run, so the stop condition watches a source whose voltage follows time.
