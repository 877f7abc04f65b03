At the crossing of fast passives with slow MOS and HBTs at 125 C and the low supplies, the bias bench printed vref_v = 0.956 V against 0.97 to 1.03 V. With fast resistors the reference branches carry about 11% more current, and with slow PMOS at 125 C the 2u/4u mirror devices MB1 to MB3 needed 1.93 V of gate drive, which pulled the OTA output PB down to 0.45 V. The OTA load MA4 then left saturation and the OTA kept 7.9 mV between its inputs (1.7 mV at the slow corner). MB1 to MB3 are now 4u/4u, which puts PB at 0.81 V there and at 1.33 V at its highest (slow passives with fast MOS at -40 C), inside the range of the earlier note on the reference OTA swing. VREF is now 1.001 to 1.013 V at the four crossings (make crossings), and the sign-off command's sim gives 1.007, 1.012 and 1.004 V at typical, slow and fast with unchanged output currents.

The output current at the same crossing stays at 66.8 to 67.6 uA against the 65 uA of the bias_current_high row. The beta multiplier's current goes as the inverse square of its setting resistor, and the fast passives' 10% lower rppd and 14% lower rsil alone raise it by about 27%. Narrowing that would take outputs that follow VREF over one resistor, which is a change of the cell's structure and has not been tried.
