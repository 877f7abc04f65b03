Design review findings
======================

The plan was reviewed before any circuit work by reviewers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases through
it and recomputed its budgets, and they reported faults only where they could show a
failing case. A second review of the plan added cases C1 to C3, a review of the first
transistor-level landing added V1 to V10, a review of the plan as changed for V1 to V3
added A1 to A4, a review of the second landing added W1 to W8, and a review of the plan as
changed for W1 and W2 added B1 to B10. The table keeps each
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
       drift_after_lock (5% in 1 us) keeps lock since the bench's v2i share and R1 were
       corrected (peak error 1.35 ns against the 1.53 ns window of WIN code 1).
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
       mmd_count_29_fmax and mmd_count_24_fmax), make crossings, and logic bench case
       div_stall.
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
     - mmd bench, rows mmd_count_29_fmax and mmd_count_24_fmax at every corner, and make
       crossings (doc/crossings.md), where the two crossings that counted 28 for 29 count
       right since the divider's modulus loop was shortened (W7).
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
     - Done. The PFD's windows were lengthened (W5), and the pulse generator bench takes
       its gaps against a transistor PFD in lock at each corner's own lock skew (least gap
       689, 565 and 772 ps at typical, slow and fast, commit 311e5a9 outside CI).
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
     - Every deck that the loop bench simulates is a plain file in benches/ (loop_bands.sp,
       loop_hint_ip.sp, loop_open.sp, loop_pair.sp, loop_settle.sp with loop_ip.spice, and
       loop_divider_state.sp) that reads its numbers from a loop_params.spice written into
       its run folder. The bench still writes one netlist, the IP without its divider, from
       spice/umber_pulse.spice, so that the two stay in step.
     - The loop bench at every corner.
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
   * - W1
     - The R1 trim of the filter acted through delay rather than gain: the charge on
       node 1 before P2 changed by only 1.15 from code 0 to 7, because the bypassed
       series segments held their charge past P2 behind a fixed 29 kOhm. Code 0 still
       gave 2.98 to 3.74 MHz at typical and 4.18 to 5.33 MHz at fast, 48.8 deg at fast.
     - Serious
     - R1 fixed at 42 kOhm (one rppd each for UP and DN) and the trim moved into the v2i
       as a sixteen-code switched bridge between two follower sources, around a fixed
       centre current, with the pair centred at VREG/2. The IP's GAIN3 to GAIN0 drive the
       v2i. The gain table picks, for each (N, band) and residual, the code that puts the
       per-period bandwidth nearest 2.5 MHz (above the window's centre, for the integrated
       jitter at slow), with the ring bench's slope (v2i code 15) scaled to each code by
       the v2i bench's transconductance ratio and calibrated pair by pair to the model
       bench. Met.
     - Model bench at the three corners on commit 4eac404
       (``MODEL_JOBS=1 tclsh tools/bench.tcl model CORNER build/run3/model-CORNER``), with
       the codes that the table gives: bandwidth 2.27 to 2.55 MHz and phase margin 64.6 to
       65.3 deg at typical (codes 11 to 13), 2.09 to 2.48 MHz and 64.5 to 66.2 deg at slow
       (codes 14 and 15), 2.43 to 2.61 MHz and 62.9 to 63.6 deg at fast (codes 8 to 12).
       With R1 at 55 kOhm (commit 5b659b5) slow took code 15 for every N at 1.65 to
       2.11 MHz. v2i bench at the three corners on commit 24f2000: kappa 0.116 to
       0.371 /V at typical, 0.081 to 0.268 at slow and 0.148 to 0.464 at fast at v = 0.5.
   * - W2
     - CI took 6326 s on 01c6e46 and 6658 s on bcfe3f3 against its 120 minutes. The loop
       bench's longest path was 52, 63 and 54 minutes of CPU at typical, slow and fast,
       31 to 40 of them in the search, fit, lock-state and alignment runs before the
       transistor pair, and signoff/ring.toml ran the whole ring bench on the extracted
       blocks for its one row.
     - Serious
     - No whole-IP search: the band decks run in two halves side by side, their slope
       decks give the tuning law, one open-loop whole-IP run is fitted and corrected by
       one step along the fitted slope, and the pair starts from that run's own operating
       point. Two short lock-state runs stay (see B5). The bench prints the CPU of every
       run as cpu_*_s and of its critical path as cpu_path_s. signoff/ring.toml runs band
       7 at VTUNE 0.8 V alone (benches/ring_top.sp). The loop and model benches are listed
       first in signoff/pll.toml.
     - loop bench outside CI, wired schematics with the held divider state (commits
       6963e7e to 8b5ac45): see the README for cpu_path_s at each corner and the time of
       the whole CI run. ``signoff run -j 1 signoff/ring.toml``: PASS in 84 s.
   * - W3
     - drift_after_lock (ring 5% faster within 1 us after lock) needs about 2.4 ns of
       steady phase error against lock windows of 1.25 to 1.77 ns, so the logic drops
       lock and relocks as it should. Counted as a failure, it kept logic_bench unmet and
       hid the band_search_inverted fault.
     - Serious
     - The case stays in and runs, and is printed as a listed miss (listed_misses) that
       logic.failures does not count. A listed case that passes is printed as such, and a
       listed case that did not run fails the bench.
     - ``make logic`` on commit 48f4883: failures 0, listed_misses 1, logic_bench met
       under ``signoff sim``. The band_search_inverted patch on a copy gives 11 failures.
       The 2.4 ns came from a stale v2i share (0.18) and R1 (55 kOhm) in the bench. With
       the share of the tables' code 15 and R1 of the filter the case peaks at 1.35 ns and
       keeps lock, so it left the listed misses (``make logic`` on commit f3e396e:
       failures 0, listed_misses 0; the patch gives 14 failures on a copy of 7ab84a7).
   * - W4
     - Integrated jitter of 10.62 ps at slow against 10 ps, with the ring's low-frequency
       noise taken as an upper bound (5.99 ps) and the v2i's noise (5.46 ps) as large as
       the ring's own.
     - Serious
     - The ring's low-frequency noise goes through the mean of each source's effective
       ISF (the ISF times the noise-modulating function, in the treatment of
       cyclostationary noise by Hajimiri and Lee), from kicks into PH0P and the noise of
       each output node and their cross density. The bound is still printed. The v2i's
       mirror-gate filter is not built yet.
     - model bench at slow (``make budget`` on commit 7630e7e): rj_ps 8.97 (ring 6.46
       near the carrier and 0.54 low-frequency, v2i 5.46, R3 2.73, R1 0.76, R2 0.74), and
       ``signoff sim`` on 549c145 judges integrated_jitter met at the loop's present
       bandwidth. tests/test_budget.py holds a case with a known answer.
   * - W5
     - WIN code 0's window (0.867 ns) was shorter than the in-lock skew at v = 0.7
       (0.943 ns, typical), so WIDE fired in lock; the pfd bench placed its in-lock cases
       by the overlap formula.
     - Serious
     - The delay line's base gained a dlygate4sd2 and a buf_1, and its steps became
       buf_1 cells. The pfd bench measures the lock skew at v = 0.3 and 0.7 at its corner
       (C1 held, DIV delay found by bisection) and runs the in-lock cases there for every
       WIN code. W is 1.47 to 1.66 ns at typical, 2.10 to 2.36 ns at slow and 1.08 to
       1.21 ns at fast. Codes 2 and 3 end 1 and 55 ps above the plan's 1.6 ns at typical,
       and no window that clears the slow in-lock pulse (1.70 ns) stays under 1.6 ns at
       slow.
     - pfd bench at the three corners on commit 917dd59 (least margin over the skew 132,
       391 and 45 ps), pfd_wide_in_lock, pfd_wide_miss and pfd_enable met.
   * - W6
     - The wired schematics give the same devices in another order, and with that order
       the divider's operating-point deck (clock held apart, gmin stepping) found no
       solution at typical and fast: the latch chain has many solutions, and gmin stepping
       picks one by the matrix order.
     - Serious
     - The divider alone counts from a supply ramp with no operating point solved
       (benches/loop_divider_state.sp), and every named divider node is held by .ic one
       clock pulse after a DIV rise while each whole-IP deck finds its operating point.
       The settling decks, whose plain Newton pass ran an npn13G2 into a NaN temperature
       at slow with the wired netlists, are run again straight from gmin stepping when
       their operating point fails. The wired schematics are back and tools/spice2sch.tcl
       is gone.
     - tests/loop/divider_order_test.tcl in ``make test`` (device lines of the divider's
       cells shuffled with three seeds, every node within 1 mV, and a copy with the held
       state emptied fails). The loop bench on the wired netlists at the three corners.
   * - W7
     - The divider counts 28 for 29 at the ring's saturated frequency plus 5% at two
       crossings (fast passives, slow MOS, 125 C, 4.454 GHz; slow and cold, 4.487 GHz).
     - Serious
     - The modulus loop from cell 3 back to cell 2 closed 877 ps after a falling cell 2
       output against a period of 898 ps, so cell 2's control latch missed MI2. A kit
       buffer now drives the MO3 pin, cml2cmos's comparator mirrors are one to one and
       cmos2cml's input inverter is three times wider, which closes the loop in 638 to
       737 ps. Met.
     - make crossings on commit bc1b1f4 (doc/crossings.md): the mmd bench counts 29 and
       24 at every corner and crossing at its capped clock plus 5%, and a probe deck
       counted N = 25 to 28 there. The pulse generator's least gap fell by about 0.1 ns
       (689, 565 and 772 ps at typical, slow and fast against 500).
   * - W8
     - The README's results came from five commits and runs.
     - Minor
     - ``make datasheet`` (tools/datasheet.tcl) writes the results table of the README and
       the datasheet from the reports of one ``signoff run`` of each configuration and the
       run record that .ci/run writes (build/ci/run.txt), and names that run.
     - tests/tools/datasheet_test.tcl in ``make test``; the README's table.
   * - B1
     - Eight binary-weighted codes over a span of 2.5 start with a step of 1.21.
     - Serious
     - Sixteen codes, each with its own bridge value: nested switches decoded so that the
       code's own switch is the outermost closed one. In the IP and every loop bench.
       Met at typical and fast, 1.085 at slow.
     - v2i bench at the three corners on commit 24f2000: largest step at v = 0.5 1.0807,
       1.0846 and 1.0807 at typical, slow and fast. Sixteen steps of 1.08 or less cannot
       reach 3.2 (1.08^15 = 3.17), so the two targets of the plan meet at 1.081.
   * - B2
     - Parallel R1 legs of several hundred kOhm hold 26 to 114 fF at their switch ends,
       which drains into node 1 after every reset overlap.
     - Serious
     - R1 is one rppd of 42 kOhm each for UP and DN, with no switches, and the v2i's
       transconductance was halved. At 110 kOhm the in-lock skew was 1.5 to 1.9 ns, longer
       than W at every code but the longest, and at 55 kOhm the in-lock UP pulse at fast
       was 60 ps longer than the shortest W (WIDE in lock at WIN codes 0 and 1). Met.
     - lpf bench at the three corners on commit e8a17aa
       (``tclsh tools/bench.tcl lpf CORNER build/run/lpf-CORNER``): in-lock skew 0.79,
       0.75 and 0.76 ns at v = 0.3 and 0.74, 0.75 and 0.74 ns at v = 0.7 at typical, slow
       and fast, charge back on node 1 of 0.13 to 0.30 fC; a copy of the pfd bench with the
       new filter left 226, 496 and 104 ps between the in-lock UP pulse and the shortest
       W.
   * - B3
     - By the measured run times the new path was 31 to 33 minutes of CPU, not 25.
     - Serious
     - The pair starts from the open-loop run's operating point, which took its CPU from
       1052 to 1339 s down to 410 to 470 s a run in the runs outside CI, and the band
       decks run in halves. The limit is 35 minutes a corner.
     - cpu_path_s at every corner (README, with the run that gave it).
   * - B4
     - A supply ramp from zero costs 6,000 to 15,600 s of CPU, because bias and reference
       take 0.5 to 0.9 us to start.
     - Serious
     - None needed: the paths that converged stay (partial hints held by .ic, .nodeset
       hints, each with and without the plain Newton pass), the pair holds the open-loop
       run's own operating point first, a transient that cannot start counts as a failed
       path, and the bench fails when every path fails.
     - The loop bench's log of operating-point paths (loop.summary) at every corner.
   * - B5
     - The settling run's 50 ps start rested on the fit's lock skew, which missed by 32
       to 74 ps; a 124 ps start at slow would give about 6.9 ps of TIE.
     - Serious
     - The settling run is judged against its own settled skew (the mean of its last ten
       periods) and run again, from its own end state and skew, while its start lies more
       than 10 ps from 50 ps, up to three runs. Taking the state from the settling run
       alone failed at typical (C3 settles over microseconds, and the second run drifted
       0.9 ps a period), so the two short lock-state runs stay before the pair.
     - settle_first_start_error_ps and settle_start_error_ps printed at every corner.
   * - B6
     - The v2i's pair was centred at a reference that follows 0.75 of a VBE, so the
       temperature compensation scaled with the gain code.
     - Serious
     - The v2i's pair is centred at VREG/2 and the compensation rides on the
       code-independent branch current, in the IP since commit e54377f. Its drift is the
       same at every code, but at the bands the loop keeps it is +0.92, -5.87 and +5.53%
       at typical, slow and fast, because the ring's own drift changes by about 1.5% a
       band. Met for the code, open for the band.
     - v2i bench at the three corners on commit 24f2000 (drift at codes 0, 8 and 15
       equal within 0.001%). Pending: temperature_row.
   * - B7
     - With kappa trimmed to about 0.29 /V a 3% drift moves the lock point 0.10 V and
       costs 1.22 to 1.25 of loop gain.
     - Serious
     - 2% of drift at every code and a temperature term of 1.16 in the budget. Open: the
       drift stays within 2.5% at band 4 but not at the bands the loop keeps (B6).
     - Ring bench at the three corners on commit 24f2000 (v2i code 15, band 4):
       ring_drift -0.19, -2.44 and +2.34% from -40 to 125 C. Pending: temperature_row.
   * - B8
     - A span of 2.5 does not reach fast, N = 26 and slow, N = 29 together.
     - Serious
     - Code 15 gives 0.58 to 0.59 times the first cut's transconductance and code 0 0.18
       to 0.19 times, and R1 of 42 kOhm gives 1.35 times the charge per ns of 55 kOhm.
       The model bench picks codes 8 to 12 at fast and 14 or 15 at slow, where code 15
       gives 2.48 MHz at N = 29, so the slow corner still sits at the top of the range.
       Met at typical and fast, at the top code at slow, a span of 3.14 at fast.
     - v2i bench at the three corners on commit 24f2000: kappa_span_v50 3.201, 3.294 and
       3.139 at typical, slow and fast.
   * - B9
     - At the trimmed 2.1 MHz the first cut's ring noise integrates to about 8.4 ps
       alone.
     - Serious
     - Not built yet. On the inputs of the slow budget run of commit 7630e7e the budget's
       bandwidth what-if gives 10.34 ps at 2.1 MHz (ring 7.69 near the carrier) and 11.21
       ps at 1.6 MHz, with the v2i's noise held. The ring's own noise must come down by
       about 0.5 dB at 2.1 MHz and 2.2 dB for the plan's 6 ps share. Open.
     - Model bench at slow on commit 4eac404 (2.48 MHz at N = 29, code 15): rj_ps 9.63
       against 10, an estimate. With R1 at 55 kOhm (commit 5b659b5, 2.02 MHz) it was
       10.66 ps (ring 7.05 near the carrier, v2i 7.66, R3 2.17), and at 2.27 MHz 10.02 ps,
       so the gain table aims at 2.5 MHz. Met with 4% of margin; the ring's own noise is
       still to come down.
   * - B10
     - The ring's highest frequency is set by the v2i's fixed current at every code, so
       the trim does not move the caps at which the divider miscounts at two crossings.
     - Serious
     - Mended in the divider (W7). At half the transconductance code 15 at VTUNE = VREG
       leaves ITUNE above the floor at typical and fast, so the highest frequency comes
       down to 4.56 and 5.53 GHz there (slow unchanged at 3.54 GHz).
     - make crossings on commit bc1b1f4; v2i bench on commit 2ccb07c.
   * - I23
     - At slow the extracted ring reached 2.896 GHz at band 7 with the bias cell and the
       product's loads.
     - Serious
     - Wire estimate 15 fF, fixed capacitors 2.395 um; bias cell, regulator and divider
       cell drawn: 3.113 GHz.
     - ring_top in signoff/ring.toml, every cell extracted.
   * - I24
     - slow_cold: model bench 3.08 to 4.08 MHz, 45.2 degrees at N = 28.
     - Minor
     - Gain table cells that crossings pick held within 1.6 to 2.9 MHz.
     - Model bench at the crossings on the schematics: 1.72 to 2.89 MHz, at least 57.4 degrees.
   * - I25
     - Product feeds: slow_cold 2.85 to 4.53 MHz, 49 degrees; fast_hot_low down to 1.47 MHz.
     - Serious
     - Gain table aimed per code from model runs in product conditions.
     - signoff/product.toml; slow_cold N = 25, 28, 29 and jitter pending.
   * - I26
     - Lock one or two counts under the counted residual: slow N = 27, code 11, put at 11.59 us.
     - Minor
     - Bench runs each such code; generator holds lock time.
     - Drift rows: 9.03 us, 1.570 MHz there; slow_cold pending.
