# Control logic

ctrl (rtl/ctrl.sv) is clocked by REF and reset by rst_n, with a two-flop reset synchroniser. It holds the start-up sequencer, the band search, the gain choice, lock detection with its REF watchdog, and the register block. The filter preset is asserted from reset, so VTUNE sits at VREG/2 before the sequence starts.

## Sequence

Setting enable turns on bias and regulator and starts a wait of 160 REF cycles, in which the preset settles. The band search follows. The kept band and its gain code are then set, the preset is released and the PFD is enabled. Clearing enable returns to idle at once (preset asserted, PFD and bias off, error cleared).

| Step | REF cycles |
|---|---|
| wait for bias, regulator and preset | 160 |
| search windows 1 and 2 (bands 4, then 2 or 6) | 8 + 64 each |
| search window 3 (an odd band) | 8 + 128 |
| window 4 (band 0, or a recount of the kept band), when needed | 8 + 128 |
| lock detection after the PFD is enabled | at least 64 |

The 8 cycles before each window let the ring settle on its new band and the DIV count pass the synchroniser.

## Band search

A 10-bit counter clocked by DIV is passed to the REF domain in Gray code through two flip-flops, so a sample taken while it changes is off by one count at most. Each window takes the difference of two samples. A count above the target (64 or 128) steps to a slower band, that is a lower code. The search keeps the band whose count, scaled to 128 cycles, is nearest 128, and a 128-cycle count wins a tie.

Three decisions reach seven bands. A fourth window counts band 0 when the third window counted band 1 and found it fast. Otherwise, when the kept band was counted only in a 64-cycle window, the fourth window recounts it for 128 cycles. The residual r = |C - 128| is therefore always the kept band's own 128-cycle count. When r exceeds 16 counts (12.5% of frequency) error is raised, and the loop stays open with the preset asserted until enable is cleared or N or the band register is written.

With the band override set the search is skipped, and the forced band gets one 128-cycle window for its residual.

The benches that must predict the kept band (the model and loop benches) take it from tools/band_rule.tcl, which runs the same windows, doubling, tie rule and recount on the band frequencies at VREG/2. It takes each window's count as the nearest whole number, while the logic's count may be one off by the phase of DIV. tests/logic/band_rule_test.tcl (`make test`) checks the rule on written cases, on the recorded ring tables at slow N = 24 and fast N = 25, and against ctrl in Icarus on twelve band tables whose counts do not depend on that phase. One path keeps band 2 with no 128-cycle count of it (doc/failures/logic-band-two-count.md).

## Gain code

The four-bit code goes to the v2i (GAIN<3:0>), whose transconductance grows by about 1.08 a code from code 0. It is read from the (N, band) table of models/gain_table.csv, which tools/gain_rom.tcl turns into rtl/gain_table.svh (`make rtl/gain_table.svh`). Each entry holds the code and the two raise limits, and the generator refuses a code above 15. The code is raised by one at r >= raise1 and by two at r >= raise2, saturating at 15. Until the first choice, and for an (N, band) pair outside the table, the code is 8, the middle of the range. The gain override replaces the output code at once and needs no restart. Note that the v2i holds the ring's frequency at VREG/2 for every code but not elsewhere, so a code forced in lock steps the ring's frequency by the change of slope times the lock point's distance from VREG/2.

## Lock

Lock is declared after 32 consecutive REF cycles without WIDE and a 64-cycle DIV count of 63 to 65. Four consecutive cycles with WIDE, or a 64-cycle count outside 63 to 65, drop lock and restart the sequence from the preset. The codes are not searched again while locked.

WIDE is counted only after a two-flop synchroniser in the REF domain. Outside lock the UP and DN activity behind it runs free of REF, so it can change close to the sampling edge. Both the quiet count and the count of WIDE cycles therefore trail the PFD by two REF cycles.

REF toggles a flag every second cycle, and the DIV domain watches it, so a DIV clock down to half of REF still sees every change. After 8 DIV cycles with no change the DIV domain drops the lock output at once and holds a missing-REF flag. When REF returns during the search or in the closed loop, the REF domain sees the flag and restarts the sequence, so a window that REF missed is never used. The flag clears once the REF domain is back in its wait. The DIV domain learns that the REF domain has left its wait from a flop in the REF domain, not from the decode of the state register, which can glitch while several state bits change.

## Registers

The port is synchronous to REF: reg_write with reg_address and reg_write_data writes on the rising edge, and reg_read_data follows reg_address without a clock. Bits not listed read 0.

| Address | Bits | Field | Reset | Access | Notes |
|---|---|---|---|---|---|
| 0 | 0 | enable | 0 | read/write | starts the sequence; 0 returns to idle |
| 0 | 2:1 | WIN | 1 | read/write | lock-window code to the PFD, applied at once |
| 1 | 4:0 | N | 24 | read/write | 24 to 29; another value is refused, N and the loop are left alone and refused is set; an accepted write restarts the sequence |
| 2 | 2:0 | forced band | 4 | read/write | used when the band override is set |
| 2 | 7 | band override | 0 | read/write | a write restarts the sequence |
| 3 | 3:0 | forced gain | 8 | read/write | used when the gain override is set |
| 3 | 7 | gain override | 0 | read/write | applied at once |
| 4 | 0 | lock | 0 | read only | writes ignored |
| 4 | 1 | error | 0 | read only | writes ignored |
| 4 | 2 | refused | 0 | read only | set by a refused N, cleared by the next accepted N |
| 5 | 2:0 | band | 4 | read only | band code driven to the ring |
| 5 | 7:4 | gain | 8 | read only | gain code driven to the v2i |
| 6 | 7:0 | residual | -128 | read only | kept band's 128-cycle count minus 128, two's complement, saturating at 127 |
| 7 | | | 0 | none | writes ignored |

WIN resets to code 1, because the lock runs of the model and of this bench use code 1, and a read-modify-write that sets enable then keeps it. Every code must hold a settled loop without WIDE (the pfd bench checks all four), and code 0 has the shortest window.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | REF |
| rst_n | in | asynchronous reset, active low |
| div | in | DIV from the divider |
| wide | in | PFD lock-window flag |
| reg_write, reg_address<2:0>, reg_write_data<7:0> | in | register writes |
| reg_read_data<7:0> | out | register read-back |
| bias_enable | out | EN of bias and regulator |
| preset | out | filter preset |
| pfd_enable | out | PFDEN |
| band<2:0> | out | B2..B0 |
| gain<3:0> | out | GAIN3..GAIN0 of the v2i |
| window<1:0> | out | WIN1, WIN0 |
| modulus<3:0> | out | P3..P0 = N - 16 |
| lock, error | out | status |

## Verification

`make logic` runs benches/logic.tcl, which is also the logic command bench of the sign-off configuration. It first runs the Icarus reset test (benches/logic_reset.sv), which samples every output and every register in reset and after its release and prints reset_unknown. It also compares them with their reset values and prints reset_mismatches, and the bench stops when that is not 0. It then runs ctrl through d_cosim in ngspice around a behavioural loop (benches/logic_bench.sp) and prints failures, the number of cases that missed. The loop model holds the ring bench's band table at the corner of each case (frequency at VTUNE 0.2, 0.5 and 0.8 V), a divider set by the modulus pins, an averaged PFD whose phase error gives WIDE against the window of the WIN code, and a filter in which C3 integrates Vx/R1 and R3eff carries the proportional path, with the preset pulling C3 to VREG/2. The gain code acts as the v2i does: it scales the slope of the band table about VREG/2 by 0.3126 × 1.0806^code, so the frequency at VREG/2 is the same at every code while the lock point moves with the code. The band tables are taken with the v2i at code 15, so code 0 has 1.0806^-15 = 0.3126 of their transconductance, and 1.0806 is the v2i's measured step at typical (Gain trim in the v2i, Codes). R1 is 42 kOhm, the value of RU and RD drawn as rppd 0.5 by 74 um. The bench holds that size beside the value and stops when xschem/lpf.sch draws R1 at another size, so a new R1 must bring its value into benches/logic.tcl. The PFD window of each corner is the pfd bench's (1.468 and 1.655 ns at WIN codes 0 and 3 at typical, 2.103 and 2.360 ns at slow, 1.079 and 1.214 ns at fast), with codes 1 and 2 placed evenly between them, so WIN code 1 is 1.53 ns at typical. The script checks each case against the band table and the gain table, not against ctrl's own choices.

Every disturbance after lock (REF stopped, DIV stalled, a drift) starts at 11 us. A lock within the 10 us limit has then settled for 0.5 us, where its lock point is taken, before the disturbance moves VTUNE. A lock that comes later than that is reported as a miss with no lock point.

A listed miss is a case that asks more than the design must give. It runs, is checked and is printed with its outcome, but it is counted in listed_misses and not in failures. No case is listed at present (see Drift in lock). A listed case that passes is printed as such and is not an error.

The band tables are the figures that the ring bench printed at each corner, kept in tests/cases/ring_figures.txt with the run that gave them. tools/logic_bands.tcl turns them into benches/logic_bands.tcl (`make benches/logic_bands.tcl`), and tests/logic/logic_bands_test.tcl checks that it refuses a missing, repeated, garbled or non-rising figure.

| Case | Corner, N | What is checked |
|---|---|---|
| lock_n24, lock_n29 | typical, 24 and 29 | lock within 10 us of enable, lock point 0.25 to 0.75 V, nearest band, count and gain code |
| gain_typical_n29, gain_slow_n27 | typical 29, slow 27 | gain code against the table for the kept band's own 128-cycle count |
| lock_slow_n27 | slow, 27 | as lock_n24 |
| band_zero_window | fast, 24 | band 0 reached by the fourth window |
| vco_start_fast | typical, 26 | VTUNE at VREG at power-up; preset settles before the search |
| no_band | typical, 29, ring at 0.55 of its table | error set, no lock, preset held, PFD off, VTUNE at VREG/2 |
| drift_after_lock | typical, 26 | ring 5% faster within 1 us after lock: lock held, codes kept, VTUNE follows |
| drift_after_lock_slow | typical, 26 | the same with 4% within 4 us |
| drift_past_reach | typical, 26 | ring 15% faster within 1 us after lock: lock dropped with DIV leading past the window, sequence restarted, relock on the nearest band of the drifted ring with its own count and gain |
| ref_stop | typical, 26 | REF stopped for 1 us: lock dropped within 150 ns, restart, relock with its lock point 0.25 to 0.75 V |
| ref_stop_in_search | typical, 26 | REF stopped for 0.3 us in the second search window: restart, then lock on the nearest band with its own count and gain |
| div_stall | typical, 26 | divider stalled for 0.5 us: lock dropped, preset asserted, relock with its lock point 0.25 to 0.75 V |
| n_rewritten | typical, 29 then 24 | lock dropped, modulus 8, relock with the band and gain for N = 24 |
| refused_n | typical, 29 | N = 31 refused, refused flag set, modulus and lock kept |
| band_override | typical, 29, band 5 | band 5 kept and locked, gain from the table for band 5 |
| gain_override | typical, 29, gain 10 | gain pins and read-back at 10 (GAIN3 set), lock kept |
| window_0 to window_3 | typical, 29 | WIN pins follow each code, lock held |

## Drift in lock

The loop follows a ring whose frequency drifts at a fractional rate a (per second) with a phase error that grows towards a·fREF/ωn² cycles, where ωn² = Kv·Icp/(N·C3). A ramp of a microsecond or so ends before the error settles, so the rate that the loop holds is found by simulation.

`LOGIC_DRIFT_SWEEP=1 tclsh benches/logic.tcl` runs the 5% drift of drift_after_lock over ramps of 0.25 to 2 us at typical, N = 26 (band 4, gain code 13, or 11 with the 31 kOhm table), and prints the peak phase error while locked, with no failures figure. It was run on commit 94653e5 (111 s), and on a copy of that tree with R1 of 31 kOhm (rppd 0.5 by 54 um) and the gain table filled for it (113 s):

| 5% ramp over | Rate | R1 42 kOhm | R1 31 kOhm |
|---|---|---|---|
| 0.25 us | 20 %/us | 2.10 ns, dropped | 2.03 ns, dropped |
| 0.33 us | 15 %/us | 1.93 ns, dropped | 1.85 ns, dropped |
| 0.5 us | 10 %/us | 1.74 ns, dropped | 1.68 ns, dropped |
| 0.75 us | 6.7 %/us | 1.59 ns, dropped | 1.42 ns, held |
| 1.0 us | 5.0 %/us | 1.35 ns, held | 1.17 ns, held |
| 1.5 us | 3.3 %/us | 0.99 ns, held | 0.86 ns, held |
| 2.0 us | 2.5 %/us | 0.78 ns, held | 0.68 ns, held |

The peak of a dropped ramp is the error when lock was dropped. WIN code 1 is 1.53 ns at typical, so both loops hold 5%/us (drift_after_lock) and drop lock at 10%/us. The drift that the loop must hold in use is far slower, because the compensated ring moves by 3% or less over the whole range from -40 to 125 C, which a die crosses in milliseconds at the least. drift_past_reach drives the ring 15% faster within 1 us, more than twice the fastest rate that either loop holds, and checks that lock is dropped with DIV leading, the sequence restarts and the loop relocks on the nearest band of the drifted ring.

## Physical flow

flow/run.tcl takes ctrl through the kit's stock OpenROAD flow for ihp-sg13g2 under $FLOW_HOME, from synthesis with the built-in slang reader to the routed, filled and extracted database and its GDS. The RTL, the constraints and the flow settings are copied into the run's own folder (build/flow for `make flow`), and nothing is written under $FLOW_HOME. The flow runs on two threads. The flow's own `make lvs` fails as installed on this kit, so it is not run, and the routed netlist is not compared with the layout.

| Setting | Value |
|---|---|
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired and timed together |
| core utilisation, placement density | 55%, 0.6 |
| hold margin of the repair | 50 ps |
| clock tree | at most 8 sinks a cluster, buffers every 100 um |
| routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| fill | fill cells only, no decap cells |

The constraints are in flow/ctrl.sdc.

| Constraint | Value |
|---|---|
| REF (clk) | 10 ns |
| DIV (div) | 3.8 ns, the divider's highest output at N = 24 with the ring saturated (6.3 GHz) |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| inputs (register port) | 0.5 to 3.0 ns after REF, driven by sg13g2_buf_4 |
| outputs | 0 to 2.0 ns before REF, 20 fF each |
| rst_n | false path, released through the synchronisers |
| wide | 2.0 ns at most without clock latency into its two-flop synchroniser, no hold check |
| REF to DIV and DIV to REF | 3.8 ns at most without clock latency, no hold check |

The crossing bound holds the Gray-coded count's bits within one DIV period of each other. It also covers the lock output and the status read-back, which see the DIV domain's missing-REF flag without a register.

The flow bench (benches/flow.tcl, `make flow`) runs the flow and then its own OpenROAD session (flow/report.tcl) on the final database with the flow's extracted parasitics, the SDC and the slow and fast Liberty. setup_slack_ns and hold_slack_ns are the worst of the two corners. violations adds the router's DRC violations (its report, checked against the route step's metric), the nets that check_antennas flags, and the max slew, capacitance and fanout violators. The power estimate is taken at typical with both clocks at 100 MHz, as in lock, and the tool's default switching activity. tests/flow/flow_figures_test.tcl checks that the report reader refuses a missing, repeated, garbled or non-numeric figure and a router report that it cannot read or that disagrees with the metric.

`make flow` on commit 067bedf (four-bit gain code, WIN reset to code 1) gave these figures in 149 s of flow wall time on two threads (151 s for the target, with 218 s of user and 7 s of system CPU). `signoff sim signoff/pll.toml flow` on the same commit gave the same figures.

| Figure | Value |
|---|---|
| setup slack, slow and fast | 0.720 and 1.363 ns |
| hold slack, slow and fast | 0.147 and 0.067 ns |
| routing DRC, antenna, slew, capacitance and fanout violations | 0 |
| die, core | 224.8 x 224.8 um (50,526 um2), 189.1 x 185.2 um (35,029 um2) |
| cells (without fill), their area | 1,380, 21,287 um2 |
| power at typical, 100 MHz | 1.91 mW |

On commit 7bf5fbb, with the three-bit code, `FLOW_THREADS=1 make flow` had given setup slacks of 0.692 and 1.356 ns, hold slacks of 0.204 and 0.057 ns, 1,331 cells of 21,040 um2 and 1.76 mW. The four-bit code alone (commit f99b123, `make flow`) gave 0.556 and 1.308 ns of setup slack and 0.128 and 0.065 ns of hold slack on the same worst paths, so the change in slack comes from placement rather than from the wider code.

The worst setup path is the DIV domain's missing-REF flag through the status read-back to reg_read_data[0], held by the crossing bound. The worst hold paths are the second stages of the synchronisers at fast. In report_power at typical on the database of commit 7bf5fbb, 58% of the estimate was sequential power, from the 184 flip-flops, and 36% was the clock tree. The estimate is well above the 0.5 mW that the power budget of the umber-pulse architecture (Budgets) gives the logic.

## Results

`make logic` on commit 2779163, with the band tables from the ring bench on the compensated v2i (tests/cases/ring_figures.txt), printed reset_unknown = 0 and failures = 1: 22 cases in 218 s, and 221 s wall with 181 s of user and 38 s of system CPU for the whole target. Lock came 5.10 to 7.11 us after enable (typical N = 24, 26 and 29, slow N = 27, fast N = 24), 4.92 us with the band forced, and 8.34 us when REF stopped in the search. The searches kept band 4 at typical N = 29 (residual -5, gain 0), band 2 at typical N = 24 (-3, gain 0), band 3 at typical N = 26 (-2, gain 0), band 6 at slow N = 27 (+4, gain 2) and band 0 at fast N = 24 (0, gain 0), each the nearest band of its table. drift_after_lock failed (see Drift in lock). In drift_past_reach lock was dropped at 7.69 us and came back at 13.42 us on band 3 with a residual of +4.

`make logic` on commit a48e642, with WIDE synchronised and the activity flag registered, printed reset_unknown = 0 and failures = 1 (drift_after_lock): 22 cases in 298 s, and 301 s wall with 210 s of user and 50 s of system CPU for the whole target. Every first lock came at the same time as on commit d949b9b, and every restart that WIDE caused came 20 ns (two REF cycles) later: lock dropped at 7.71 instead of 7.69 us in drift_after_lock and drift_past_reach and at 7.07 instead of 7.05 us in div_stall, and the relocks moved by the same 20 ns (13.44 us in drift_past_reach). In the model bench at typical (`signoff sim signoff/pll.toml model --corner typical` on commit 9d09593) lock at N = 25 came one 64-cycle count later than on commit d949b9b (5.74 against 5.10 us), and the other N were unchanged.

`signoff sim signoff/pll.toml logic --corner typical` on commit 0f0dd3a read reset_unknown = 0 and failures = 1 (logic_reset met, logic_bench missed) in 242 s wall, 191 s of user and 37 s of system CPU.

With the band-search fault of tests/faults applied to a copy of commit ae2c13b, `tclsh benches/logic.tcl` printed failures = 12, against 1 on the clean copy. The faults check of `signoff run` was not run on this commit.

Since drift_after_lock became a listed miss, `make logic` prints reset_unknown = 0, listed_misses = 1 (drift_after_lock, lock lost during the drift) and failures = 0: 22 cases in 164 s. Lock came 5.10 to 7.11 us after enable, 4.92 us with the band forced and 8.34 us when REF stopped in the search. With tests/faults/band_search_inverted.patch applied to a copy of the same tree, `tclsh benches/logic.tcl` printed failures = 11 and listed_misses = 1 (22 cases in 158 s). Both runs were made on the tree of commit 48f4883. The faults check of `signoff run` was not run.

With the four-bit gain code and the trimmed v2i in the bench's loop, `make logic` on commit 067bedf printed reset_unknown = 0, reset_mismatches = 0, listed_misses = 1 (drift_after_lock) and failures = 7: 22 cases in 114 s, and 116 s wall with 91 s of user and 16 s of system CPU for the whole target. `signoff sim signoff/pll.toml logic` on the same commit read the same figures (logic_reset met, logic_bench missed). models/gain_table.csv still held the codes of the old R1 trim (0 to 4), which on the v2i are its lowest gains (0.18 to 0.25 of the band tables' transconductance), so the loop locks far from VREG/2 and slowly:

- lock_n29 and n_rewritten at 0.83 V (typical, N = 29, band 4, code 0), and n_rewritten found no lock at N = 24 before the run ended
- lock_slow_n27 at 0.18 V (slow, N = 27, band 6, code 2)
- drift_past_reach relocked at 0.20 V
- band_override at 0.08 V (band 5 forced at typical, N = 29)
- drift_after_lock_slow lost lock during its 1%/us ramp at code 0
- gain_override lost lock when code 10 was forced, because the ring's frequency at 0.83 V steps with the slope

The band, residual and code checks passed in every case that locked. On a copy of the same tree with a scratch table whose codes c became 2c + 8 (up to 15), and the table reader of the copy widened to sixteen codes, `tclsh benches/logic.tcl` printed failures = 1 and listed_misses = 1 (22 cases in 112 s). The one failure is band_override, which locked at 0.16 V at code 8: a band forced one step above the nearest needs the lock point to take up about 6% of frequency, which the v2i's lower codes cannot do within 0.25 to 0.75 V. With tests/faults/band_search_inverted.patch applied to copies of the tree, `tclsh benches/logic.tcl` printed failures = 14 against 7 with the table of the branch, and 12 against 1 with the scratch table. The faults check of `signoff run` was not run.


With the band tables of the extracted ring, v2i and buffers, the v2i's code-0 share of 0.3126, R1 of 42 kOhm, the disturbances after lock at 11 us and drift_past_reach at 15% within 1 us, `make logic` on commit f3e396e printed reset_unknown = 0, reset_mismatches = 0, listed_misses = 0 and failures = 0: 22 cases in 181 s, and 183 s wall with 150 s of user and 25 s of system CPU for the whole target. Lock came 5.74 to 7.11 us after enable (typical N = 24, 26 and 29, slow N = 27, fast N = 24), 4.28 us with the band forced and 9.71 us when REF stopped in the search. At typical N = 26 the search kept band 4 (residual -4, gain 13) and the loop locked at 0.60 V. ref_stop and div_stall dropped lock at 11.12 and 11.07 us and relocked at 18.49 and 17.53 us, both at 0.60 V. In drift_past_reach lock was dropped at 11.31 us and came back at 16.40 us on band 3 with a residual of +3, at 0.43 V.

With tests/faults/band_search_inverted.patch applied to a copy of commit 7ab84a7, `tclsh benches/logic.tcl` printed failures = 14 and listed_misses = 0 (22 cases in 161 s). The faults check of `signoff run` was not run.
