Design review findings
======================

The plan was reviewed before any circuit work by reviewers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases through
it and recomputed its budgets, and they reported faults only where they could show a
failing case. A second review of the plan added cases C1 to C3, a review of the first
transistor-level landing added V1 to V10, and a review of the plan as changed for V1 to V3
added A1 to A4. The table keeps each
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
       Logic bench cases vco_start_fast, ref_stop and ref_stop_in_search pass.
       drift_after_lock (5% in 1 us) loses lock and is a listed miss, while the same
       drift over 4 us keeps lock.
   * - R2
     - The continuous bandwidth formula put the closed-loop bandwidth at 2.2 MHz, while
       a per-period model of the switched filter gives 1.36 MHz nominal and 1.1 to
       1.45 MHz at the low-gain end. The spread was budgeted against a window of 2
       instead of 1.81.
     - Serious
     - Bandwidth is the closed-loop -3 dB point with the loop delay. The budget uses a
       per-period filter model, the nominal is centred at 2.1 MHz and the spread is
       held to 1.81.
     - Model bench (bandwidth and phase margin for each N and corner, per-period model
       with the loop delay). Bandwidth is met at slow only, because the R1 trim range is
       too low (pending). The model_agreement row needs the loop bench in CI.
   * - R3
     - With 6% band steps the centres span only 1.42, so N = 29 at the slow corner
       locked at v = 0.75 to 0.83 and N = 24 at the fast corner at v = 0.27.
     - Serious
     - Each band tunes 30% or more, the centres span 1.6 with steps of at most 9%, the
       lock point is held to v = 0.3 to 0.7, and a 3-bit R1 trim set from N and the
       residual count removes most of the Vx spread.
     - ring bench (frequency of every band at VTUNE 0.2, 0.5 and 0.8 V, band rows).
       The model bench prints the lock point and gain code for each N at each corner.
   * - R4
     - From the VREG/2 preset the 40-cycle transistor run was still about 5 ns off at
       cycles 30 to 40, and even 1 mV off the lock voltage left 7.6 ps of settling TIE.
     - Serious
     - The loop bench finds the lock voltage to 0.3 mV by an open-loop transistor search
       (secant on the DIV period) and starts every filter node there by .ic before the
       50 ps step.
     - loop bench (start frequency error, lock, det_jitter and transistor_correction
       rows). The bench is built; it is not yet in the sign-off configuration, because
       no whole run on the current netlists is recorded and one corner costs 80 to 100
       minutes.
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
     - mmd bench 5% above the saturated ring frequency of each corner (rows
       mmd_count_29_fmax and mmd_count_24_fmax), and logic bench case div_stall. Still
       open at the hot fast-passives, slow-MOS crossing (see V4).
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
     - Model bench (lock point, residual and gain code for each N at each corner).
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
     - The ring bench at the typical process with .temp set to -40 C and 125 C moved band
       4 at VTUNE = 0.5 V by -11% before the v2i was compensated. The ring_drift row now
       holds the drift to 3% at every corner (-0.74, -1.82 and +0.18%). The row that
       selects band and gain at each end and checks the other needs the model's
       temperature runs and is not built (pending: temperature_row).
   * - C2
     - A band search of three windows with a decision after each measures at most 7 of
       the 8 bands, so an end band is never counted. At the fast corner with N = 24 the
       search keeps band 1 and locks at v = 0.25, outside 0.3 to 0.7, or flags a false
       error.
     - Serious
     - A fourth window measures the remaining end band when the search ends next to it
       (0.64 us more, within the lock-time budget). The logic bench checks fast with
       N = 24 and slow with N = 29.
     - Logic bench case band_zero_window (fast, N = 24: band 0 reached by the fourth
       window) passes.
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
   * - V1
     - Kappa spans 1.74 over the bands that a search keeps (0.43 at slow, band 7,
       N = 29, against 0.75 at fast, band 0, N = 24), so with the other factors the loop
       gain spreads about 2.2 against the 1.81 that 1.5 to 3 MHz allows. The loop bench
       hid it with a gain code chosen by hand for each corner.
     - Serious
     - The gain code comes from a table indexed by N and the kept band, raised for the
       kept band's residual count. The logic, the model and the loop bench read the same
       table (models/gain_table.csv), and the loop bench picks its band by measuring
       every band at VTUNE = VREG/2 as the search does.
     - Model bench (bandwidth and phase margin for N = 24 to 29 at every corner with the
       table's codes) and the logic bench (gain_typical_n29, gain_slow_n27). The table
       gives code 0 to most pairs and the model still misses 1.5 to 3 MHz at typical
       and fast, because the R1 trim range is too low (pending). The loop bench takes its
       codes from the same table, but it has not finished a whole run on these netlists.
   * - V2
     - The ring loses 11% of frequency from -40 to 125 C at a fixed code. Calibrated
       cold at slow, N = 29, the hot loop needs v of about 0.74, Vx falls from 0.48 to
       0.26 V and the bandwidth drops to about 1.1 MHz.
     - Serious
     - Temperature compensation of the ring's tuning current, and a row that selects band
       and gain at one temperature end and checks the other.
     - Ring compensated by a v2i reference that follows a divided diode voltage. Row
       ring_drift: -0.74, -1.82 and +0.18% at typical, slow and fast. The row that
       calibrates at one end and checks the other is not built (pending).
   * - V3
     - The R3 rows measured the bench's own stimulus (a fixed 0.69 ns P3 into a VTUNE
       forced through 10 ohm), while the pulse generator gives 0.83 to 0.85 ns at N = 24
       and R3 C2 of about 1.1 ns makes R3 act about 1.35 times larger in the loop.
     - Serious
     - R3 is measured with P3 from the pulse generator driven by the divider's stage
       outputs, and VTUNE loaded by C2 and the v2i with no source on it.
     - reff bench at every corner (rows r3_on_time and r3_multiplication) and
       tests/test_reff.py, which fail on a halved conduction time, a swapped probe and
       flipped current signs.
   * - V4
     - The ring reaches 4.70 GHz (typical) and 6.00 GHz (fast) with the v2i saturated,
       but the divider was checked at 4.3 and 5.0 GHz. A band override, a wrong band or N
       rewritten while running gets there.
     - Serious
     - The mmd bench clocks the divider 5% above the saturated ring frequency of each
       corner (4.93, 3.71 and 6.3 GHz at typical, slow and fast).
     - mmd bench, rows mmd_count_29_fmax and mmd_count_24_fmax at every corner. Still
       open at two crossings of make crossings (doc/crossings.md): with fast passives and
       slow MOS at 125 C the divider counts 28 for 29 at 4.454 GHz, and with slow devices
       and passives at -40 C at 4.487 GHz, each 5% above the ring's saturation there
       (pending). It divides at the fast-hot and slow-passives, fast-MOS crossings.
   * - V5
     - The whole-IP operating point failed at the third search voltage at typical: the
       bench's probe picked one operating-point path per corner at the first voltage, and
       that path failed later.
     - Serious
     - Every whole-IP deck that fails its operating point is run again along the next
       of six paths (four .nodeset variants with and without the first Newton pass and
       with stepping, and two that hold the hinted nodes by .ic), starting from the path
       that worked last. The search is now one whole-IP run whose transient ngspice
       pauses, moves the held VTUNE and resumes, so its operating point is solved once.
     - loop bench in CI at every corner, which prints the CPU time of each run
       (CI run of commit edab5c0: every whole-IP operating point converged at the three corners, search in 2 levels and 554 s at typical, 3 levels and 738 s at slow, 2 levels and 585 s at fast).
   * - V6
     - The pulse generator bench judged its gaps against an assumed PFD activity end of
       1.2 ns (1.74 ns measured at slow), and the pfd bench placed the in-lock skew by
       the overlap formula, 640 ps off the measured lock skew.
     - Minor
     - A pfd bench that measures the lock skew, and a pulse generator bench with a
       transistor PFD in lock in the same deck, were built and run at typical.
     - Open. The measured lock skew at v = 0.7 (0.943 ns, typical) is longer than WIN
       code 0's window (0.867 ns), so the PFD must be mended before those benches join
       the sign-off configuration (pending: pfd_lock_skew, pfd_activity_slow).
   * - V7
     - Figures with no run behind them (an earlier timing, a minutes estimate, a scratch
       count, saturation frequencies in a comment, credits to runs outside CI) and two
       inexact pending reasons.
     - Minor
     - Each figure names a run that a make target repeats, or is removed. The pending
       reasons say exactly what is missing.
     - The README and datasheet name a run for each figure, the mmd bench comment names
       the ring bench's f_sat_ghz, and the pending reasons for model and crossings say
       what is missing.
   * - V8
     - .ci/run installed tcl8.6 while tclsh comes from the package tcl, and installed no
       Python, while Debian's own Python refuses pip.
     - Minor
     - .ci/run installs tcl, python3 and python3-venv, and puts the project's Python
       packages in a venv that every later step finds first.
     - .ci/run on a fresh clone with an empty HOME.
   * - V9
     - The transistor correction was taken against the lock skew that a phase deck with
       sources for the divider estimated. At fast it gave -45.5% from a loop that
       corrects, because the estimate was 82 ps off (124 ps at slow).
     - Serious
     - Two short settling runs with C3 started 4 mV apart give, by interpolation to the
       C3 start of no drift, the lock skew and the filter voltages of lock. The settling
       run for the figures starts 50 ps off that skew, and two transistor runs start 50 ps
       either side of it from the same state. The correction is taken from the difference
       of their phase errors, in which the lock skew cancels, and each run's start error is
       printed against the lock skew that the pair gives. The offset between the pair's
       lock skew and the settling run's came from the fitted model: its DIV rose in 92 ps
       at slow against 492 ps on transistors, which the PFD's flop follows late, and its
       tuning slope came from search levels that had not settled after a VTUNE step (4.04
       against 1.33 GHz/V at slow). The model now gives DIV its own fitted edge time and
       is fitted to a whole-IP run started at the lock voltage, and the lock-state runs
       start where the fitted model runs at N x fref.
     - loop bench at the three corners outside CI on commit e20f007: start errors 58.7 and
       -41.4 ps at typical, 43.2 and -56.8 ps at slow, 54.3 and -45.2 ps at fast, all
       within 10 ps of 50; step error 4.30, 9.48 and 5.80%; correction 73.7, 71.2 and
       96.8% (the pair tests in tests/test_loop_figures.py check the figure code).
   * - V10
     - The loop bench assembled every deck as Tcl strings, so the deck that CI simulates
       existed in no file a reader could open.
     - Minor
     - Not done. The model bench runs plain decks (benches/model_*.sp) with .param
       lines, but the loop bench still writes its decks from Tcl.
     - Open.
   * - A1
     - With codes chosen at -40 C, N = 27 at slow loses a factor of 1.16 of loop gain at
       125 C against 1.13 of margin, and a drift of 6% puts the lock point at 0.84, where
       the in-lock UP pulse outlasts W.
     - Serious
     - Drift of 3% or less end to end at a fixed code, a temperature term of 1.08 in the
       loop-gain budget, and the temperature row of V2.
     - ring_drift row (3% or less end to end at every corner). The temperature row at
       the other end is not built (pending: temperature_row).
   * - A2
     - A kappa count from DIV cycles cannot resolve kappa to a trim step within the lock
       budget (two counts of about 257 cycles at slow, band 7).
     - Serious
     - The kappa count is dropped. The (N, band) table stands, filled by the model from
       every case where a pair can be chosen, and the model prints the loop-gain spread
       within each pair.
     - The logic counts no kappa. The model bench prints the spread within each pair,
       which is 1.000 because each pair is chosen by one corner case; temperature ends
       and crossings are not run yet (pending: ring_gain_spread).
   * - A3
     - The lock-time budget was short by its own counts, with no time for the preset to
       settle (about 0.45 us from 0 V).
     - Serious
     - The preset is asserted from reset and settles inside the 160-cycle start-up wait.
     - model bench, row lock_time: lock_us from enable with the preset asserted from
       reset and ctrl through d_cosim, around the banded Verilog-A oscillator and the
       fitted per-period filter (CI run of commit edab5c0: lock_us 5.1 to 7.11 at typical, 5.1 to 7.75 at slow, 5.74 to 7.11 at fast). The filter nodes start at VREG/2, so the preset
       settling from 0 V is not in a model run (pending: lock_run_window).
   * - A4
     - The residual came from the wrong band in 8 of 18 corner cases, because a kept
       band counted only in a 64-cycle window was never recounted (typical, N = 29: band 5
       at +6.9% predicted v of about 0.39 against 0.557).
     - Serious
     - The fourth 128-cycle window recounts the kept band whenever it does not count
       band 0, so the residual is always the kept band's own 128-cycle count.
     - logic bench cases gain_typical_n29 and gain_slow_n27, both passing.
