At the crossing of fast passives with slow transistors (res and cap bcs, MOS ss, HBT wcs, VDD 1.14 V, VCC 2.375 V) and 125 C, the ring's fastest band reaches 4.19 GHz at VTUNE 0.8 V and 4.24 GHz with the v2i saturated. A divider deck at the same crossing, clocked through 50 Ohm after the supply ramp at N = 29, counted 29 at 4.0 GHz but 28 at 4.19, 4.24 and 4.45 GHz. At -40 C on the same crossing it counted 29 at 5.52 GHz, 5% above the ring's 5.26 GHz. Against the slow corner the fast passives raise the ring's saturated frequency from 3.53 to 4.24 GHz, while the divider's limit moves only from between 3.7 and 4.0 GHz (slow corner, 125 C) to between 4.0 and 4.19 GHz. With fast HBTs on the same crossing (HBT bcs, the rest unchanged) the divider counted 29 at 5.19 GHz at 125 C, and at -40 C it counted 29 at the ring's 5.95 GHz but 33 at 6.25 GHz. So the HBT speed sets the hot limit as much as the MOS in the modulus feedback, and which stage fails first has not been isolated. Limiting the v2i's saturated current cannot cover the hot case, because band 7 passes the limit at VTUNE 0.8 V already. It is not mended yet.
