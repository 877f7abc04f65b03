Run together with the ldo at the typical corner (scratch deck, bias feeding the ldo's IB and VREF), the first bias left VREG near 0 V for 1.2 us after EN. The start-up released as soon as NG passed the threshold of its 2u/0.45u sense device, which left the core in a weak state near 0.6 V on NG, and the sixteen 32u/2u output gates put about 5 pF on PG for that weak current to slew. The sense device is now a tenth of MN1, so it releases only once the core carries several uA, and the outputs are 16u/1u, which cuts the gate line to about 1.5 pF. The bias bench then gave VREF within 1% after startup_ns = 673 at typical and 868 at slow, with every output at its final current 500 ns after EN.
