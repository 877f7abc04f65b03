With the trimmed v2i at code 15, its widest range, the ring's bands tune only 15.2 to 18.2% at slow over VTUNE 0.2 to 0.8 V (range as (f(0.8) - f(0.2)) / f(0.5)), 19.6 to 22.9% at typical and 25.0 to 27.9% at fast (ring bench in the CI run of commit 3283e32), against the 30% that the plan sets so that the lock point stays within 0.3 to 0.7 V. The v2i gives 0.58 of the first cut's transconductance at code 15, because the trim halved it to hold the loop gain with R1 at 42 kOhm. The overlap row still holds (31.6% at slow).

The ring's latch tails run at six times ITUNE, and ITUNE is the v2i's fixed floor (27 uA from IB) plus its tuned branch (19 uA at 25 C, which also carries the temperature compensation). The range grows with the share of the latch current that VTUNE moves, so we tried a larger mirror ratio with a smaller floor, and a larger transconductance.

## Attempts

Every attempt is a scratch copy of the ring and v2i netlists, with the ring bench's band points, the saturated point (band 7 at VTUNE 1.0 V) and the drift points:

1. Latch tails at nine times ITUNE (Q16 to Q46 of 9 emitters, R12 to R42 9.2 um long), the floor cut to 11.7 uA (M2 3.74u), and the tuned branch's source split into 18 uA from VBE/R and 9 uA from IB (MS1 and MS2 7.11u, a 2.88u mirror of M1 beside each), so that the latch current at VTUNE = VREG/2 and its temperature swing stay as they were.
2. The same at twelve times ITUNE (a second 6-emitter device and resistor beside each latch tail), with a 4 uA floor (M2 1.28u) and the source split 13.5 and 13.5 uA (MS1 and MS2 5.33u, 4.32u mirrors of M1).
3. Every bridge segment of the v2i two thirds as long, which raises the transconductance 1.5 times at every code.

| Figure | Corner | Product | 1 | 2 | 3 |
|---|---|---|---|---|---|
| band range (%) | slow | 15.2 to 18.2 | 20.3 to 25.6 | 23.8 to 31.8 | 21.2 to 25.4 |
| | typical | 19.6 to 22.9 | 26.4 to 32.8 | 31.0 to 42.2 | 28.5 to 33.5 |
| | fast | 25.0 to 27.9 | 34.4 to 40.6 | 41.3 to 53.7 | 36.4 to 40.8 |
| band overlap (%) | slow | 31.6 | 49.7 | 58.2 | 50.4 |
| | typical | 39.3 | 55.8 | 63.7 | 57.6 |
| | fast | 48.0 | 62.2 | 69.8 | 63.3 |
| drift (%) | slow | -2.44 | -3.25 | -4.00 | -2.44 |
| | typical | -0.19 | -1.49 | -2.65 | -0.19 |
| | fast | +2.34 | +0.24 | -1.63 | +2.34 |
| saturated frequency (GHz) | slow | 3.536 | 3.834 | 4.058 | 3.536 |
| | typical | 4.562 | 4.903 | 5.141 | 4.699 |
| | fast | 5.532 | 6.066 | 6.415 | 5.998 |

No attempt reaches 30% in every band at slow. Attempt 2 brings bands 0 to 3 there to 29.5 to 31.8%, but band 7 stays at 23.8%.

- Attempts 1 and 2 keep the latch current at VTUNE = VREG/2 and its temperature swing, yet the drift at slow moves to -3.25 and -4.00%, so the compensation would have to be retuned with the share. They also raise the saturated frequency (band 7 at VTUNE 1.0 V) by 7 to 16%, because the floor that caps the ring is smaller, and the divider is tested 5% above that frequency at every corner and crossing.
- Attempt 3 leaves the centres, the drift and the saturated frequency at slow as they were, and it raises the saturated frequency by 3% at typical and 8% at fast. It raises the loop gain 1.5 times at every code, so R1 would have to grow to about 63 kOhm, with the longer in-lock skew that brings, and the gain table would have to be refitted.

A redraw should combine a larger latch share with a larger transconductance (attempts 1 and 3 together would give about 2.2 times the product's tuning slope, an estimate that was not run), retune the compensation for the new share and raise R1 to hold the loop gain. The divider must then be checked 5% above the new saturated frequency.

## Runs

The product figures are from the CI run of commit 3283e32, whose ring and v2i netlists are those of commit 363f966. The copies were made from the netlists of 363f966 and run one deck at a time by a scratch runner that writes the corner's .lib sections and includes the copies in place of build/netlist. None of these files is part of the project.
