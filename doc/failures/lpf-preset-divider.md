In the first lpf the VREG/2 divider was switched by a 0.5u p device at the top and a 0.5u n device at the bottom. In the lpf bench at the typical corner every preset node settled at 0.451 V instead of 0.5 V, because the p switch (its body on VDD, its gate 1 V below VREG) dropped 130 mV at 25 uA. The top switch is now 4u and the bottom one 1u, so they drop about the same. The same bench then printed preset_spread_mv = 1.8.
