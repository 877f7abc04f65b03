With the temperature-compensated v2i the model bench stopped at the slow corner on its first filter deck (N = 24): the transient's initial point failed with "timestep too small" at the v2i's mirror npn13G2, after the first plain Newton pass. The deck now sets `noopiter`, so the operating point goes straight to gmin stepping. The same deck with and without it gave identical node voltages at typical and fast after 95 ns.
