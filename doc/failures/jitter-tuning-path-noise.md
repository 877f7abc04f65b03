# Integrated jitter and the tuning path's noise

At slow N = 29 the loop keeps band 7 at code 15, the top of the trim, and the noise budget gives 10.70 ps on the schematics and 10.32 ps on the extraction against 10 ps. Fed by the bias cell and the regulator, the budget's decks gave 12.51 ps on the extraction. A wider loop is out of reach at that code, so the noise itself must fall.

## Where it comes from

On the schematics at slow (model bench, commit 518d6af) the budget splits into the ring's floor 6.71 ps, the ring's low-frequency part 3.08 ps, the v2i 7.49 ps and R3 1.90 ps. A noise analysis of each device, weighted as the budget weights it, gave:

- v2i. About 90% of its part is thermal noise. The FVF feedback device MF1 and the output device MO (20u/1u at 14.7 µA, near weak inversion) give 18% each and reach ITUNE one to one. The PMOS output mirror MP and MQ gives 17%, the gate filters RF1 and RF2 10% (their corner is about 1.6 MHz, inside the band where the loop passes v2i noise), and M2, MS1 and the KD bias chain about 5% each. Half of the v2i's jitter power lies below 0.57 MHz.
- Ring, low-frequency part. R2 and Q1 of the IB reference and the four tail transistors give about 95%. The IB pin's noise reaches each tail with a gain of 9.7, and so does the bias cell's output noise in umber_pulse.
- Ring floor. The CML core's own loads (33%) and switching and latch pairs (40%).

## Attempts

Each ran in a scratch copy of the schematic netlists of commit 518d6af at slow N = 29, with the v2i's transconductance at every code kept within -2.7% to +2.0% of now (codes deck) and its output range at code 15 at 50.4 to 26.7 µA (51.2 to 26.7 µA now).

| Attempt | Change | rj_ps, ideal feeds | rj_ps, v2i fed by the bias cell |
|---|---|---|---|
| now | | 10.70 | 12.02 |
| 1 | MF1, MF2 and MO 10u/2u, rppd source resistors on MP and MQ, MQ 21u to restore the mirror ratio | 10.10 | 11.48 |
| 2 | attempt 1 with CF1 and CF2 four times larger, a new RC on the MK gates, MF1, MF2 and MO 10u/4u and C6 four times larger | 9.31 | 9.91 |
| 3 | attempt 2 with the ring's tails driven from a filtered emitter follower (about 10 pF to VSS, IB one VBE higher) and twice the tail emitter resistance | 8.65 | 9.28 |

In the right-hand column the ring still runs on ideal feeds, because the budget's ring deck fed by the bias cell finds no operating point at its frozen points on the schematics, with the present ring and with attempt 3's. Attempt 3's follower cuts the bias cell's current noise at the tails by about 9 times at 1 MHz (an .ac transfer), but its effect on the product's figure was not measured.

The whole model bench on the schematics at slow with attempts 2 and 3 gave rj_ps 8.36 (ring 6.11 and 0.98 ps, v2i 5.26 ps). Every N kept its band and code, the lock points rose by 30 to 40 mV, the bandwidth was 1.625 to 2.530 MHz with at least 65.0 degrees, and N = 28 locked at 9.67 µs against 10 µs. Nothing was run on the extraction or at the other corners.

## Status

Not landed. The v2i and the ring are drawn, and the change adds about 9,700 µm² of cap_cmim to the v2i and 6,700 µm² to the ring. A redraw should take attempt 3 whole, check the bias cell's output compliance with IB one VBE higher (0.90 to 1.73 V at slow), re-aim the gain table (the ratio of code 15 to code 0 moves by 4.8%) and rerun the product's five places. The ring floor of about 6.1 ps then leaves little room once the bias-fed ring and the extraction are counted, so the core's load resistance against its tail current and swing is the next lever. The rows stay pending (pll:spec:integrated_jitter, product:spec:integrated_jitter).
