The lpf bench first ran with a 20 ps step limit. At the slow corner it stopped at 73 ns with "Timestep too small" on the collector of the npn mirror inside the v2i that loads VTUNE, while the same v2i alone ran through. The bench now limits the step to 10 ps and was shortened to 2.05 us, so it costs about the same, and the lpf bench at the slow corner then ran to the end (4.5 minutes on one thread).
