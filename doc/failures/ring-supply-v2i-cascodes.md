The v2i with the sixteen-code trim moves the ring by -1.87, -1.05 and -2.74 %/V of VCC at typical, slow and fast. That is about 1.6 %/V more at typical than with the old v2i, because the ring bench gave -1.39 %/V then and the ring and buffers have not changed since. In a v2i DC deck with the ring's ITUNE diode as load, ITUNE rises by 1.65, 1.01 and 2.26 uA/V. Grouping the v2i's VCC pins by mirror shows where:

| Group stepped alone | Typical (uA/V) | Slow | Fast |
|---|---|---|---|
| output mirror MP, MQ (with the copy MO below it) | 1.82 | 0.93 | 2.48 |
| bodies of the input pair and bridge switches | -0.47 | -0.27 | -0.59 |
| floor mirror M1, M2 with M3 and M6 | 0.13 | 0.16 | 0.11 |
| source mirror M5, MS1, MS2 | 0.17 | 0.15 | 0.16 |

MQ and MO have drains that follow VCC one for one (MQ down to ITUNE, MO up to the diode MP), and at 2 um and 1 um they have little output resistance. The body term comes from MF1, whose drain moves with the input pair's threshold while MO's does not.

In a scratch copy, MF1 and MO each got an NMOS cascode (20u/0.5u) with its gate on VREG, so both drains sit at the same 0.25 V. MP and MQ got PMOS cascodes (20u/0.5u) whose gate VCASP is held by a weak diode (1u/2u, fed from the KD mirror) about 1.5 V below VCC. M5 got a copy of the reference input device (80u/0.45u, gate on VREG/2), so that its drain sits where MS1 and MS2 drain. M5, MS1 and MS2 were made three times as wide, because at the slow-cold crossing they leave saturation when VCC falls to 2.256 V (there the product's source mirror alone moves ITUNE by 8.3 uA/V). ITUNE then moves by 0.20, 0.20, 0.24 and 0.43 uA/V at typical, slow, fast and the slow-cold crossing, and the ring by:

| Corner | Product (%/V) | Cascoded v2i (%/V) |
|---|---|---|
| typical | -3.00 | -1.35 |
| slow | -2.90 | -2.06 |
| fast | -3.14 | -0.69 |
| slow-cold crossing | -14.3 | -2.18 |

What is left in the v2i is mostly the floor mirror, whose M2 runs at a source-gate voltage of 1.6 V and leaves no room for a cascode at the slow corner. The copy costs about 0.01 mW and the area of seven added devices and of the wider sources. Its transconductance at code 8 is 5.4% lower at typical and 5.5% lower at the slow-cold crossing (17.6 against 18.7 uA/V, and 16.1 against 17.0), which narrows band 4 from 13.6 to 12.8% over 0.2 to 0.8 V at typical and would move the gain table by about two thirds of a step. ITUNE at 0.5 V moves by 0.03% at typical and by 1.3% at the slow-cold crossing, where MF1 and MO keep only 0.17 V. Not landed, because the ring's loads and the buffers still move the ring by more than 1 %/V at typical and slow.

In a further copy, M2 was removed and the floor is drawn from the output mirror's diode by an npn copy of IB (npn13G2 with 37.7 um of rppd in its emitter), so it leaves through the cascoded MQ. MP and MQ were made 2.5 times as wide for the larger current. ITUNE at 0.5 V then moves by +0.4, +1.2 and -0.4% against the product at typical, slow and fast, and with VCC by 0.11, 0.05, 0.17 and 0.30 uA/V at typical, slow, fast and the slow-cold crossing. With the other changes and the buffers on the regulated TOP the ring moves by -0.15, -0.11 and -0.23 %/V, and by -0.45 %/V at the slow-cold crossing (run threef). The floor no longer passes the RC filter on the floor mirror's gate, so its noise reaches ITUNE unfiltered, which the noise budget would have to take.

The figures come from the runs split, base, v2iw and threef at commit cb77fa7, and from scratch DC decks of the v2i alone with its VCC pins grouped (Supply sensitivity of the ring, Measurement).
