The leaf schematics redrawn as wired diagrams gave netlists with the same devices, parameters and nets as the placed schematics (netgen: circuits match uniquely for all 13 cells, and the sorted device lines are identical), but in another order. In the whole CI run of commit 3bc6d0c the loop bench's divider operating-point deck then failed at typical and fast: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point ended in NaN with "Timestep too small" at xmmd.xc1.xq1a. The slow corner went through. The same deck at typical with the earlier netlists converged by dynamic gmin stepping (rerun outside CI), so the order alone decides it.

With its clock held apart the divider's latch chain still has more than one solution near the start, and which one gmin stepping reaches depends on the order in which ngspice builds its matrix. The placed schematics are back in the product, whose netlists are identical to those of the loop bench's three-corner run on commit e20f007. The drawn schematics stay on branch sch until they keep the earlier device order in their netlists, or the divider's operating point no longer depends on it (for example a hint for its latch states that does not rest on the order).

The drawn schematics are back, and the divider's operating point no longer comes from gmin stepping. The divider alone now counts a 500 MHz clock from a supply ramp (a transient from uic, so no operating point is solved), and its clock is held 0.35 V apart after the first clock pulse that ends past a DIV rise (benches/loop_divider_state.sp, run by divider_state::write in benches/loop_divider_state.tcl). Every named node of the divider at that instant becomes an .ic line of loop_divider_state.spice, which holds the divider while the operating point of a deck is found and lets go at t = 0. The instant is fixed by the count itself, so the state does not depend on how the ramp resolved the latches. Holding only the 77 latch and dynamic nodes was not enough: with the emitters and bias nodes starting from zero, every gmin, source and transient stepping of the divider alone ended in a NaN temperature in an npn13G2, in both device orders.

On the netlists of commit 5f32b1f (wired) and of bcfe3f3 (placed), at typical, slow and fast, N = 29:

| Run | Typical | Slow | Fast |
|---|---|---|---|
| divider state, CPU (wired / placed) | 132 / 122 s | 104 / 98 s | 126 / 147 s |
| divider state, largest node difference between orders | 1e-14 V | 1e-13 V | 1e-14 V |
| divider alone held, operating point | converged | converged | converged |
| its largest node difference between orders | 1e-14 V | 1e-13 V | 1e-14 V |
| whole IP (band 4, gain 0, C3 at 0.5614 V), operating point | plain Newton, 6.4 / 7.6 s | gmin stepping, 104 / 102 s | plain Newton, 6.1 / 7.0 s |
| its largest node difference between orders | 1e-8 V | 1e-8 V | 3.4e-8 V |

The whole-IP deck was the loop bench's search deck with the .nodeset lines of the IP without its divider, the divider held by loop_divider_state.spice and the divider clock held by .ic. Without the held state, the old divider deck (op, straight to gmin stepping) failed again at typical on the wired netlists (dynamic and true gmin stepping, source stepping and the transient operating point, 3 minutes). A copy of the loop bench with two changes (its divider hints taken from the held state in place of the divider's operating-point deck, and loop_divider_state.spice included in every whole-IP deck) ran on the wired netlists of 5f32b1f up to its first search deck, whose operating point was found at typical (band 4, gain 0) and fast (band 2, gain 0) by plain Newton and at slow (band 7, gain 6) by dynamic gmin stepping, each along the bench's first path, and so was the short probe's. The runs were stopped there, and benches/loop.tcl itself does not include the held state yet. A test in `make test` (tests/loop/divider_order_test.tcl) holds the divider alone in a typical state and finds the same operating point within 1 mV with the device lines of its four cells shuffled by three seeds.
