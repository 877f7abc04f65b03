The ring hangs its loads on TOP, 100 Ohm below VCC, so every stage node and every tail collector follows VCC. Stepped alone, that path moves the ring by -1.25, -2.39 and -0.68 %/V at typical, slow and fast. The tails' Early effect, their self-heating and the junction capacitances on the stage nodes can each turn it into a frequency change, and the runs do not separate them.

In a scratch copy of the ring, the 100 Ohm resistor gave way to a regulator that holds TOP at 2.1 times VREG. It has a PMOS pass device (sg13_hv_pmos 200u/0.45u) driven by a five-transistor OTA with an hv NMOS pair (20u/1u) on a 10 uA tail, a 1 pF Miller capacitor from the pass gate to TOP, 2 pF of cap_cmim on TOP and a divider of two rppd (about 110 and 100 kOhm). At the slow-cold crossing TOP sits at 2.088 V with 0.287 V across the pass device, whose gate stays 1.47 V below VCC, and the ripple on TOP over a run is 1.2 mV. The OTA's tail has only 0.21 V there.

| Corner | Product (%/V) | Regulated TOP (%/V) |
|---|---|---|
| typical | -3.00 | -1.96 |
| slow | -2.90 | -0.74 |
| fast | -3.14 | -2.62 |
| slow-cold crossing | -14.3 | -12.6 |

Band 4 at 0.5 V moves by less than 0.2%, the top of band 7 by less than 0.3%, the band ranges by less than 0.1 of a percentage point, and the power from VCC rises by 0.05 mW. The area is about 2000 um2 of cap_cmim and 400 um of narrow rppd besides the devices. The ring then follows VREG through the divider, by -12.5 %/V of VREG at typical against -9.8 for the product. Not landed, because the v2i and the band switches' gates are left, and because the buffers, whose collectors stay on VCC, move the ring by +0.52 to +2.00 %/V the other way.

With the buffers moved onto the same regulated TOP (pass device 600u/0.45u for their further 6 mA) and the other two changes in place, the ring moves by -0.26, -0.25 and -0.30 %/V at typical, slow and fast, and by -0.15, -0.11 and -0.23 %/V once the v2i's floor current also passes its cascoded output mirror (Supply sensitivity of the ring, Attempts).

The figures come from the runs split, base, reg, threebw and threef at commit cb77fa7, and the operating points from a scratch deck of the changed ring at typical and the slow-cold crossing (Supply sensitivity of the ring, Measurement).
