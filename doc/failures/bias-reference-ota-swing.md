The first bias had 8u/2u mirror devices over the npn13G2 branches of the reference. Run at the typical models and 125 C outside the sign-off command, VREF rose to 1.097 V against 0.998 V at 25 C. The mirror gate PB then had to sit at 1.53 V, above what the PMOS-input OTA can drive with its inputs at 0.57 V, so the OTA ran out of range and left 13 mV between its inputs. The mirror devices are now 2u/4u, which moves PB to 0.74 to 0.86 V, and R1 was retrimmed for the remaining slope. The same runs then gave 1.005, 1.007 and 1.002 V at -40, 25 and 125 C.
