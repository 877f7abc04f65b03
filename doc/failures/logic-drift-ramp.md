drift_after_lock asks the loop to hold lock while the ring speeds up by 5% in 1 us after lock (typical, N = 26, band 3, gain code 0). The phase error passes the 1.42 ns window of WIN code 1 with DIV leading, WIDE stays set, and lock is dropped 0.69 us into the ramp and the sequence restarts. The logic does what it should. The loop follows a ramp of rate a with a steady error of a·fREF/ωn², about 2.4 ns for this ramp, and a loop that meets the 1.5 to 3 MHz bandwidth row cannot bring that under the windows of WIN codes 0 to 2. The drift sweep of the bench holds 5% in 1.5 us (3.3%/us, peak 1.37 ns), while the compensated ring drifts 3% or less over the whole temperature range. Not mended in the loop. The case stays in the bench as a listed miss, which runs and is printed but is not counted in failures. While it was counted, the bench could never report zero failures, so a planted fault in the band search went unseen. drift_past_reach checks the drop, the restart and the relock on the drifted ring.

The ramp's peak error above came from a bench loop with 0.18 of the band tables' transconductance at code 0 and R1 of 55 kOhm, both stale. With 0.3126 and 42 kOhm the same ramp peaks at 1.35 ns, within the 1.53 ns of WIN code 1 at typical, and drift_after_lock passes and is counted again (doc/failures/logic-disturbance-timing.md).
