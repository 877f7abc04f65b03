The first temperature bench run at slow (`signoff sim signoff/pll.toml model_temp --corner slow` on commit fb1108e) stopped on its first divider deck at −40 C. The deck starts from zero with its supplies ramping over 0.5 ns and uic, and at 7.9 ps the trapezoidal step fell to 1e-23 s on a base-collector node of the npn13G2 pair in the MO2 latch (xmmd.xmo2.xqpb). Neither gmin of 1e-14 with rshunt of 1e12 nor anything else in the options moved it.

The same deck runs by gear in 62 s and with trap under a 2 ps step limit in 161 s, and both give a DIV period of 10.0001 ns and a P3 width of 0.797 ns. The temperature bench now runs its divider decks at both ends by gear. The model bench keeps trap at the three corners, where its divider decks start without trouble.
