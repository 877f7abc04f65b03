kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "made-up limits for the datasheet test"

# CORNERS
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
params = {vcc = 2.375}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
params = {vcc = 2.625}

# ROWS
[[spec]]
name = "lock_typical"
figure = "loop.lock_ppm"
max = 100
unit = "ppm"
about = "Lock at the typical corner"
corners = ["typical"]
reason = "held at one corner # not a comment"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 3.0
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "integrated_jitter"
figure = "model.rj_ps"
max = 10
unit = "ps"
corners = ["slow"]
reason = "stated at the slow corner"

[[spec]]
name = "quadrature"
figure = "ring_mismatch.quad_error_ps"
min = -5
max = 5
unit = "ps"
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "supply_jitter"
figure = "model.supply_dj_ps"
max = 3
unit = "ps"
stretch = true
