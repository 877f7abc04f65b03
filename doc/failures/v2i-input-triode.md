With the ring's ITUNE reference degenerated to hold the latch tails against VCC, the ITUNE pin sat near 1.0 V and the v2i input PMOS, with its well tied to its source, left saturation below VTUNE = 0.35 V. The v2i DC deck at typical then gave 57.2 uA at VTUNE = 0 and 56.6 uA at 0.2 V, so the ring lost most of its tuning at the bottom of the range. The input pair wells are now tied to VCC, and the raised threshold keeps the input device saturated down to VTUNE = 0 (the v2i bench now prints itune_v0_ua and itune_v20_ua 4 to 6 uA apart at every corner).
