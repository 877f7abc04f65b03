The leaf schematics redrawn as wired diagrams gave netlists with the same devices, parameters and nets as the placed schematics (netgen: circuits match uniquely for all 13 cells, and the sorted device lines are identical), but in another order. In the whole CI run of commit 3bc6d0c the loop bench's divider operating-point deck then failed at typical and fast: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point ended in NaN with "Timestep too small" at xmmd.xc1.xq1a. The slow corner went through. The same deck at typical with the earlier netlists converged by dynamic gmin stepping (rerun outside CI), so the order alone decides it.

With its clock held apart the divider's latch chain still has more than one solution near the start, and which one gmin stepping reaches depends on the order in which ngspice builds its matrix. The placed schematics are back in the product, whose netlists are identical to those of the loop bench's three-corner run on commit e20f007. The drawn schematics stay on branch sch until they keep the earlier device order in their netlists, or the divider's operating point no longer depends on it (for example a hint for its latch states that does not rest on the order).
