The first v2i copied IB into its PMOS mirror with an sg13_hv_nmos whose drain sat one PMOS gate voltage below VCC. In a v2i DC deck at the typical corner, ITUNE rose by 3% for a 0.25 V step of VCC, and the ring bench printed vcc_sens_pct_per_v = -8.1 at typical, mostly from that mirror. The NMOS copy is now a degenerated npn, and the mirror PMOS are 4 um long, which brought the ITUNE change down to 0.24% for the same step.
