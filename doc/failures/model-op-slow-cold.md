# The model bench's operating point at slow_cold

With the v2i as drawn on commit 15ccf34, the model bench stopped at slow_cold in the CI run of commit c921959: "ngspice failed on bands". The extraction holds the same devices on the same nets as before, with 1.5 fF less wiring (708.45 against 709.95 fF); Magic numbers and orders its instances differently, so ngspice builds its matrix in another order. On bands 1, 2 and 7, direct Newton, dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice tries last stopped with "timestep too small" at an HBT of the ring.

Bands 0 and 3 to 6 went the same way, except that the transient operating point finished. That point is not the DC one. It leaves the floating nodes between the band switches and their capacitors (xring.k*) at 1.5 V instead of 0 V, and the nodes of the v2i's decoder stacks off their DC values. Bands 3 to 6 then ran 0.9 to 2.5% fast: 2.0166, 2.22559, 2.47145 and 2.80159 GHz, against 1.9988, 2.19579, 2.42764 and 2.73339 GHz on the DC point. The bench's error patterns did not catch it, because nothing failed.

## Mend

benches/model.tcl now sets `.options gminfactor=3` in the oscillator that the band and ring decks share (benches/model_oscillator.spice), at slow_cold alone. Dynamic gmin stepping then divides gmin by 3 a step instead of 10. On the band deck of that run, the change made dynamic gmin stepping complete on every band. The bands then came to 1.57622, 1.69285, 1.83256, 1.9988, 2.19579, 2.42764, 2.73339 and 3.10608 GHz, the same to the last digit as the extraction of commit a2d451a gives with or without the option.

On band 1 of that deck, with the factor left at 10, each of the following still failed: itl1 = 500, gminsteps = 200, srcsteps = 200, gmin of 1e-11 or 1e-10, rshunt of 1e10 or 1e12, and `.optran`. noopiter ended on another point (1.69685 GHz). KLU, and pivtol = 1e-12 with pivrel = 1e-2, also found the DC point (1.69285 GHz).

The first mend set the factor of 3 at every place (commit 1393ce1). In its CI run the band deck at slow failed: on bands 0 to 4, the ones read in its log, every method and the transient operating point failed. So the factor stays at ngspice's default of 10 at the other places, where the CI run of c921959 took the DC point on every deck.

## Runs

On commit 15ccf34's extraction, with the factor of 3 at every place, `MODEL_JOBS=3 tclsh tools/bench.tcl -config signoff/product.toml model PLACE DIR` gave the results below. The three places ran at once, with three, three and two jobs.

- slow_cold: no deck took the transient operating point. Bandwidth was 2.618 to 3.572 MHz, phase margin 51.76 to 64.82 deg, lock 5.74 to 12.23 us, bandwidth_drift 2.618 to 3.679 MHz and phase_margin_drift 51.25 to 64.82 deg. The README's table of the CI run of be44ff5, on the old extraction, gives 2.618 to 3.572 MHz, 51.76 to 64.81 deg, 5.74 to 12.23 us, 2.618 to 3.679 MHz and 51.25 to 64.81 deg there. Only these ranges were compared.
- typical: all 523 figures were the same to the last digit as in that CI run of c921959 without the option.
- fast_hot_low: all 523 figures were the same to the last digit as in that CI run without the option.

In the CI run of commit 9ebb80e, with the factor of 3 at slow_cold alone, no deck of the model bench took the transient operating point at any of the five places of signoff/product.toml or the three corners of signoff/pll.toml.

## Not done

The bench still accepts a deck whose operating point came from ngspice's transient fallback. In the CI run of c921959, four of five places took the DC point on every deck and slow_cold did not.
