A kit buffer on the MO3 pin alone, which takes the pin's 100 fF off the M flop of cell 3, brought the modulus loop from cell 3 back to cell 2 from 877 to 739 ps at the crossing of fast passives with slow MOS at 125 C (4.454 GHz, cell 2 output period 898 ps). The divider then counted 29, but MI2 fell only 1 ps before the next window of cell 2's control latch opened, so any slower part or a few percent more clock would have put a runt on MO of cell 2 again. The cml2cmos comparator and the cmos2cml inverter were sped up as well (see the note on the modulus loop window), which left 130 ps.
