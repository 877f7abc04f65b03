The ring bench printed vce_max_v = 1.55 V at two crossings run outside CI (slow devices and passives at -40 C and 2.375 V, and slow passives with fast devices at -40 C and 2.625 V). The worst devices were the off transistors of the buffer pairs, whose collectors sat at VCC while their emitters followed the ring's output, which the ring's own drop resistor holds about 0.35 V below VCC, less a cold Vbe near 1.05 V. Each buffer now hangs its loads on a 110 Ohm drop resistor, so its outputs sit 0.15 V lower. The cmlbuf bench then printed vce_max_v = 1.26 V at the slow-cold crossing and 1.27 V at the fast corner, and the ring bench printed 1.37 V at the slow-cold crossing and at the fast corner.
