The first lpf drove the half-size dummies beside the P3 switch from the opposite phase (the n dummy from P3B, the p dummy from P3). In the lpf bench at the typical corner, where P3 lags P3B by one kit inverter, VTUNE sat 39 mV below N3 and swung 13 mV at every P3 turn-off. With skew the dummies turned on while the main switch still conducted, so they absorbed nothing and their own charge went the same way as the late device's. Each dummy now follows its own main gate through a local kit inverter, which keeps the pair cancelling whatever the P3 to P3B skew. A scratch study of the R3 switch alone gave a reference-rate ripple of 0.1 to 0.43 mV over VTUNE 0.3 to 0.7 V with that drive, and the final lpf bench prints ripple_quiet_h1_uv = 436 at typical, 302 at slow and 593 at fast.
