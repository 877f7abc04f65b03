The ring bench printed vcc_sens_pct_per_v = -2.07 at the typical corner after the v2i mirror had been fixed. Separate supplies in a prototype deck showed that about half of it came from the band switches, whose gates the level shifters drive to VCC, so their on-resistance, and with it the capacitance that the stage sees, moved with VCC. The switches are now 4 um wide per unit instead of 2 um, and the latch tail reference is degenerated as much as the input tail reference, so that VCC moves both tail currents alike. The final ring bench prints -1.52 at typical, -3.86 at slow and -0.70 at fast, which still misses the 0.2%/V target. Most of what is left comes from the switches and from self-heating of the HBTs.
