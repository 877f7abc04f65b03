In lock at v = 0.7 the UP pulse of an early PFD draft ended 1.40 ns after the REF edge at typical, against the target of about 1.2 ns (pfd bench with the real filter and 100 fF on every pin, run at the typical corner outside the sign-off command). Its tr was 0.41 ns, and a still earlier draft with a dlygate4sd1 in the reset path gave 0.46 ns in a shorter deck. The cause was the reset path and the output inverters sharing Q with the window logic, which slowed both the clock-to-output and the reset-to-output edges. Now Q carries only the reset gate and the UPB or DNB inverter, while UP, DN and the delay line are driven from Q_N, and the reset is the a21oi_2 and the flip-flops' own reset with no added cell. The pfd bench then gives tr = 0.39 ns and an end of 1.24 ns at typical, 0.29 ns and 0.91 ns at fast, and 0.54 ns and 1.74 ns at slow. The slow figure still misses the 1.2 ns target, because about 0.5 ns of it is clock-to-output latency into the 100 fF pin load, and dfrbp_2 flip-flops or inv_8 outputs gained less than 50 ps in a scratch deck, so the gap to P2 is left to the loop's pulse_gap row.

Those ends were taken with the in-lock cases at the overlap formula's skew. With the cases at the lock skew that the pfd bench now measures (see the note on the lock skew), the activity ends 1.67 ns after REF at typical, 2.19 ns at slow and 1.27 ns at fast (`signoff sim signoff/pll.toml pfd --corner CORNER` on commit 917dd59), because DIV lags REF by 0.95, 1.17 and 0.75 ns in lock at v = 0.7. The pulse generator bench still judges its gaps against 1.2 ns, so this stays on the pending list.
