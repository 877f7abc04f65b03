Design review findings
======================

The plan was reviewed before any circuit work by reviewers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases through
it and recomputed its budgets, and they reported faults only where they could show a
failing case. A second review of the plan added cases C1 to C3. The table keeps each
finding with the fix we took and the bench or run that covers it. Where the part that
covers a finding is not built yet, the finding says so and stands on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lock detector sampled only UP at REF + W, so a VCO running fast (DIV
       leading) never set WIDE, and a stopped REF froze the REF-clocked logic with
       lock asserted.
     - Serious
     - WIDE is set when UP is still high at REF + W or DN is still high at DIV + W.
       Lock also needs a 64-cycle count within one of the target, loss of lock
       restarts the sequence, and a watchdog in the DIV domain drops lock when REF
       stops.
     - pfd bench (WIDE for both signs of phase error, DIV leading by most of a cycle).
       The logic cases "VCO starts fast", "VCO drifts fast after lock" and "REF stops"
       are not built yet.
   * - R2
     - The continuous bandwidth formula put the closed-loop bandwidth at 2.2 MHz, while
       a per-period model of the switched filter gives 1.36 MHz nominal and 1.1 to
       1.45 MHz at the low-gain end. The spread was budgeted against a window of 2
       instead of 1.81.
     - Serious
     - Bandwidth is the closed-loop -3 dB point with the loop delay. The budget uses a
       per-period filter model, the nominal is centred at 2.1 MHz and the spread is
       held to 1.81.
     - Model bench (bandwidth and phase margin for each N and corner) and the
       model_agreement row. Not built yet.
   * - R3
     - With 6% band steps the centres span only 1.42, so N = 29 at the slow corner
       locked at v = 0.75 to 0.83 and N = 24 at the fast corner at v = 0.27.
     - Serious
     - Each band tunes 30% or more, the centres span 1.6 with steps of at most 9%, the
       lock point is held to v = 0.3 to 0.7, and a 3-bit R1 trim set from N and the
       residual count removes most of the Vx spread.
     - ring bench (frequency of every band at VTUNE 0.2, 0.5 and 0.8 V, band rows).
       Lock point and gain code for each N are model bench figures, not built yet.
   * - R4
     - From the VREG/2 preset the 40-cycle transistor run was still about 5 ns off at
       cycles 30 to 40, and even 1 mV off the lock voltage left 7.6 ps of settling TIE.
     - Serious
     - The loop bench finds the lock voltage to 0.3 mV by an open-loop transistor search
       (secant on the DIV period) and starts every filter node there by .ic before the
       50 ps step.
     - loop bench (start frequency error, lock, det_jitter and transistor_correction
       rows). The bench is built; it is not yet in the sign-off configuration, because
       no whole run on the final netlists is recorded yet.
   * - R5
     - The 40-cycle transistor run had no measured CPU time and did not fit the 30-minute
       budget on paper.
     - Serious
     - A 10-cycle transistor run is timed first. If 40 cycles with the search do not fit
       in 30 minutes a corner, CI runs the settling run on the fitted model and ten
       transistor cycles started in lock.
     - Recorded timing of the 10-cycle run (README): 1817 s of CPU at typical, so the loop
       bench runs the two runs in CI and `make loop` keeps the 40-cycle transistor run.
   * - R6
     - The divider was checked below the highest frequency that the VCO can reach, and
       a divider that dropped edges drove the VCO further up and latched.
     - Serious
     - The v2i saturates above v = 0.85 and caps the ring. The divider must divide at
       that capped frequency at every corner and at the fast-passives, slow-MOS
       crossing. Loss of lock restarts from the preset, and after an error the loop
       stays open.
     - Still open. The mmd bench clocks the divider at 4.3, 3.6 and 5.0 GHz at typical,
       slow and fast (rows mmd_count_29_fmax and mmd_count_24_fmax), but the final ring
       reaches 4.70 and 6.00 GHz at typical and fast with the v2i saturated, so only the
       slow corner is covered. A scratch run at typical and 5.0 GHz counted 28 for 29, and
       the cell 3 to cell 2 feedback path (0.91 ns at slow) limits the chain. The crossing
       run and the logic case "divider stalls" are not built yet.
   * - R7
     - A reset delay near 150 ps is not reachable with the kit flip-flops.
     - Minor
     - tr, the PFD activity window and W are budgeted from the kit cells (tr about
       0.35 ns typical and 0.5 ns slow), with gaps to P2 kept above 1.5 ns.
     - pfd bench (tr at every corner), pulsegen bench (row pulse_gaps_open_loop at every
       corner), and the pulse_gap row of the loop bench once that bench is in CI.
   * - R8
     - The search's count resolution (one count in 128 cycles is 0.78%) can keep the
       farther band, moving the lock point by 0.1 V.
     - Minor
     - The gain code is taken from the residual count, and the lock point is held to
       v = 0.3 to 0.7.
     - Model bench (lock point and gain code for each N). Not built yet.
   * - R9
     - CML tails sit close to the npn13G2 collector-emitter rating (about 1.5 V at
       VCC = 2.625 V against about 1.6 V).
     - Minor
     - Tails are degenerated, and every CML bench prints its largest collector-emitter
       voltage.
     - ring, cmlbuf, div23_cml and mmd benches (vce_max_v), with rows div23_cml_vce and
       mmd_vce at every corner.
   * - C1
     - Band and gain are chosen at one temperature. Enabled at -40 C with the lock at
       v = 0.7, the ring slows as the chip heats to 125 C and v rises to about 0.76.
       UP then lasts about 1.6 ns at the slow corner, WIDE stays set, lock drops and the
       search restarts under a running PHY. Every row selects and measures at one
       temperature, so all of them pass.
     - Serious
     - Compensate the ring bias over temperature and budget the remaining drift in v and
       loop gain. A row selects band and gain at each temperature extreme and then
       checks lock and bandwidth at the other.
     - Still open and listed. The ring bench at the typical process with .temp set to
       -40 C and 125 C (run outside CI) moves band 4 at VTUNE = 0.5 V from 2.916 GHz to
       2.595 GHz, which is -11% or about -670 ppm/K, far more than the case assumed. Held
       in lock, that needs about 0.19 V more VTUNE at the measured Kv, so a loop locked
       at v = 0.7 when cold runs into the v2i saturation at v = 0.85 before it is hot.
       The fix needs a temperature-compensated ring bias, and the row needs the logic
       and the model.
   * - C2
     - A band search of three windows with a decision after each measures at most 7 of
       the 8 bands, so an end band is never counted. At the fast corner with N = 24 the
       search keeps band 1 and locks at v = 0.25, outside 0.3 to 0.7, or flags a false
       error.
     - Serious
     - A fourth window measures the remaining end band when the search ends next to it
       (0.64 us more, within the lock-time budget). The logic bench checks fast with
       N = 24 and slow with N = 29.
     - Not built yet (logic). Listed on the pending list.
   * - C3
     - WIDE tests UP at REF + W, but in steady lock above mid-rail UP lasts tr v/(1 - v)
       (0.82 ns typical and 1.17 ns slow at v = 0.7). A window of 0.5 ns flags WIDE every
       cycle from a settled loop, so lock is never declared.
     - Serious
     - W is a fixed base delay longer than the longest in-lock UP or DN pulse at each
       corner, plus the phase-error window selected by WIN1..WIN0.
     - pfd bench at every corner, rows pfd_wide_in_lock and pfd_wide_miss: every WIN code
       with the in-lock offsets of v = 0.3 and v = 0.7 leaves WIDE clear, and every code
       flags errors beyond its window, both signs and DIV leading by 8 ns. The shortest
       window is 0.25 to 0.35 ns longer than the longest in-lock pulse at each corner.
