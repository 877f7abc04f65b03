With the ring, v2i and buffers on their extraction, the slow corner puts N = 27 between bands 6 and 7 (2.583 and 2.836 GHz at v = 0.5 in the ring bench, −4.3% and +5.0% of 2.7 GHz). The model bench's band rule keeps band 7 with a residual of 6, while the logic's own counts in the lock run keep band 6, and the table then gives code 11 (15 in the run on the previous table). From VREG/2 the loop has to pull in to v of about 0.7 in band 6. In a copy of the lock deck that ran the whole 12 µs, VTUNE passed 0.68 at 7.9 µs, node 1 stayed near 0.82 to 0.87 V until 8.8 µs, and the three nodes settled within 2 mV of 0.669 V only by 11 µs, 5 µs after the release, so no lock was declared within the run.

Until then the bench stopped at the first lock run without lock, so the slow corner printed no bandwidth and no jitter. A run without lock now prints lock_seen = 0 and its own end as lock_us, the bench counts it in lock_missed and goes on, and the lock_time row fails on it (runs of `MODEL_JOBS=1 signoff sim signoff/pll.toml model --corner slow` on commits 2652bdd and 9422d04).

The cause is open. The filter rates of that lock run belong to the bench's band 7 at v = 0.31, and the table's code for band 6 at N = 27 was filled for the lock point that the ring bench predicts. A band search that breaks near-ties towards the band whose lock point lies nearer mid-rail, or a code raised by the residual's sign as well as its size, would be the places to look.
