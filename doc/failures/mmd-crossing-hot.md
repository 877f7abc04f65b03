At the crossing of fast passives with slow transistors (res and cap bcs, MOS ss, HBT wcs, VDD 1.14 V, VCC 2.375 V) and 125 C, the ring's fastest band reaches 4.19 GHz at VTUNE 0.8 V and 4.24 GHz with the v2i saturated. A divider deck at the same crossing, clocked through 50 Ohm after the supply ramp at N = 29, counted 29 at 4.0 GHz but 28 at 4.19, 4.24 and 4.45 GHz. At -40 C on the same crossing it counted 29 at 5.52 GHz, 5% above the ring's 5.26 GHz. Against the slow corner the fast passives raise the ring's saturated frequency from 3.53 to 4.24 GHz, while the divider's limit moves only from between 3.7 and 4.0 GHz (slow corner, 125 C) to between 4.0 and 4.19 GHz. With fast HBTs on the same crossing (HBT bcs, the rest unchanged) the divider counted 29 at 5.19 GHz at 125 C, and at -40 C it counted 29 at the ring's 5.95 GHz but 33 at 6.25 GHz. So the HBT speed sets the hot limit as much as the MOS in the modulus feedback, and which stage fails first has not been isolated. Limiting the v2i's saturated current cannot cover the hot case, because band 7 passes the limit at VTUNE 0.8 V already. It is not mended yet.

The crossing runs of `make crossings` repeat the case with the mmd bench itself, clocked 5% above the ring bench's f_sat_ghz at the same crossing (4.241 GHz, so 4.454 GHz). The divider printed n_meas_29_fmax = 28.0 and n_meas_24_fmax = 24.0, and 29.0 and 24.0 at 2.9 GHz. At the same crossing the div23_cml bench printed f_max_ghz = 7.0 for one CML cell loaded by a second one, and the cml2cmos bench a delay of 472 ps (delay_rise_ps), so the first cell alone is not the limit. N = 24 needs no swallow in cells 1 to 3 and divides, while N = 29 needs cell 1 to swallow once a cycle, which depends on the modulus loop from cell 3 back to cell 2 through cml2cmos, the M flop of div23_tspc and cmos2cml (see the note on the cell 2 feedback delay). A shorter cml2cmos delay in that loop is the fix we expect, and it has not been tried.

The count was lost in cell 2's control latch, which the modulus from cell 3 reached 30 ps too late (see the note on the modulus loop window). After that loop was shortened (commit bc1b1f4), the crossing run of the mmd bench (`tclsh tools/crossings.tcl run passives_fast_mos_slow`) printed n_meas_29_fmax = 29.0 and n_meas_24_fmax = 24.0 at 4.454 GHz, with power_mw = 9.56 against 9.41 before.
