At a fixed band and VTUNE the ring lost 11% of its frequency from -40 to 125 C (band 4, v = 0.5, typical process: 2.916 GHz cold and 2.595 GHz hot), and 10.6% with slow devices (2.380 to 2.127 GHz). The HBTs slow down and the rppd loads rise when hot, while ITUNE stayed flat within 1.5%, because the v2i took the reference of its pair from IB across an rppd resistor. A loop calibrated at one temperature end would then have locked about 0.2 V away at the other. The pair's reference REF now comes from an npn diode of eight emitters at about 6 uA, divided by two rppd resistors to 0.75 of its VBE. REF is 0.49 V at 25 C as before and falls by about 1 mV/K, so a fixed VTUNE steers less current into ITUNE when hot and the latch lets the ring run faster (ITUNE at v = 0.5 goes from 49.9 uA at -40 C to 40.7 uA at 125 C). The ring bench now prints drift_pct = -0.74 at typical, -1.82 at slow and +0.18 at fast, and the band frequencies at typical moved by 0.12% or less. The cost is range when hot: REF is 0.1 V lower at 125 C, so the v2i saturates earlier and band 7 at the slow corner tunes 27.7% over VTUNE 0.2 to 0.8 V instead of 29.5%.
