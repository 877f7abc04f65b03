At both crossings where the mmd bench counted 28 for 29, a copy of the bench's N = 29 run with the internal nodes saved (commit e46513f, fast passives and slow MOS at 125 C, 4.454 GHz) showed where the count was lost. Cell 2's control latch (L3) takes MI2 only while its clock holds L2, and only in the half period before q2 falls. MI2 rose 30 ps after that latch had closed, so the window was missed. One cell 2 output period later MI2 fell just as the next window opened, and L3 gave a 150 ps runt on MO of cell 2. Cell 1 did not take the runt, so it never swallowed, and the divider lost the count of P0.

The loop from a falling O2 to a rising MI2 took 877 ps at the hot crossing and 887 ps at the cold one, against a cell 2 output period of 898 and 891 ps. It was 456 ps in cml2cmos (most of it in the current comparator and its first inverter), 287 ps in the M flop of div23_tspc and its MO driver, which also drives the 100 fF MO3 pin, and 134 ps in cmos2cml. MI2 must rise and fall within about 0.75 of the period after O2 falls. The same loop measured 0.87, 0.84 and 0.89 of the period at the typical, slow and fast corners (4.93, 3.71 and 6.3 GHz), so the corners passed with little margin too.

Three changes shorten the loop. The MO3 pin is driven by a kit buffer, so the M flop drives only cmos2cml. The cml2cmos comparator mirrors the pair currents one to one instead of one to two, and its pull-up device is 30% wider than its diode to keep the pulse width. The cmos2cml input inverter is three times wider. With the same probe at commit bc1b1f4 the rising path took 638 and 656 ps at the hot and cold crossings, and the falling path of MI2 (through the slower precharge side of the M flop) took 717 and 737 ps. MI2 then rose 208 and 183 ps ahead of the latch closing, and fell 130 and 105 ps before the next window opened. N = 26 and 27, where cell 2 swallows too, counted right at both crossings.

The buffer costs pulse gap margin. It delays the MO3 pin about 0.1 ns against DIV and MO4, so P2 ends later. The pulsegen bench at commit bc1b1f4 (`signoff sim signoff/pll.toml pulsegen --corner typical,slow,fast`) gives a least gap of 689, 565 and 772 ps at typical, slow and fast, against 774, 680 and 835 ps in the results table of the CI run of 569a4b2, and the row asks for 500 ps. Driving the pin from a second MO inverter inside div23_tspc would keep both, at the cost of a new port.

Two probe decks built from the mmd bench's circuit and loads (not among the benches) checked the rest at commit bc1b1f4. At the clock of each corner and crossing (5% above the ring's saturated frequency) N = 25, 26, 27 and 28 counted right at the three corners and the four crossings. With N = 29 the divider counted right at every clock from 2.2 to 5.8 GHz in steps of 0.4 GHz at both crossings that had failed, 30% above their 4.454 and 4.487 GHz.
