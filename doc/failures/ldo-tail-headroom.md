The first ldo had a 4u/1u sg13_hv_nmos input pair on a 2u/2u tail. In the ldo bench at the typical corner VREG took 1.3 us to reach 0.99 V, because the thick-oxide pair needed 0.88 V of gate drive at the 1 V input, which left the tail at 0.12 V and in triode, so the OTA slewed its 5 pF at half its current. The input pair is now 20u/1u and the tail mirror 40u/2u to 20u/2u, which keeps the tail saturated at 0.2 V and the IB pin at 0.82 V. The same bench then printed startup_ns = 519 at typical and 650 at the slow corner.
