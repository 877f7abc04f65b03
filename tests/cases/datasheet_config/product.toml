# THE LOOP IN THE PRODUCT'S CONDITIONS
# The model bench on the drawn blocks, fed as umber_pulse feeds them, at the three corners of
# the specification and at the two crossings where the slow and fast devices meet the other
# end of the temperature range. The rows are the specification's bandwidth, phase margin,
# lock time and integrated jitter, held here on the extraction.

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "umber-pulse is an analog clock synthesizer; its leaf blocks are judged by the rows below, not by Liberty"

# CORNERS
# typical, slow and fast as in the locked limits of the loop; the crossings as in
# tools/crossing_table.tcl, on the slow corner's supplies.
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = 2.5}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 2.375}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vcc = 2.625}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 2.375}

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vcc = 2.375}

# CELLS
# The six drawn blocks run from the extraction that make extract writes; the others, not yet
# drawn, from their schematics.
[library]
cells = ["refrx", "pfd", "pulsegen", "lpf", "ldo", "bias", "v2i", "ring", "cmlbuf",
         "div23_cml", "div23_tspc", "cml2cmos", "cmos2cml"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "v2i"
netlist = "build/extracted-own/v2i.spice"

[[cell]]
name = "ring"
netlist = "build/extracted-own/ring.spice"

[[cell]]
name = "cmlbuf"
netlist = "build/extracted-own/cmlbuf.spice"

[[cell]]
name = "bias"
netlist = "build/extracted-own/bias.spice"

[[cell]]
name = "ldo"
netlist = "build/extracted-own/ldo.spice"

[[cell]]
name = "div23_cml"
netlist = "build/extracted-own/div23_cml.spice"

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
cell = ["refrx", "pfd", "pulsegen", "lpf", "ldo", "bias", "v2i", "ring", "cmlbuf", "div23_cml",
        "div23_tspc", "cml2cmos", "cmos2cml"]
minutes = 40

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 3.0
unit = "MHz"
about = "Closed-loop bandwidth, N = 24 to 29"

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 50
unit = "deg"
about = "Phase margin, N = 24 to 29"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 10
unit = "us"
about = "Enable to lock through band search, N = 24 to 29"

[[spec]]
name = "integrated_jitter"
figure = "model.rj_ps"
max = 10
unit = "ps"
about = "Random jitter, 100 kHz to 50 MHz, estimate, N = 29"
corners = ["slow"]
reason = "the noise budget runs at the slow corner, as in the specification's row"
