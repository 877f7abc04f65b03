# Quadrature under mismatch

The PHY takes its four phases from the CKI and CKQ buffers, which sit on ring stages 0 and 2. Their rising and falling differential crossings (I, Q, IB, QB) should fall a quarter period apart. Device mismatch in the ring, the v2i and the buffers moves them, and the specification's stretch row asks for a spacing error of 5 ps or less at 3σ, before trim.

## Bench

benches/ring_mismatch.sp is the ring bench's circuit (v2i, ring, four CML buffers, 100 fF of cap_cmim on every buffer output) at one point. The row is drawn at the typical corner alone, so the ring runs in band 3 at VTUNE = 0.526 V, where the loop locks at N = 26 (2.60 GHz without mismatch). signoff gives each sample its own seed and loads the `_mismatch` sections of the kit's MOS, resistor, capacitor and HBT libraries, so the deck holds no seed and no model line of its own.

Each sample runs a 24 ns transient with a 4 ps step. We read eight cycles from 20 ns on, because the HBTs' self-heating keeps moving the buffers' duty cycle for tens of ns after start-up. With self-heating switched off in a copy of the netlist, the spacings were settled by 4 ns.

For each cycle the deck takes the four spacings I to Q, Q to IB, IB to QB and QB to the next I, averages each over the eight cycles and subtracts a quarter of the mean period. `quad_error_ps` is the one furthest from zero, with its sign. The row judges the mean ± 3σ of that figure over 30 samples. The deck probes only the cells' ports, so the same bench will run on the extracted ring once the ring has its layout key in signoff/pll.toml.

## Results

From `signoff sim signoff/pll.toml ring_mismatch --corner typical --samples 30 -j 1` on commit 91dddf4, schematic netlists with estimated wire loads:

| Figure | Value |
|---|---|
| quad_error_ps, mean | −0.28 ps |
| quad_error_ps, σ | 3.34 ps |
| mean − 3σ, mean + 3σ | −10.30 ps, +9.75 ps |
| worst sample | −6.15 ps (sample 19) |
| samples beyond ±5 ps | 2 of 30 |
| σ of the single spacing errors | 2.28 to 2.51 ps |
| frequency, mean and σ | 2.584 GHz, 33 MHz |
| without mismatch | 0.002 ps at 2.601 GHz |
| analysis CPU time | 8.2 to 9.5 s a sample, 263 s for 30 |

The stretch row misses by a factor of two. We have not split the error between the HBTs, the resistors and the MOS band switches. Note that the kit draws the area factor of every npn13G2 (qarea) with a σ of 10%, whatever its size, so larger HBTs would not reduce their part. Dropping the mismatch of one device class in a copy of the deck does not isolate it either, because every later device then takes other random numbers.

A 2 ps step moved one sample's figure by about 0.01 ps. Reading from 4 ns put that sample 5% from its value at 50 ns, and reading from 20 ns put it within 1.2%.
