include = "signoff/pll.limits.toml"

[library]
cells = ["ring", "pfd",
         "bias"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

# PROJECT ROWS
[[spec]]
name = "ring_drift"
figure = "ring.drift_pct"
min = -3
max = 3
unit = "%"

[[spec]]
name = "pfd_enable"
figure = "pfd.en_low_fails"
max = 0

[[spec]]
name = "die_area"
figure = "flow.die_um2"
max = 60000
unit = "um2"
corners = ["typical"]
reason = "one layout"

[[spec]]
name = "bias_leakage"
figure = "bias.leak_a"
max = 1e-6
unit = "A"

[[bench]]
name = "flow"
command = "tclsh benches/flow.tcl"
cell = ["pfd", "ring"]
no_corners = "one layout"

[[fault]]
name = "swapped_bits"
patch = "tests/faults/swapped_bits.patch"
fails = "spec:bandwidth"
