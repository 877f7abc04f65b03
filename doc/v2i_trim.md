# Gain trim in the v2i

The loop gain is trimmed in the v2i in sixteen steps of about 1.08 (GAIN<3:0>), and R1 in the filter is fixed. The v2i turns VTUNE into the ring's ITUNE as

ITUNE = I_floor + I_d − (VTUNE − VREG/2) / (n R_bridge(code)),

where I_floor (27 uA) and I_d (19 uA at 25 C) do not depend on the code, and n (about 1.27) is the body effect of the input devices.

## Ports

| Port | Direction | Function |
|---|---|---|
| VTUNE | in | tuning voltage, part of C2 (56 to 61 fF over the codes and corners) |
| GAIN3 to GAIN0 | in | gain code, VDD levels, code 0 the lowest gain |
| IB | in | 50 uA bias |
| ITUNE | out | tuning current into the ring |
| VREG | in | regulator output, halved inside for the reference input (3.3 uA) |
| VCC, VDD, VSS | supply | VDD only biases the pull-ups of the code decoding |

## Circuit

Each input PMOS (MI1 on VTUNE, MI2 on VREG/2) runs at a fixed 8 uA set by an NMOS sink on its drain. An NMOS from its source to ground (MF1, MF2), driven from that drain, takes whatever the 27 uA source current (MS1, MS2) leaves, so each source node follows its gate. The two source nodes are joined by the bridge, a string of rppd segments, and the bridge current (VTUNE − VREG/2)/(n R_bridge) moves between MF1 and MF2. MF1's current is copied (MO) and mirrored onto ITUNE (MP, MQ) beside the floor current (M2). The input devices are thus outside the gain: a plain degenerated pair kept about 16 kOhm of its own in series with the bridge (doc/failures/v2i-degenerated-pair-gain.md).

The bridge has sixteen segments on each side of its middle. Switch k (MW1 to MW15) joins the two taps k segments out from the middle, so it shorts everything inside it, and code k leaves segments k+1 to 16 on each side. Switch k is closed when every GAIN bit that is set in k is high, which is true for code k and for no lower code, so the outermost closed switch is always the one of the code. The decoding is a stack of one to four hv NMOS on the GAIN pins under a weak hv PMOS pull-up to VCC, whose gate sits on VDD. The switches carry only the difference current, none at VTUNE = VREG/2, so neither their resistance nor their leakage moves the centre current.

The reference input takes VREG/2 from two 150 kOhm rppd and 1.5 pF (VREG is a new port). The band search counts with VTUNE preset to VREG/2, so the pair is balanced there for any VREG within its 3%, and the ring's frequency at the search point does not depend on the code. With VREF instead, a 3% VREG error would leave 15 mV on the pair and move that frequency by up to 0.8% over the codes.

## Bias and temperature

| Current | Source | 25 C | Role |
|---|---|---|---|
| I_floor | IB mirror (M2) | 27 uA | all of ITUNE with VTUNE high, so the ring's highest frequency at every code |
| source (MS1, MS2) | VBE/R of Q3 over R4 (M5 reference) | 27 uA each | falls when hot |
| input sink (MK1, MK2) | IB mirror (M7 reference) | 8 uA each | fixed |
| I_d | source less sink | 19 uA | centre current of the tuning branch, carries the compensation |

The ring's temperature compensation rides on I_d, so the centre current (46 uA at 25 C, typical) falls to 40 uA at 125 C as the old v2i's did, while the floor stays at 27 uA. Had the floor carried it, the cap would have dropped to about 21 uA when hot and the slow corner's saturated frequency would have risen by about 6% (estimate from the ring's slope of 1%/uA), past the 5% by which the divider is tested above it. The subtraction of the fixed sink steepens the VBE/R slope to the 50% that the ring needs over −40 to 125 C. Both gate lines of the mirrors are filtered by about 120 kOhm of rhigh and 1 pF (1.3 MHz). The corner is set by start-up, because the mirrors must settle within the 160-cycle wait before the band search. The start-up itself was not simulated.

## Codes

| Code | R_bridge (kOhm) | gm at typical (uA/V) | kappa at v = 0.5, typical | slow | fast |
|---|---|---|---|---|---|
| 0 | 39.3 | 20.0 | 0.232 | 0.168 | 0.289 |
| 1 | 35.6 | 21.6 | 0.250 | 0.181 | 0.312 |
| 2 | 32.7 | 23.4 | 0.271 | 0.196 | 0.337 |
| 3 | 30.1 | 25.2 | 0.292 | 0.212 | 0.364 |
| 4 | 27.6 | 27.3 | 0.316 | 0.230 | 0.393 |
| 5 | 25.5 | 29.5 | 0.341 | 0.249 | 0.424 |
| 6 | 23.4 | 31.8 | 0.369 | 0.269 | 0.458 |
| 7 | 21.6 | 34.4 | 0.399 | 0.291 | 0.494 |
| 8 | 19.8 | 37.2 | 0.431 | 0.314 | 0.534 |
| 9 | 18.4 | 40.2 | 0.466 | 0.340 | 0.577 |
| 10 | 16.9 | 43.4 | 0.503 | 0.367 | 0.624 |
| 11 | 15.6 | 46.9 | 0.544 | 0.396 | 0.674 |
| 12 | 14.3 | 50.7 | 0.588 | 0.427 | 0.730 |
| 13 | 13.3 | 54.8 | 0.635 | 0.462 | 0.788 |
| 14 | 12.2 | 59.2 | 0.686 | 0.498 | 0.854 |
| 15 | 11.4 | 64.0 | 0.742 | 0.538 | 0.923 |

R_bridge is the bridge left in at each code, the switch included, as simulated. The segment lengths were set from the measured gain of each code at typical, so that each step is 1.0806, which gives a span of exactly 3.2 (a span of 3.2 and steps of at most 1.08 cannot both hold, since 1.08^15 = 3.17). The old v2i gave 55.6 uA/V at typical, 46.7 at slow and 63.5 at fast, so code 15 reaches 1.15, 1.18 and 1.17 times that, and code 0 0.36, 0.37 and 0.37 times.

## Measured

The v2i bench loads the v2i with the ring and its buffers at the band that the loop keeps at each corner (3 at typical, 6 at slow, 0 at fast). Kappa comes from ITUNE and the ring's own slope: the bench sweeps every code in DC, times the ring at five points of code 8, fits ln f against ITUNE with a quadratic and multiplies its slope by the slope of ITUNE. A direct check at code 15 (ring timed at VTUNE = 0.45 and 0.55 V) agrees within 0.2% at typical, 0.1% at slow and 0.5% at fast.

Runs of commit 1c94206, `tclsh tools/bench.tcl v2i CORNER build/run/v2i-CORNER`:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| kappa span at v = 0.5 (code 15 over code 0) | 3.201 | 3.206 | 3.195 |
| largest step at v = 0.5 | 1.0809 | 1.0827 | 1.0826 |
| span, largest step at v = 0.3 | 3.160, 1.086 | 2.779, 1.088 | 3.164, 1.086 |
| span, largest step at v = 0.7 | 3.210, 1.084 | 2.028, 1.084 | 3.203, 1.085 |
| ITUNE spread at v = 0.5 over the codes | below 0.0001 uA | below 0.0001 uA | 0.0001 uA |
| ring frequency change at v = 0.5 over the codes | 0% (codes 0, 8, 15 timed alike to 6 digits) | 0% | 0.0001% |
| drift −40 to 125 C, codes 0, 8 and 15 | +0.92% at each | −5.87% at each | +5.53% at each |
| saturation voltage, codes 0 to 15 | 0.95 for codes 0 to 8, 0.76 at code 15 | 0.95 to 0.68 | 0.95 to 0.82 |
| ITUNE at VTUNE = 1 V, code 15 | 26.9 uA | 26.7 uA | 26.9 uA |
| saturated frequency, band 7 | 4.699 GHz | 3.536 GHz | 5.998 GHz |
| input capacitance, codes 0, 8, 15 | 56, 57, 59 fF | 57, 59, 61 fF | 56, 57, 58 fF |
| phase of ITUNE at 2 MHz, codes 0, 8, 15 | +1.1, −1.0, +0.4 deg | +0.5, −2.2, −0.9 deg | +1.2, −0.6, +0.8 deg |
| analysis time | 251 s | 265 s | 273 s |

The saturation voltage is where ITUNE comes within 5% of its 0 to 1 V span of its value at 1 V, so 0.95 means that the code does not reach the floor below 1 V. The saturated frequencies equal the old v2i's (4.70, 3.53 and 6.00 GHz), because the floor is the old one.

## Filter

R1 is now one fixed rppd from each switch to node 1 (RU for UP, RD for DN, 110 kOhm each), and the GAIN pins have left the filter. The segments and bypass switches of the old trim are gone, with the SW node between them. C1 is 80 fF of cap_cmim, which with the resistor ends, switches and wire on node 1 makes about 0.1 pF. R1 was set from the lpf bench's VTUNE step per ns of UP pulse: the old filter gave 7.54 mV/ns at code 0, and the v2i's geometric mid code (7.5) has 0.643 times the old transconductance, so 1/1.8 of the old code-0 loop gain needs 6.51 mV/ns.

Runs at typical of `tclsh tools/bench.tcl lpf typical build/run/lpf-typical`: at commit 0c1822e, at the same commit with RU and RD shortened to 105.6 um in a copy of the netlist, and at bcfe3f3 for the old filter and v2i:

| Figure | R1 = 110 kOhm | R1 = 55 kOhm | Old filter, code 0 |
|---|---|---|---|
| VTUNE step per ns of UP (mV) | 6.40 | 12.84 | 7.54 |
| in-lock skew at VTUNE = 0.3 and 0.7 V (ns) | 1.87, 1.58 | 0.97, 0.87 | |
| charge back on node 1 after the overlap at 0.3 and 0.7 V (fC) | +1.92, −1.48 | +0.66, −0.63 | |
| VTUNE drift with the overlap alone (uV a period) | +1.7 | −17.4 | −45.4 |
| reference-rate ripple with the overlap (uV) | 466 | 172 | 158 |
| VREG current (uA) | 4.1 | 4.0 | 0.7 |

The skew is the lengthening of UP (at 0.7 V) or DN (at 0.3 V) that holds node 1 still with the overlap in every period, from two runs that start every node at v. The charge back is the change of node 1 between the end of the overlap and P2, taken on 0.1 pF. The VREG current includes the v2i's 3.3 uA divider.

At slow and fast the same bench at commit 0c1822e (`tclsh tools/bench.tcl lpf CORNER build/run/lpf-CORNER`) gives 4.72 and 8.39 mV per ns of UP, and in-lock skews of 1.93 and 1.70 ns at slow and 1.64 and 1.47 ns at fast (VTUNE = 0.3 and 0.7 V).

At 110 kOhm the skew exceeds every lock window W but the longest (doc/failures/lpf-fixed-r1-skew.md). A 55 kOhm R1 halves it but doubles the loop gain, so it needs the v2i's codes at about half the transconductance (0.18 to 0.58 times the old), which would also double the v2i's linear range at the top codes.

## Open points

- The top codes saturate below v = 0.85: at 0.76 at typical and 0.68 at slow for code 15. The current between the centre and the floor, I_d, bounds the linear range to I_d n R_bridge, and I_d is 11.4 uA at slow and 125 C against 19 uA at 25 C. At slow the top codes lose kappa at v = 0.3 and 0.7 (0.48 and 0.33 against 0.54 at code 15). A wider range needs either a lower floor (a higher saturated frequency than the divider is tested for) or less gain at the top codes.
- The drift is the same at every code, as intended, but it is 2% or less only at some bands. The ring's own drift changes with the band, by about 1.5% a band: at band 4 a scratch run of the same v2i gave −0.47% at typical, −2.67% at slow and +2.01% at fast, and the old v2i at the bench's bands gave +0.35% (typical, band 3), −5.25% (slow, band 6) and +3.30% (fast, band 0). The compensation is one current for all bands, so a drift of 2% at every band needs a band-dependent term. In addition, the VBE/R source scales with the rppd corner, so I_d and its swing are 13% lower at slow and 16% higher at fast than at typical, which widens the spread between the corners by about 1% each way (doc/failures/v2i-compensation-corner.md).
- The centre current moves with the rppd corner for the same reason (43.4 uA at slow and 49.0 uA at fast, 25 C, against 46.0), which moves the band frequencies at v = 0.5 by −2.6% at slow and +3.6% at fast relative to the old v2i and narrows the ring's corner spread. The band tables of the logic and model change with it.
- The fast corner's span is 3.195, and the largest steps are 1.081 to 1.083, against 1.08.
- The bench costs about 4.5 minutes of CPU a corner, most of it in 17 ring transients. The switch network alone adds about 40% to each transient.
