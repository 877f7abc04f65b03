include = "signoff/ring.limits.toml"

[library]
cells = ["ring"]
schematic = "build/layout/{cell}.spice"
layout = "build/layout/{cell}.mag"

[[bench]]
name = "ring"
deck = "benches/ring_top.sp"
