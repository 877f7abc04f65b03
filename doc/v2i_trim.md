# Gain trim in the v2i

The loop gain is trimmed in the v2i in sixteen steps of 1.0806 (GAIN<3:0>), and R1 in the filter is a fixed 27.6 kOhm rppd for UP and for DN. The v2i turns VTUNE into the ring's ITUNE as

ITUNE = I_floor + I_d − (VTUNE − VREG/2) / (n R_bridge(code)),

where I_floor (27 uA) and I_d (19 uA at 25 C) do not depend on the code, and n (about 1.27) is the body effect of the input devices. The v2i runs at half the transconductance of the first trimmed cut, whose R1 was 110 kOhm. The present R1 gives about 3.4 times that cut's charge per ns of UP, so the loop gain at each code is about 1.7 times that cut's.

## Ports

| Port | Direction | Function |
|---|---|---|
| VTUNE | in | tuning voltage, part of C2 (56 to 58 fF over the codes and corners) |
| GAIN3 to GAIN0 | in | gain code, VDD levels, code 0 the lowest gain |
| IB | in | 50 uA bias |
| ITUNE | out | tuning current into the ring |
| VREG | in | regulator output, halved inside for the reference input (3.3 uA) |
| VCC, VDD, VSS | supply | VDD only biases the pull-ups of the code decoding |

## Circuit

Each input PMOS (MI1 on VTUNE, MI2 on VREG/2) runs at a fixed 8 uA set by an NMOS sink on its drain. An NMOS from its source to ground (MF1, MF2), driven from that drain, takes whatever the 27 uA source current (MS1, MS2) leaves, so each source node follows its gate. The two source nodes are joined by the bridge, a string of rppd segments, and the bridge current (VTUNE − VREG/2)/(n R_bridge) moves between MF1 and MF2. MF1's current is copied (MO) and mirrored onto ITUNE (MP, MQ) beside the floor current (M2). The input devices are thus outside the gain. A plain degenerated pair kept about 16 kOhm of its own in series with the bridge, as the failure note on the degenerated pair's gain describes.

The bridge has sixteen segments on each side of its middle. Switch k (MW1 to MW15) joins the two taps k segments out from the middle, so it shorts everything inside it, and code k leaves segments k+1 to 16 on each side. Switch k is closed when every GAIN bit that is set in k is high, which is true for code k and for no lower code, so the outermost closed switch is always the one of the code. The decoding is a stack of one to four hv NMOS on the GAIN pins under a weak hv PMOS pull-up to VCC, whose gate sits on VDD. The switches carry only the difference current, none at VTUNE = VREG/2, so neither their resistance nor their leakage moves the centre current.

The reference input takes VREG/2 from two 150 kOhm rppd and 1.5 pF. The band search counts with VTUNE preset to VREG/2, so the pair is balanced there for any VREG within its 3%, and the ring's frequency at the search point does not depend on the code. With VREF instead, a 3% VREG error would leave 15 mV on the pair and move that frequency by up to 0.8% over the codes.

## Bias and temperature

| Current | Source | 25 C | Role |
|---|---|---|---|
| I_floor | IB mirror (M2) | 27 uA | the lower bound of ITUNE |
| source (MS1, MS2) | VBE/R of Q3 over R4 (M5 reference) | 27 uA each | falls when hot |
| input sink (MK1, MK2) | IB mirror (M7 reference) | 8 uA each | fixed |
| I_d | source less sink | 19 uA | centre current of the tuning branch, carries the compensation |

The ring's temperature compensation rides on I_d, so the centre current (46 uA at 25 C, typical) falls to 40 uA at 125 C, while the floor stays at 27 uA. Had the floor carried it, the cap would have dropped to about 21 uA when hot and the slow corner's saturated frequency would have risen by about 6% (estimate from the ring's slope of 1%/uA), past the 5% by which the divider is tested above it. The subtraction of the fixed sink steepens the VBE/R slope to the 50% that the ring needs over −40 to 125 C. Both gate lines of the mirrors are filtered by about 120 kOhm of rhigh and 1 pF (1.3 MHz). The corner is set by start-up, because the mirrors must settle within the 160-cycle wait before the band search. The start-up itself was not simulated.

At half the transconductance the linear range is I_d n R_bridge, which is wider than VREG/2 at most codes. ITUNE therefore reaches the floor below VTUNE = 1 V only at slow and codes 13 to 15, and the ring's highest frequency is set by ITUNE at VTUNE = VREG and code 15 rather than by the floor alone.

## Codes

| Code | R_bridge (kOhm) | gm at typical (uA/V) | kappa at v = 0.5, typical | slow | fast |
|---|---|---|---|---|---|
| 0 | 85.3 | 10.03 | 0.1160 | 0.0815 | 0.1477 |
| 1 | 77.4 | 10.84 | 0.1254 | 0.0883 | 0.1593 |
| 2 | 70.8 | 11.71 | 0.1355 | 0.0958 | 0.1717 |
| 3 | 64.8 | 12.66 | 0.1464 | 0.1039 | 0.1851 |
| 4 | 59.3 | 13.68 | 0.1583 | 0.1126 | 0.1997 |
| 5 | 54.4 | 14.78 | 0.1710 | 0.1220 | 0.2153 |
| 6 | 49.9 | 15.97 | 0.1848 | 0.1322 | 0.2323 |
| 7 | 45.8 | 17.26 | 0.1997 | 0.1432 | 0.2506 |
| 8 | 42.0 | 18.65 | 0.2158 | 0.1549 | 0.2706 |
| 9 | 38.6 | 20.15 | 0.2332 | 0.1678 | 0.2920 |
| 10 | 35.5 | 21.78 | 0.2520 | 0.1815 | 0.3152 |
| 11 | 32.6 | 23.54 | 0.2723 | 0.1964 | 0.3404 |
| 12 | 30.0 | 25.43 | 0.2943 | 0.2123 | 0.3677 |
| 13 | 27.6 | 27.49 | 0.3180 | 0.2297 | 0.3971 |
| 14 | 25.4 | 29.70 | 0.3437 | 0.2482 | 0.4292 |
| 15 | 23.4 | 32.10 | 0.3714 | 0.2684 | 0.4638 |

R_bridge is the rppd left in at each code at typical, without the switch. The segment lengths were set at typical from the gain of each code in the DC part of the v2i bench, so that each step is 1.0806 and the span is 3.2 (a span of 3.2 and steps of at most 1.08 cannot both hold, since 1.08^15 = 3.17). The lengths are on a 0.01 um grid, which leaves the steps between 1.0806 and 1.0807. The old v2i gave 55.6 uA/V at typical, 46.7 at slow and 63.5 at fast, so the codes span about 0.18 to 0.59 times that at every corner.

## Measured

The v2i bench loads the v2i with the ring and its buffers at the band that the loop keeps at each corner (3 at typical, 6 at slow, 0 at fast). Kappa comes from ITUNE and the ring's own slope: the bench sweeps every code in DC, times the ring at five points of code 8, fits ln f against ITUNE with a quadratic and multiplies its slope by the slope of ITUNE. A direct check at code 15 (ring timed at VTUNE = 0.45 and 0.55 V) agrees within 0.1% at typical and slow and 0.13% at fast.

Runs of commit 2ccb07c, `tclsh tools/bench.tcl v2i CORNER build/run/v2i-CORNER` (the wired schematics of cb77fa7 give the same netlists):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| kappa at v = 0.5, codes 0 and 15 | 0.1160, 0.3714 | 0.0815, 0.2684 | 0.1477, 0.4638 |
| span at v = 0.5 (code 15 over code 0) | 3.201 | 3.294 | 3.139 |
| largest step at v = 0.5 | 1.0807 | 1.0846 | 1.0807 |
| span, largest step at v = 0.3 | 3.176, 1.0825 | 3.265, 1.0850 | 3.116, 1.0817 |
| span, largest step at v = 0.7 | 3.196, 1.0820 | 3.275, 1.0851 | 3.142, 1.0814 |
| kappa at code 15, direct | 0.3716 | 0.2681 | 0.4632 |
| ring frequency at v = 0.5, codes 0, 8, 15 | 2.56369 GHz at each | 2.87315 GHz at each | 2.30940 GHz at each |
| drift −40 to 125 C, codes 0, 8 and 15 | +0.92% at each | −5.87% at each | +5.53% at each |
| saturation voltage, codes 0 to 15 | 0.95 at every code | 0.95 for codes 0 to 12, 0.93, 0.90, 0.87 | 0.95 at every code |
| ITUNE at VTUNE = 1 V, codes 0 and 15 | 40.9, 30.0 uA | 33.7, 26.7 uA | 47.4, 34.9 uA |
| highest frequency (band 7, code 15, VTUNE = 1 V) | 4.562 GHz | 3.536 GHz | 5.532 GHz |
| input capacitance, codes 0, 8, 15 | 56, 56, 57 fF | 56, 57, 58 fF | 56, 56, 57 fF |
| phase of ITUNE at 2 MHz, codes 0, 8, 15 | +5.8, +1.5, +4.0 deg | +6.4, +0.8, +3.2 deg | +4.9, +1.5, +4.0 deg |
| analysis time | 146 s | 161 s | 167 s |

The saturation voltage is where ITUNE comes within 5% of its 0 to 1 V span of its value at 1 V, so 0.95 means that the code does not reach the floor below 1 V. The highest frequencies are below the old v2i's 4.70, 3.53 and 6.00 GHz at typical and fast, because code 15 still carries 3 and 8 uA of tuning current at VTUNE = 1 V there.

## Filter

R1 is one fixed rppd from each switch to node 1 (RU for UP, RD for DN, 0.5 um by 54 um), and the GAIN pins have left the filter. The kit's typical model gives 27.6 kOhm at 25 C for 54 um and 37.7 kOhm for the 74 um of the previous filter, which the earlier notes called 42 kOhm. C1 is 80 fF of cap_cmim, which with the resistor ends, switches and wire on node 1 makes about 0.1 pF. A 110 kOhm R1 gave an in-lock skew of 1.5 to 1.9 ns, longer than the lock window W, and at 55 kOhm WIDE still fired in lock at fast, as the failure note on the fixed R1's skew describes.

We shortened R1 from 74 to 54 um to raise the base loop gain by about three codes, so that the codes that the logic picks at slow leave the top of the trim (B8). The charge per ns of UP rises by 1.24 to 1.28, less than the resistance ratio of 1.37, because the switches and the charging of node 1 during the pulse stay as they were. A first step to 57 um gave only 1.21 at typical and 1.23 at slow. The shorter resistor holds less charge at its ends, so the in-lock skew falls.

Runs of `tclsh tools/bench.tcl lpf CORNER build/run/lpf-CORNER`, typical and slow on commit 196354b with the v2i schematic as load, fast on the merge f8fa251 with the extracted v2i. The previous filter's figures are those of commit abec118.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| VTUNE step per ns of UP (mV) | 21.95 (17.44) | 16.98 (13.27) | 27.21 (21.93) |
| in-lock skew at VTUNE = 0.3 and 0.7 V (ns) | 0.705, 0.686 | 0.662, 0.685 | 0.684, 0.686 |
| charge back on node 1 after the overlap at 0.3 and 0.7 V (fC) | +0.03, −0.06 | +0.04, −0.09 | +0.01, −0.03 |
| VTUNE drift with the overlap alone (uV a period) | −42.6 | −45.6 | −41.4 |
| reference-rate ripple with the overlap, quiet (uV) | 271 (68), 443 | 348 (159), 283 | 211 (189), 618 |
| VREG current (uA) | 4.1 | 3.7 | 4.6 |

The skew is the lengthening of UP (at 0.7 V) or DN (at 0.3 V) that holds node 1 still with an overlap of 0.35 ns in every period, from two runs that start every node at v. The charge back is the change of node 1 between the end of the overlap and P2, taken on 0.1 pF. The VREG current includes the v2i's 3.3 uA divider.

The reference-rate ripple with the overlap grows by 12.0, 6.8 and 0.9 dB at typical, slow and fast, while the quiet ripple from P2 and P3 stays. The reference spur follows that ripple, so the loop bench's −53.6, −54.6 and −51.4 dBc (CI run of ff62bf2) would become about −42, −48 and −50 dBc. That is an estimate by proportion, against the −35 dBc of the row, and the loop bench has not been run on the new filter.

W bounds the whole in-lock pulse, which is the skew plus the PFD's own reset time. The pfd bench finds both with the real PFD and this filter (`tclsh tools/bench.tcl pfd CORNER build/run/pfd-CORNER` on the cells of f8fa251 with R1 of 54 um; the previous filter's figures in parentheses):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| PFD reset time (ns) | 0.389 | 0.542 | 0.286 |
| lock skew at v = 0.7 and 0.3 (ns) | 0.795, −0.537 | 0.994, −0.713 | 0.619, −0.443 |
| in-lock UP pulse at 0.7, DN pulse at 0.3 (ns) | 1.174 (1.233), 0.917 | 1.527 (1.597), 1.255 | 0.896 (0.967), 0.721 |
| W, WIN codes 0 to 3 (ns) | 1.468 to 1.655 | 2.103 to 2.360 | 1.079 to 1.214 |
| least margin of W over the in-lock pulse (ps) | 284 (226) | 566 (496) | 174 (104) |
| wide_inlock_fails, wide_miss_fails | 0, 0 | 0, 0 | 0, 0 |

The margin is the bench's own, the DIV delay at which WIDE starts to fire less the lock skew.

## Open points

- At half the transconductance a band tunes about half as far over the lock range as in the first trimmed cut. From v = 0.3 to 0.7 the frequency moves by 4.7% at code 0 and 16% at code 15, at typical.
- The drift is the same at every code, as intended, but it is 2% or less only at typical. A copy of the bench's drift step on commit 2ccb07c (code 8, VTUNE = 0.5 V, the ring timed at −40 and 125 C) gives +1.80, +0.93 and −0.19% at typical bands 2 to 4, −3.92, −5.87 and −8.38% at slow bands 5 to 7, and +5.53, +4.98 and +4.29% at fast bands 0 to 2 (the loop keeps bands 0 and 1 there). The ring's own drift falls by 0.6 to 2.2% a band, and the compensation is one current for all bands, so 2% at every band needs a band-dependent term. The corner spread is mostly the ring's own, and the VBE/R source widens it by about 1% each way, because it scales with the rppd corner (I_d and its swing are 13% lower at slow and 16% higher at fast than at typical), as the failure note on the compensation's corner describes.
- The centre current moves with the rppd corner for the same reason (43.4 uA at slow and 49.0 uA at fast, 25 C, against 46.0), which moves the band frequencies at v = 0.5 by −2.6% at slow and +3.6% at fast relative to the old v2i and narrows the ring's corner spread. The band tables of the logic and model change with it.
- The span is 3.14 at fast and 3.29 at slow, whose largest step is 1.085, since the segments were set at typical.
- The bench costs about 2.5 to 3 minutes of CPU a corner, most of it in 17 ring transients.
