# Loop gain over temperature and the P3 gate

Within one (N, band) cell the same gain code gives 2.2 times the bandwidth at slow_cold on the extraction as at slow on the schematics (N = 25, band 5, code 10: 3.573 against 1.633 MHz). The window is 1.5 to 3 MHz, so no code holds both, and slow_cold N = 25 and 28 stay above 3 MHz.

## Cause

Each factor of the slow_cold case was replaced in turn by the slow case's and the bench's per-period loop evaluated again (filter decks refitted from the model bench runs of commit 518d6af):

| Factor taken from the other place | Bandwidth ratio it carries |
|---|---|
| P3 shares a32 and a33 (0.380 at 125 C, 0.229 at -40 C) | 1.8 to 1.9 |
| κ (0.1989 against 0.2578 1/V) | 1.26 to 1.33 |
| R1 charge rates | about 1.05 |
| P2 shares (0.489 against 0.327) | 0.92 |
| lock point, PFD step, reset overlap, pulse widths | about 1.00 |

A P2 kick on VTUNE decays into C3 by a32 each period, so the proportional gain goes roughly as a22/a32. The P3 transmission gate (NMOS 6 µm, PMOS 8 µm, gates at 0 and 1.14 V) passes VTUNE near 0.6 V. At ss and -40 C the thresholds are higher and neither device has overdrive there. A DC check at 0.6 V gave 6.07 kΩ at slow_cold against 1.32 kΩ at slow and 0.78 kΩ at typical, while R3 (rppd 1 by 14 µm) moved from 4.10 to 3.99 kΩ. The P2 gate has the same dead zone (42.2 against 7.7 kΩ). Of κ's 1.3 times, the v2i's transconductance carries 1.07 and the ring's tuning per µA with the bias cell's current the rest.

## Attempts

All ran in scratch copies, with the gain table of commit df1b129 unchanged. The lpf is not drawn.

| Attempt | Change | Spread at (25, 5, 10) | Other results |
|---|---|---|---|
| 1 | P3 gate four times wider with inv_4 drivers for its dummies, R3 rppd 1 by 17.3 µm | 1.45 (1.313 and 1.902 MHz) | loop gain at slow 20% lower; slow_cold N = 29 (band 6, code 14) phase margin 55.3 to 37.2 deg |
| 2 | attempt 1 with R3 as rppd 1 by 6.3 µm in series with rsil 0.5 by 252 µm (+3100 ppm/K) | 1.11 (1.708 and 1.902 MHz) | whole model bench: slow sch 1.708 to 2.906 MHz, rj_ps 10.41; typical, fast and fast_hot_low ext 1.779 to 2.304 MHz with 55.3 to 61.2 deg; slow_cold ext 1.889 to 2.405 MHz except N = 29 at 3.461 MHz and 33.8 deg, lock 10.95 µs |
| 3 | the v2i's bridge segments 65% rhigh (w = 2 µm) by value, with attempt 1's lpf | 1.02 (1.347 and 1.376 MHz) | 18% less transconductance at every code, so every cell needs about two codes more and slow N = 29 is already at code 15; no whole bench run |
| 4 | the P3 gate replaced by one sg13_hv_nmos 4/0.45 µm whose gate swings to VCC through a cross-coupled HV level shifter, with an HV dummy and buffered P3 and P3B inputs; R3, C3 and P2 as before | 0.99 with the filter's P3 transfer read 1.2 ns after R3ON falls (see below) | 532 Ω at 0.6 V at slow_cold and 1.04 kΩ at slow; 18 fF less on VTUNE; slow_cold ext 1.779 to 2.896 MHz with 63.0 to 65.9 deg, lock 12.23 µs at N = 29; slow sch 1.798 to 3.226 MHz with 62.4 to 67.7 deg, rj_ps 9.69 |

With attempt 2 the per-code figures at N = 25, band 5 give codes 9 to 14 inside the window at both places with at least 58 deg. Widening the pulse generator's P3 drivers three times on top of it gave 1.07 at N = 25, but slow_cold N = 29 still had 40.9 deg. The P3 share at N = 29 (P3 0.65 ns wide, VTUNE 0.675 V) falls with the wider gate for a reason not yet found. Its DC resistance is lower. Attempt 4 showed one cause that may reach attempts 1 and 2 as well: the model bench reads the P3 transfer 0.3 ns after R3ON falls, and a gate that turns off later is read before its transfer ends. Its switch turns on and off about 0.83 ns after R3ON's edges. Read that way, attempt 4 gave 3.63 to 5.45 MHz at slow_cold and 19.1 to 39.8 deg at slow. Read at 1.2 ns (a scratch edit of the bench) it gave the figures in the table, with codes 9 to 14 inside the window at both places at N = 25, band 5, and codes 13 to 15 at slow_cold N = 29, band 6. The present lpf moved by under 1% with the later reading (3.572 to 3.551 MHz at slow_cold N = 25).

## Status

Not landed. Attempt 2 loses phase margin at slow_cold N = 29 and 5 to 8 deg everywhere else (the wider gate's capacitance on VTUNE). Attempt 4 needs a VCC pin on the lpf and in every deck that places it, a model bench that reads the P3 transfer after the switch has turned off, a check of the reference spur (VTUNE peaks at about 6 mV during P3 against 3 mV), and an operating point for the lpf's own slow_cold decks, which found none without initial conditions. Its slow N = 29 case reaches 3.23 MHz at code 15, so the gain table must be aimed again, and slow_cold N = 29 still locks at 12.23 µs. A redesign should take attempt 4's switch for P3, and likewise for P2 (an HV 2 µm switch measured 1.05 kΩ at 0.6 V cold against 43.9 kΩ, not run in the loop), then give the resistor-dominated P3 path a small positive temperature coefficient against κ, take the added VTUNE capacitance out of C2, study the N = 29 P3 share in waveforms, and aim the gain table again from all eight places. Rows product:spec:bandwidth and product:spec:lock_time stay pending.
