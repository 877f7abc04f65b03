The first noise budget took the ring's low-frequency noise through |g| of the differential ISF, an upper bound of 5.99 ps at slow, and printed a modulating-function estimate of 1.11 ps beside it. That estimate took its modulation from the differential noise current of stage 0. The differential density repeats every half cycle while the differential ISF changes sign, so its mean is zero by construction, and the 1.11 ps was the residue of the measured ISF's asymmetry (0.0011 against an rms of 0.040 rad/fC). The devices on PH0P and on PH0N are separate sources whose noise peaks in different halves of the cycle. The ring deck now kicks PH0P alone and writes the noise into each node as well as between them, and the budget takes each node's own noise and their correlated part as separate sources, each through the mean of its own effective ISF.

Three faults showed on the way.

- The kicked node's ISF is not the negative of the other node's: the common-mode ISF g(x) + g(x + 1/2) has an rms of 0.010 rad/fC against 0.040 for the differential one, so the white part now also takes the two nodes and their cross density, which raised it by 3.5% in power at slow.
- The stop condition of the transient stayed set through the noise runs and printed "Error: v(set_clock): no such node" at each of their operating points (648 lines with 8 points), which the model bench's log check did not catch. The deck now deletes it before the noise runs.
- With 16 frozen points over half the cycle, the operating point of one point (7 of 16) came out as NaN at slow and its three noise runs aborted, so the spectra files held 15 blocks and the budget refused them. The bench stays at 8 points, all of which converge.
