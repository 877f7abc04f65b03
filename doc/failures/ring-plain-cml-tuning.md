The first ring draft used plain CML stages (npn pair, rppd loads) and tuned by the tail current alone. In a prototype ring deck at the typical corner the frequency moved only from 3.55 to 3.88 GHz while the tail current went from 0.6 to 1.4 mA, because a resistively loaded stage switches in about 0.7 RC whatever its current. Each stage now carries a cross-coupled latch pair beside the input pair, and the latch takes ITUNE while the input pair keeps a fixed tenfold copy of IB. The delay then follows the latch's share of the stage current, and the ring bench at typical gives 37 to 45% of tuning per band over VTUNE 0.2 to 0.8 V.
