When the logic bench took the ring bench's band tables on the extracted ring, v2i and buffers, with the v2i's code-0 share of 0.3126 and R1 of 42 kOhm, three cases failed. None was a fault in ctrl.

- ref_stop read a lock point of -0.026 V and div_stall one of 1.10 V. Typical N = 26 now locks at 6.55 us, and the lock point is taken 0.5 us after lock, so it was read at 7.05 us, after REF or DIV had stopped at 7 us and the PFD had started to pull VTUNE to a rail. The loop had locked at 0.60 V. Every disturbance after lock now starts at 11 us, later than any lock within the 10 us limit plus 0.5 us, and a lock that comes too close to its disturbance is a miss rather than a reading. Both cases also check the lock point of their relock (0.60 V in both).
- drift_past_reach found lock held. With the loop's real gain a 5% drift within 1 us stays within WIN code 1 (peak 1.35 ns against 1.53 ns at typical), so the case no longer drove the loop past its reach. It now drifts the ring 15% within 1 us, more than twice the fastest ramp that the drift sweep holds (6.7%/us with R1 of 31 kOhm). Lock is dropped at 11.31 us with DIV leading, and the loop relocks at 16.40 us on band 3, the nearest band of the drifted ring, at 0.43 V.

drift_after_lock passes for the same reason, so it is no longer a listed miss. `make logic` on commit f3e396e prints failures = 0 and listed_misses = 0.

On a copy of the same tree with R1 of 31 kOhm (rppd 0.5 by 54 um) and the gain table filled for it, every case passed except band_override. Band 5, forced at typical N = 29, is 5.4% slow at VREG/2 (residual -7), and the table's entry for that pair gives code 7, so the loop settled at 0.80 V. That table puts the lock point of a forced neighbour band outside 0.25 to 0.75 V at typical, which the bench reports as it should.
