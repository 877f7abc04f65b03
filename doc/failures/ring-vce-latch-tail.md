The ring bench at the typical corner printed vce_max_v = 1.51 V with a 50 Ohm drop resistor between VCC and the stage loads. The worst device was the latch tail at VTUNE = 1.0 V, where the v2i gives its floor current and the latch Vbe is small, so the latch emitters sit high. The drop resistor is now 100 Ohm, which lowers every collector and emitter in the ring by about 0.3 V. The ring bench now prints vce_max_v = 1.27 V at typical and 1.37 V at the fast corner.
