The first divider-state deck drove the divider clock from sources at their full levels (VCC - 0.15 V and VCC - 0.5 V) while VCC ramped up from zero, so the clock emitter followers saw their bases above the collector supply. Runs of that deck stopped with a NaN temperature in an npn13G2 at some step sizes and not at others, and whether they did changed with ulp-sized differences in the clock's times (a pulse width given as 0.95n or as a parameter). A one-step run stopped at 0.28 ps. The clock levels now hang from VCC. With steps of 50 ps the run then stopped at 52 ns, 28 ps after a clock edge, with a NaN temperature in the npn that feeds the PMOS bias diode of a cml2cmos, the device that stalled the start of the mmd bench's fmax runs. With steps of 10 ps the typical, slow and fast runs went through on both device orders, at 98 to 147 s of CPU each, so the deck keeps 10 ps.
