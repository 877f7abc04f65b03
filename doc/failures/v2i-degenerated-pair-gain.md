The first trimmed v2i was a PMOS pair with its tail at the middle of a switched rppd bridge between the two sources. Its gain at the top code came out at 43 uS against 64 uS, with the bridge set for 12 kOhm at code 15, because about 16 kOhm of the pair's own source resistance and of the body effect (the wells sit on VCC to keep the input saturated down to VTUNE = 0) stayed in series with the bridge (scratch DC deck with the ring as load, typical: 15.6 uS at code 0 and 43.1 uS at code 15, a span of 2.76). Input devices three times wider gave only 45.3 uS, since the 18 uA per side holds the pair in moderate inversion, and the tail cannot grow without lowering the floor that caps the ring. That series part moves with the pair current and with temperature, so the top steps would have moved with the corner as well. Each input now runs at a fixed 8 uA into a sink, and an NMOS from its source to ground takes the rest of the source current, so the source follows the gate and the bridge alone sets the gain. Only the body effect remains (the source moves 1/1.27 of the gate), and it is the same at every code. The bench then gives a span of 3.20 at typical with every step between 1.080 and 1.081.
