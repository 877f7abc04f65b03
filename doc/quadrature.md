# Quadrature under mismatch

The PHY takes its four phases from the CKI and CKQ buffers, which sit on ring stages 0 and 2. Their rising and falling differential crossings (I, Q, IB, QB) should fall a quarter period apart. Device mismatch in the ring, the v2i and the buffers moves them, and the specification's stretch row asks for a spacing error of 5 ps or less at 3σ, before trim.

## Bench

benches/ring_mismatch.sp is the ring bench's circuit (v2i, ring, four CML buffers, 100 fF of cap_cmim on every buffer output) at one point. The row is drawn at the typical corner alone, so the ring runs in band 3 at VTUNE = 0.548 V, where the model bench puts the lock point at N = 26 with gain code 12. signoff gives each sample its own seed and loads the `_mismatch` sections of the kit's MOS, resistor, capacitor and HBT libraries, so the deck holds no seed and no model line of its own.

Each sample runs a 24 ns transient with a 4 ps step. We read eight cycles from 20 ns on, because the HBTs' self-heating keeps moving the buffers' duty cycle for tens of ns after start-up. With self-heating switched off in a copy of the netlist, the spacings were settled by 4 ns. Note that eight cycles and the edges after them must fit between 20 and 24 ns, so a ring below about 2.25 GHz leaves the last measure without an edge and the sample gives no value.

For each cycle the deck takes the four spacings I to Q, Q to IB, IB to QB and QB to the next I, averages each over the eight cycles and subtracts a quarter of the mean period. `quad_error_ps` is the one furthest from zero, with its sign. The row judges the mean ± 3σ of that figure over 30 samples. The deck probes only the cells' ports, so it runs unchanged on the extracted ring, v2i and buffers once signoff/pll.toml lists their layouts. The figures below are all from the schematic netlists.

## Results

Every figure below comes from commit 363f966 with the schematic netlists and their estimated wire loads. The product run is `signoff sim signoff/pll.toml ring_mismatch --corner typical --samples 30 -j 1 --schematic`, and it gives the same −12.50 to +11.23 ps as the CI run of ff62bf2.

| Figure | Value |
|---|---|
| quad_error_ps, mean | −0.64 ps |
| quad_error_ps, σ | 3.95 ps |
| mean − 3σ, mean + 3σ | −12.50 ps, +11.23 ps |
| σ of the single spacing errors | 2.45 to 3.10 ps |
| frequency, mean and σ | 2.575 GHz, 38 MHz |
| frequency without mismatch | 2.600 GHz |
| supply current at the operating point | 3.26 mA ring and v2i, 5.60 mA buffers (22.2 mW) |
| analysis CPU time | 20.7 to 28.7 s a sample, 711 s for 30, on a loaded machine |

The first v2i gave −10.30 to +9.75 ps on commit 91dddf4.

Figures without mismatch come from scratch copies of the deck with the kit's nominal libraries, run by ngspice alone at the same commit. The frequencies are timed over five periods after 8 ns of a 12 ns transient, and the swing and the band 3 frequency of A1 from the last 6 ns of the bench's own 24 ns.

The four spacing errors of a sample add up to zero, so three numbers describe it. We split each sample into a skew of CKQ against CKI (+, −, +, − on the four spacings) and a shift of the falling edge of each output against its rising edge (a duty-cycle error). Over the 30 samples the skew has a σ of 2.45 ps, and the duty-cycle errors of CKI and CKQ have 4.23 and 3.53 ps. Most of the error is therefore duty cycle, which points at offsets rather than at unequal stage delays.

## Where the error comes from

Every kit device takes its mismatch from random draws made as the netlist is expanded, in device order, and `mm_ok=0` on an instance takes its draws out of the stream. Switching one device class off that way hands every later device other numbers, so the runs would not be paired with the product run. In scratch copies of the netlists we therefore set `mm_ok=0` on each device of a class and placed right after it a twin with its terminals on VSS that draws the same numbers (a copy of the device for an npn13G2 or a resistor, and shorted cap_cmim devices for a MOS, whose model draws twelve numbers). An operating point of sample 1 showed the same area factor, resistor draws and threshold shift on every kept device as in the product netlist.

With the samples paired, the difference between the product run and a run without one class is that class's own part of each sample's error. Each run used the command above on the scratch copies. The MOS run took the first 15 seeds alone (`--samples 15`). One sample each of the buffer HBT, resistor and MOS runs failed its operating point in the scratch copies, so those rows stand on 29, 29 and 14 samples.

| Mismatch removed | Devices | σ of the part removed | σ of the spacing errors left | mean − 3σ, mean + 3σ left |
|---|---|---|---|---|
| none (product) | all | | 2.45 to 3.10 ps | −12.50, +11.23 ps |
| HBTs of the buffers | 16 | 1.59 to 1.76 ps | 1.72 to 1.98 ps | −8.46, +6.88 ps |
| HBTs of the ring | 26 | 1.70 to 1.86 ps | 1.66 to 1.81 ps | −7.14, +7.23 ps |
| every resistor | 79 | 0.54 to 0.80 ps | 2.44 to 3.17 ps | −11.94, +11.97 ps |
| every MOS | 110 | 0.02 to 0.03 ps | 1.44 to 3.44 ps | −11.99, +11.43 ps (14 samples) |

The HBTs dominate, and the ring's and the buffers' own are about equal, each with roughly a third of the variance of a spacing. The resistors hold about 6%. The MOS (the ring's band switches and level shifters and the v2i) move the spacings by 0.03 ps at most, although they move the frequency by 21 MHz (σ), most likely through the v2i's ITUNE, which every stage shares. The parts do not add up to the whole exactly, and the rest (about a sixth of the variance) is within the spread of sums taken over 30 samples. The capacitors were not run alone.

The kit draws the area factor of every npn13G2 with a σ of 10% whatever its Nx, so a device with more emitters matches no better. An area error of 10% is 2.6 mV of VBE, or 3.7 mV across a pair. Without mismatch the ring's outputs swing 300 mV on each side, so a near-sinusoidal differential wave crosses zero at about 4.9 mV/ps (estimate), and one buffer pair's offset alone moves its output's edges by about 0.75 ps either way.

## Design attempts

Each parallel instance of an npn13G2 takes its own draw, so the offset of a device built from n unit instances falls as 1/√n. Our three attempts use that on the largest contributors. They were made in scratch copies of the netlists and run over the same 30 seeds with the product command, with `--at band=5` where the ring needed a faster band to come back to about 2.6 GHz. The attempts took 957, 1100 and 1316 s of analysis time for 30 samples. Note that added devices change the order of the draws, so an attempt's samples are not paired with the product's, and each σ carries the usual spread of 30 samples (about 13%).

| Attempt | Change | Band | Frequency (mean) | mean − 3σ, mean + 3σ | σ of the spacings | Supply current |
|---|---|---|---|---|---|---|
| product | | 3 | 2.575 GHz | −12.50, +11.23 ps | 2.45 to 3.10 ps | 8.86 mA |
| A1 | buffer input pair as four Nx=1 units each | 3 | 2.16 GHz without mismatch | no value (18 of 30 samples) | | |
| A1 | as above | 5 | 2.520 GHz | −8.78, +9.84 ps | 2.06 to 2.24 ps | 8.88 mA |
| A2 | ring pairs and latches as two Nx=1 units, tails as one unit an emitter, fixed 14 fF loads removed | 3 | 2.564 GHz | −11.04, +9.87 ps | 2.19 to 2.41 ps | 8.82 mA |
| A3 | A1 and A2 together | 5 | 2.513 GHz | −8.15, +7.96 ps | 1.35 to 2.15 ps | 8.82 mA |

A1 takes the buffers' input pairs Q1 and Q2 from one Nx=1 device each to four, so their offset halves. The four units load the ring's outputs with four times the buffer's input capacitance, and the ring fell from 2.600 to 2.16 GHz at band 3 without mismatch. The bench then lost its last edge in 18 of the 30 samples (quadrature-buffer-units in the failure notes). At band 5, two steps faster, the ring came back to 2.545 GHz without mismatch. The tails were unchanged, so the current rose by only 0.015 mA.

A2 splits the ring's input pairs and latches (Q*1 to Q*4) into two Nx=1 units each, and the tails Q*5 and Q*6 into one Nx=1 unit for every emitter (four and six units). The fixed 14 fF loads (C*1, C*2) were taken out to hold the frequency, because the added units bring about as much capacitance to each output. Without mismatch it runs at 2.588 GHz at band 3 and 2.835 GHz at band 4, against 2.600 and 2.849 GHz for the product in the same 12 ns deck, so the band step stays at 9.6%. The σ of the spacings fell by about 15% and that of quad_error_ps by 12%, close to the spread of 30 samples. The split predicts little more, because halving the ring HBTs' share takes only about a sixth of the variance.

A3 combines A1 and A2. It needs band 5 as A1 does (2.538 GHz without mismatch, 2.785 GHz at band 6) and gives the best figure, −8.15 to +7.96 ps. The skew part falls to a σ of 1.35 ps and the duty-cycle parts to 1.87 and 2.78 ps.

## Costs

| Cost against the product | A1 | A2 | A3 |
|---|---|---|---|
| supply current at the operating point | +0.02 mA | −0.04 mA | −0.05 mA |
| npn13G2 instances | +24 (buffer pairs from 8 to 32) | +48 (ring stages from 24 to 72) | +72 |
| emitters | +24 | +16 | +40 |
| cap_cmim | none | −8 (the fixed loads) | −8 |
| band that holds about 2.6 GHz | 5 | 3 | 5 |

No attempt changes a tail current, so the bench's power stays at 22.2 mW. Each unit needs its own device in the layout, so the ring stage and the buffer grow by their added instances, and every unit brings its own collector-substrate junction. A1 and A3 cost two band steps at the fast end. The slow corner already keeps bands 5 to 7 in the product, so a drawn A1 must give back the added capacitance elsewhere (a smaller bank unit or smaller fixed loads) before the band coverage holds. We did not run the band coverage, the ring bench or the other corners on any copy.

## Conclusion

No attempt meets 5 ps. The best, A3, gives −8.15 to +7.96 ps at 3σ, and the row needs about 1.6 times less spread again. With the area error fixed at 10% a device, that would take roughly 2.6 times more units on every ring and buffer HBT (estimate), and the part of the other devices would have to fall too. Their capacitance would take the ring far below its band at these currents, and more current to buy the speed back was not tried.

A redraw should take A1, the buffer input pairs as four units, because its 24 added devices buy most of A3's gain. A3 adds 48 instances in the ring for a gain within the spread of 30 samples. A1 must pay for its capacitance at the ring outputs, for example by removing the fixed loads as A2 does, which was not run with A1 alone. The row stays pending with the best figure from A3.
