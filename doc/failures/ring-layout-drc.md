The first ring stage drawn from the kit's PCells broke five rules in the kit's KLayout deck. Via stacks of 0.36 um squares left intermediate Metal2 to Metal4 pads under the minimum area (M2.d, M3.d, M4.d, 0.144 um2), so every stacked via is now a 0.4 um square. The band switches of the upper bank row lay 30 um from the only substrate tie (LU.b, 20 um), so each bank row has a tie strip under its capacitors, joined to the row's VSS rail. The tail base wires ran 0.175 um from the first emitter finger (M1.b), and now end at the base strip. After these the stage passed DRC and matched its own netlist (24 devices).

Two later steps broke the layout again. With the upper stage row placed as drawn above the flipped lower row, a strap of each row ran at the same x into the channel, and LVS reported PH2N shorted to PH3P and PH2P to PH3N. The upper row is now mirrored left to right, so that no two straps of different nets share an x. When the phase tracks became short, two strap ends of one net 0.6 um apart left their 0.4 um via pads 0.2 um apart (M3.b, M4.b); such pads are now joined by one rectangle.
