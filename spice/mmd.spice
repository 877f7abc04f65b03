.subckt mmd CKP CKN P3 P2 P1 P0 DIV MO2 MO3 MO4 IB0 IB1 IB2 IB3 IB4 VCC VDD VSS

* CML CELLS
xc1 CKP CKN MI1P MI1N P0 MO1P MO1N O1P O1N IB0 VCC VSS div23_cml ; cell 1, at the VCO frequency
xc2 O1P O1N MI2P MI2N P1 MI1P MI1N O2P O2N IB1 VCC VSS div23_cml ; cell 2, its MO is also the R3 pulse

* LEVEL CONVERTERS
xck3 O2P O2N CK3 IB2 VCC VDD VSS cml2cmos ; cell 2 output to the cell 3 clock
xmi2 MO3I MI2P MI2N IB3 VCC VDD VSS cmos2cml ; cell 3 modulus output back to cell 2
xmo2 MI1P MI1N MO2 IB4 VCC VDD VSS cml2cmos ; cell 2 modulus output as a CMOS pulse for P3

* TSPC CELLS
xc3 CK3 MO4 P2 MO3I O3 VDD VSS div23_tspc ; cell 3, 725 MHz or less in lock
xc4 O3 VDD P3 MO4 O4 VDD VSS div23_tspc ; cell 4, last cell, so its MI is held high

* MO3 PIN
* The MO3 pin is buffered so that its load stays off the modulus loop from cell 3 back to
* cell 2, which must close within about 0.75 of a cell 2 output period.
xmob MO3 MO3I VDD VSS sg13g2_buf_2

* DIV
* DIV rises on the falling edge of O3 that finds MO3 and MO4 both low, eight VCO periods
* before MO4 rises, so the PFD works in the quiet part of the cycle, clear of P2 and P3.
* MO4 covers the rise of MO3, so the flop input that must read high settles several VCO
* periods ahead of its clock edge.
xdinv O3B O3 VDD VSS sg13g2_inv_1 ; falling O3 as the flop clock
xdor MOX MO3 MO4 VDD VSS sg13g2_or2_1 ; high from MO4 rise to MO3 fall
xdflop DIVQ DIVN O3B MOX VDD VDD VSS sg13g2_dfrbp_1 ; reset held off
xdbuf DIV DIVN VDD VSS sg13g2_buf_2 ; drives the PFD and the logic counter
.ends
