The first div23_cml draft printed vce_max_v = 2.21 V in the div23_cml bench at the typical corner, against the 1.5 V limit. Two kinds of device were at fault. The npn that set the ECL threshold sank 30 uA from a resistor hanging on VCC with its emitter near ground, and the tails of the two output buffers sat one Vbe below VCC with only 0.1 V of degeneration (1.58 V). The threshold replica was removed (the threshold is now the resistive midpoint of the L4 outputs), and each buffer tail got an rppd in series with its collector that takes 0.5 V off. The same bench then printed vce_max_v = 1.33 V at typical and 1.41 V at the fast corner.
