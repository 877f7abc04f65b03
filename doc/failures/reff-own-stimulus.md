The first reff bench drove P3 from a source with a fixed 0.69 ns pulse and held VTUNE through 10 ohm, so it measured its own stimulus: at typical it gave r3_on_ns = 0.711 (the source width plus its edges) and r3_gain = 14.2 (about 10 ns over that width). The pulse generator's own P3 at N = 24 is wider (p3_width_ns_24 = 0.837 in the pulsegen bench at typical), and in the loop VTUNE holds only C2 and the v2i gate, so VTUNE sags while P3 is high and each pulse moves less charge than a forced VTUNE would. The bench now clocks the transistor divider at N x 100 MHz through 50 ohm, takes P2 and P3 from the pulse generator, loads VTUNE with C2 and the v2i (with the ring as its load) and puts no source on it. Two runs start VTUNE 0.15 V above and below C3, and their difference removes the charge that the switches inject. At typical it gives r3_on_ns = 0.821 and r3_gain = 18.2 at N = 24, where a forced VTUNE would give 10 ns over 0.821 ns, or 12.2.

The first runs of the new deck set the start voltages by .ic on VTUNE, N1 and N3 alone. With uic every other node starts at zero, and the plate of a cap_cmim sits behind its 55 mohm series resistor, so C2 and C3 started empty and little of the step was left when the divider ran (14 mV of difference between the two runs at the first analysed P3 edge at typical, against 117 mV once the plates were set). The deck now sets the inner node of every capacitor of the filter too. The pulsegen bench's PFD section meets the same trap and sets the plate of C1 as well.

At the fast corner the run started 0.15 V below C3 stopped at 35 ps with "Timestep too small" on a tail transistor of the ring (xring.xq46), while the run started above passed. Ramping the supplies over 2 ns instead of 0.5 ns stopped at the same instant, and the same deck passed its start with a largest step of 4 ps instead of 5 ps, so the trouble lies in the step sequence of the ring's start from zero rather than in the circuit. A run that stops this way is now repeated once with the 4 ps step.
