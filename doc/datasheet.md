# umber-pulse datasheet

umber-pulse multiplies a 100 MHz reference by N = 24 to 29 and gives four quadrature
phases at 2.4 to 2.9 GHz on IHP SG13G2. Every figure here is from schematic netlists with
estimated wire loads. Nothing is drawn or extracted yet.

## Ports

| Port | Direction | Rail | Function |
|---|---|---|---|
| REFIN | in | VDD | 100 MHz reference, 1.2 V square or AC-coupled sine of 0.4 Vpp or more |
| P3..P0 | in | VDD | N - 16 |
| B2..B0 | in | VDD | band code, higher is faster |
| GAIN2..GAIN0 | in | VDD | R1 trim, 0 is the largest R1 |
| WIN1, WIN0 | in | VDD | lock-window code |
| EN | in | VDD | bias and regulator enable |
| PRESET | in | VDD | sets every filter node to VREG/2 |
| PFDEN | in | VDD | PFD enable (low holds UP and DN low) |
| CKIP, CKIN | out | VCC | 0 degree differential CML clock |
| CKQP, CKQN | out | VCC | 90 degree differential CML clock |
| REF | out | VDD | squared reference for the control logic |
| DIV | out | VDD | divider output |
| WIDE | out | VDD | lock-window flag, valid at the next REF rising edge |
| VCC, VDD, VSS | supply | | 2.5 V and 1.2 V, both within 5% |

## Operating conditions

| Corner | MOS | Passives and HBT | Temperature | VDD | VCC |
|---|---|---|---|---|---|
| typical | tt | typical | 25 C | 1.20 V | 2.500 V |
| slow | ss | wcs | 125 C | 1.14 V | 2.375 V |
| fast | ff | bcs | -40 C | 1.26 V | 2.625 V |

## Ring frequency

Ring bench (v2i, ring and four buffers) in `signoff run signoff/pll.toml` on commit
edb1545 (the ring bench finished, the run was stopped later for a loop-bench change),
schematic netlists, frequency in GHz at VTUNE 0.2, 0.5 and 0.8 V. Band
code 7 is the fastest. The fast-to-slow ratio at band 4 and VTUNE 0.5 V is 1.72, against
the 1.5 that the plan assumed, so the bands were widened to cover both ends. The supply
sensitivity misses the plan's 0.2 %/V, mostly through the band switches, whose gate drive
follows VCC.

| Band | typical 0.2 | typical 0.5 | typical 0.8 | slow 0.2 | slow 0.5 | slow 0.8 | fast 0.2 | fast 0.5 | fast 0.8 |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.676 | 2.025 | 2.428 | 1.337 | 1.552 | 1.811 | 2.093 | 2.633 | 3.174 |
| 1 | 1.804 | 2.177 | 2.607 | 1.436 | 1.666 | 1.941 | 2.253 | 2.830 | 3.409 |
| 2 | 1.952 | 2.354 | 2.813 | 1.551 | 1.796 | 2.089 | 2.439 | 3.060 | 3.679 |
| 3 | 2.127 | 2.560 | 3.052 | 1.685 | 1.949 | 2.261 | 2.658 | 3.330 | 3.994 |
| 4 | 2.337 | 2.805 | 3.333 | 1.844 | 2.127 | 2.461 | 2.921 | 3.651 | 4.365 |
| 5 | 2.591 | 3.100 | 3.666 | 2.034 | 2.339 | 2.696 | 3.242 | 4.038 | 4.804 |
| 6 | 2.906 | 3.458 | 4.062 | 2.265 | 2.592 | 2.972 | 3.643 | 4.512 | 5.330 |
| 7 | 3.304 | 3.898 | 4.536 | 2.546 | 2.896 | 3.298 | 4.154 | 5.099 | 5.961 |

| Figure | typical | slow | fast |
|---|---|---|---|
| f_fixed_ghz | 2.805 | 2.127 | 3.651 |
| f_sat_ghz | 4.695 | 3.496 | 5.997 |
| kv_ghz_per_v | 1.776 | 1.076 | 2.748 |
| power_ring_mw | 7.908 | 7.003 | 8.402 |
| power_buf_mw | 14.03 | 11.81 | 15.51 |
| vce_max_v | 1.272 | 1.214 | 1.373 |
| vcc_sens_pct_per_v | -1.514 | -3.852 | -0.7127 |

## Block figures

The rows of every block bench, their limits and their figures at each corner are in the
results table of the README. The figures below come from the block engineers' own
`make bench` runs at typical, outside the sign-off command.

| Block | Figure at typical |
|---|---|
| refrx | 0.22 ns delay and 50.8% duty from a square input, 0.41 ns and 53.7% from a 0.4 Vpp sine |
| pfd | reset delay 0.39 ns, lock window 1.25 to 1.77 ns over WIN codes, 132 uW |
| lpf | preset 0.498 V, R1 about 112 to 39 kOhm over GAIN codes, C3 12 pF |
| ldo | VREG 0.997 V, 0.27 mW |
| bias | 50 uA outputs (49.7 to 50.2 uA), VREF 1.0015 V, 0.34 mW |
| v2i | ITUNE 66.6 uA at 0 V to 26.9 uA at 1.0 V, saturating at VTUNE 0.85 V, 69 fF input |
| cmlbuf | 358 mV swing, 20.7 ps delay, 1.40 mA |
| div23_cml | divides to 9 GHz, 3.76 mW |
| cml2cmos | 423 ps delay, +7.6 ps width error on a 0.5 ns pulse, 1.47 mW |
| mmd with pulse generator | 10.99 mW at N = 29 |
