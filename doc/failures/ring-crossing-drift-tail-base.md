With the trimmed v2i, the ring bench at the crossing of fast passives with slow MOS and HBTs printed drift_pct = -5.265 against the 3% of the ring_drift row (band 4, VTUNE 0.5 V, v2i code 15, 3.099 GHz at -40 C falling to 2.947 GHz at 125 C before the trim, 3.065 to 2.904 GHz now). The three corners give -0.19, -2.44 and +2.34%, so the spread from the crossing to fast is 7.6 points against the 6 that the row allows, and no change of the compensation's size alone can fix it.

## Cause

We ran the drift points of the ring bench in a scratch deck with the kit's sections mixed by hand, at the crossing's low supplies:

| MOS | Resistors | Capacitors | HBT | Drift (%) |
|---|---|---|---|---|
| ss | wcs | wcs | wcs | -2.44 (slow corner) |
| ss | bcs | wcs | wcs | -3.69 |
| ss | wcs | bcs | wcs | -4.07 |
| ss | bcs | bcs | wcs | -5.26 (crossing) |
| tt | bcs | bcs | wcs | -3.65 |
| ss | typ | bcs | wcs | -4.25 |
| ss | bcs | typ | wcs | -4.43 |
| ss | bcs | bcs | typ | -2.33 |

The HBT section moves the drift most. With ITUNE forced from an ideal source at its cold value, the ring alone loses 12.96% from -40 to 125 C at the crossing and 10.84% at slow, and the v2i's compensating swing (51.0 to 42.0 uA at the crossing, 46.4 to 37.9 uA at slow) wins back 8.8% and 9.4%.

Operating points of the same decks show two losses:

- The ring's input-pair tails fall from 499 to 425 uA over the range at the crossing (-15%) and from 523 to 483 uA at fast (-8%), with IB a fixed 50 uA. Q1, the diode that sets them, also carries the base current of the four tail devices, about 2 mA of collector current in all, so that current comes out of the 50 uA reference. It is largest with the slow HBT section and grows when hot.
- In the v2i, M5 needs 1.64 V of VSG at the crossing's cold end on 2.375 V, which leaves too little for M4 and for M3, the mirror that biases Q3. M3 carries 1.2 uA there instead of 6 uA, so the cold source current and the swing come out low (9.0 uA against 10.5 uA with typical MOS).

## Attempts

Every attempt is a scratch copy of the ring or v2i netlist, with the ring bench's drift points. Drift in %:

| Attempt | Crossing | Typical | Slow | Fast |
|---|---|---|---|---|
| product | -5.26 | -0.19 | -2.44 | +2.34 |
| 1. input tails of 11 emitters against their resistor ratio of 11 (Q15 to Q45 as 6 + 5 emitters, R11 to R41 6.62 um long) | -5.38 | -0.14 | -2.59 | +2.55 |
| 2. M5, MS1 and MS2 of the v2i four times wider | -3.66 | -0.18 | -2.40 | +2.36 |
| 3. emitter follower (npn13G2 with a 0.5 x 81 um rppd to VSS) between IB and the bases of Q1 and the input tails | +0.42 | +3.21 | +3.26 | +3.50 |
| 4. as 3, with 15% of the v2i's source current from IB (MS1 and MS2 9.06u, a 1.28u mirror of M1 beside each) | -0.80 | +1.77 | +2.09 | +1.77 |
| 2 and 3 together | +2.06 | not run | not run | not run |

Attempt 1 shows that the resistor and emitter ratios of the tail mirror are not the cause, and it made band 4 about 10% faster. Attempt 2 restores the v2i's cold swing at the crossing and leaves the corners as they were, but it is not enough alone. Attempt 3 takes the base current off the reference and cuts the crossing's extra loss, but the ring then loses less when hot at every corner and the same compensation overshoots. Attempt 4 scales the compensation back by giving part of the source current a fixed origin, and it holds all four cases within 3%.

The follower raises the IB pin by one VBE, which the bias cell's output must reach at VCC = 2.375 V. Band 4 at VTUNE 0.5 V runs 2 to 4% faster at the cold end with attempt 4 (2.847 GHz at typical against 2.784 GHz). Neither the headroom of the bias cell's output nor the other bands, the overlap and the loop were checked on the copies.

A redraw should take attempt 4: the follower in the ring's IB reference, and a share of IB in the v2i's source current. The share can be a little larger than 15%, because the spread now lies from -0.80 to +2.09% and is not centred. The band bank would need a small retune for the faster ring.

## Runs

The deck is the ring bench's drift section with a 0 V ammeter on ITUNE (and, for the forced case, the v2i unloaded and ITUNE from a current source). The scratch copies were made from the netlists of commit 363f966, which ff2cd34 keeps, and were run one at a time by a scratch runner that writes the kit's .lib sections by hand and includes the copies in place of build/netlist. None of these files is part of the project.
