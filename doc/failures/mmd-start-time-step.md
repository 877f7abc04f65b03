Clocked at 4.5 GHz at the typical corner, or at 6.3 GHz at the fast corner, the divider deck stopped at 0.11 ns with "timestep too small" in the npn that feeds the PMOS bias diode of the cml2cmos that drives the P3 pulse, so DIV never moved and the counts read as failures. The supplies ramp from zero over 0.5 ns, and a clock edge inside that ramp met the converters' bias while it was still starting. At 4.4 and 4.6 GHz the same deck divided correctly. The clock of the fmax runs now starts 1 ns late, after the ramp, and the same runs give 29 counts at 4.5 GHz (typical) and 6.3 GHz (fast).
