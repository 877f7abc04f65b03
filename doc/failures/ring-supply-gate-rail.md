The ring's band switches are sg13_hv_nmos of 4 um whose gates the level shifters pull up to VCC, so a higher VCC lowers their on-resistance and lets the ring see more of each band capacitor. Stepped alone at band 4 and VTUNE 0.5 V, the pull-up supply moves the ring by -0.68, -1.46 and -0.26 %/V at typical, slow and fast (Supply sensitivity of the ring, Split).

In a scratch copy of the ring, each level shifter became an lv inverter on VREG (sg13_lv_pmos 0.5u/0.5u, sg13_lv_nmos 1u/0.13u), and every band switch an sg13_lv_nmos of 2u/0.13u. At a 1.0 V gate that switch has 213, 273 and 187 Ohm at typical, slow and fast, against 420, 637 and 304 Ohm for the hv switch at VCC. The drain of an off switch swings between -0.14 and +0.15 V at the slow-cold crossing, well inside the lv limits. The copy took the path out almost exactly:

| Corner | Product (%/V) | Gates on VREG (%/V) |
|---|---|---|
| typical | -3.00 | -2.33 |
| slow | -2.90 | -1.43 |
| fast | -3.14 | -2.94 |
| slow-cold crossing | -14.3 | -14.0 |

It costs no power and less area, but the smaller switch holds less capacitance when off. Band 4 at 0.5 V runs 3.0, 2.2 and 3.4% faster, band 0 moves by less than 0.7%, and the top of band 7 at 0.8 V rises by 7.3, 6.6 and 7.9% (4.427, 3.556 and 5.260 GHz), so the divider would have to divide that much more at the saturated end. The ring now follows VREG instead, by -14.4 %/V of VREG at typical against -9.8 for the product. Not landed, because the gate path is only a tenth to a half of the total, and no corner comes near 0.2 %/V with it alone.

The figures come from the runs split, base and gate at commit cb77fa7, and from a DC deck of the two switches alone (Supply sensitivity of the ring, Measurement).
