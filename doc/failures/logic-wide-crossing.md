ctrl took WIDE from its port straight into the REF-domain counters of lock detection. In lock WIDE is quiet, but outside lock the UP and DN activity that sets it runs free of REF. The PFD retimes WIDE on the falling edge of REF, but that flop samples the free-running activity and can resolve late, and the logic bench and the model drive WIDE from the phase error at any time. A counter flop could therefore go metastable on it. The constraints hid the hazard, because they timed WIDE as a REF-synchronous input 0.5 to 3.0 ns after REF. Outside lock WIDE has no fixed relation to REF, and even in lock the pfd bench put WIDE 5.666 ns after REF (crossing run at passives_fast_mos_slow).

WIDE now passes a two-flop synchroniser before the quiet count and the count of WIDE cycles, and the constraints bound it to 2.0 ns from the port into that synchroniser, with no hold check. Both counts trail the PFD by two REF cycles. In `make logic` on commit a48e642 every first lock came at the same time as on commit d949b9b (5.10 to 7.11 us, 4.92 us with the band forced, 8.34 us when REF stopped in the search), and lock dropped on WIDE 20 ns later (7.71 against 7.69 us in drift_after_lock and drift_past_reach, 7.07 against 7.05 us in div_stall), with failures = 1 (drift_after_lock) as before.

The model reads the same ctrl. `signoff sim signoff/pll.toml model --corner typical` gave lock_us of 5.74 us at N = 25 on commit 9d09593 against 5.10 us on commit d949b9b. The first 64-cycle count (at 5.19 us in the run) came before the synchronised quiet count reached 32 cycles, so lock waited for the next count. N = 24 and 26 to 29 locked at the same times as before (7.11, 5.74, 7.11, 6.47 and 7.11 us), and lock_time stays met at 7.11 us. Slow and fast were not run.
