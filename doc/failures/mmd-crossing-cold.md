With slow devices and passives at -40 C on the low supplies, the ring bench gave f_sat_ghz = 4.27, against 3.53 at the slow corner, because the compensated ring runs faster cold. The mmd bench clocked 5% above that (4.487 GHz) counted 28.0 for 29 (n_meas_29_fmax) and 24.0 for 24, and 29.0 and 24.0 at 2.9 GHz. This is the failure of the note on the hot crossing, met cold: N = 24, which needs no swallow in cells 1 to 3, divides, and N = 29 loses one count. The cml2cmos bench printed its longest delay of the four crossings here (534 ps rising, 515 ps falling, against 472 ps at the hot crossing), which fits the modulus loop from cell 3 back to cell 2 being the limit, as in the note on the cell 2 feedback delay. It has not been mended, and the div23_cml bench was not run at this crossing.

The cause and the fix are those of the hot crossing (see the note on the modulus loop window). At commit bc1b1f4 the crossing run of the mmd bench (`tclsh tools/crossings.tcl run slow_cold`) printed n_meas_29_fmax = 29.0 and n_meas_24_fmax = 24.0 at 4.487 GHz, with power_mw = 10.42 against 10.31 before.
