# umber-pulse

umber-pulse is an integer-N clock synthesizer IP on IHP SG13G2 for the DRAM PHY of a
memory controller. It multiplies a 100 MHz reference by N = 24 to 29 and gives four
quadrature phases at 2.4 to 2.9 GHz, taken straight from the stages of a four-stage
npn13G2 CML ring with a 3-bit band bank. The loop filter is a switched-resistor network
with no charge pump. The PFD switches C1 to a regulated 1.0 V rail or to ground through
R1, and non-overlapping pulses cut from the divider's stage outputs gate R2 and R3, so
ripple on C1 never reaches the tuning node and R3 acts about N/2 times larger.

```
 REFIN - refrx - REF -+---------- pfd -- UP/DN --+        VREG (1.0 V) - ldo - bias
                      |           ^ DIV          v
                      |                         lpf -- VTUNE -- v2i -- ITUNE -- ring -- PH0..PH3 -- cmlbuf x4 -- CKI, CKQ
                      |           P2, P3 - pulsegen <- MO2..MO4 <- mmd <- cmlbuf (stage 1) <-+
                      +- control logic (not built yet): band, gain, preset, enable, lock, error
```

## Results

Every figure is from schematic netlists with estimated wire loads, under
`signoff run` at the corners of the specification (typical: tt, 25 C, 1.2 V and 2.5 V;
slow: ss and wcs, 125 C, -5%; fast: ff and bcs, -40 C, +5%). The block rows come from
`.ci/run` on a fresh clone of commit a3afd8c (SIGNOFF OPEN, 26 of 44 rows met, the rest
on the pending list). The loop rows belong to the loop bench's two runs (below), which
have not finished a whole run on the final netlists yet; a dash marks a figure that no
run has given. The last rows are the project's own, from the block benches.

| Row | Limit | Typical | Slow | Fast | Made by | Status |
|---|---|---|---|---|---|---|
| lock_typical | max 100 ppm | - |  |  | loop bench, settling run | not measured |
| lock | max 100 ppm | - | - | - | loop bench, settling run | not measured |
| transistor_count | max 0 | - | - | - | loop bench, transistor run | not measured |
| transistor_correction | min 1 % | - | - | - | loop bench, transistor run | not measured |
| band_low | max 2.4 GHz | 1.676 | 1.337 | 2.093 | ring bench | met |
| band_high | min 2.9 GHz | 4.536 | 3.298 | 5.961 | ring bench | met |
| band_overlap | min 10 % | 61.53 | 56.61 | 65.08 | ring bench | met |
| ref_spur | max -35 dBc | - | - | - | loop bench, transistor run | not measured |
| det_jitter | max 6 ps | - | - | - | loop bench, settling run | not measured |
| r3_on_time | max 1.0 ns | 0.7111 | 0.7164 | 0.7034 | reff bench | met |
| r3_multiplication | min 10 | 14.22 | 14.05 | 14.41 | reff bench | met |
| pulse_gap | min 0 ps | - | - | - | loop bench, transistor run | not measured |
| bandwidth | min 1.5, max 3.0 MHz | - | - | - | model, not built yet | not measured |
| phase_margin | min 50 deg | - | - | - | model, not built yet | not measured |
| lock_time | max 10 us | - | - | - | model, not built yet | not measured |
| integrated_jitter | max 10 ps |  | - |  | model, not built yet | not measured |
| model_agreement | max 20 % | - | - | - | model comparison, not built yet | not measured |
| power | max 50 mW | - |  |  | loop bench, transistor run | not measured |
| quadrature | min -5, max 5 ps | - | - | - | mismatch bench, not built yet | not measured (stretch) |
| supply_jitter | max 3 ps | - | - | - | model, not built yet | not measured (stretch) |
| logic_bench | max 0 | - |  |  | logic bench, not built yet | not measured |
| logic_reset | max 0 | - |  |  | logic bench, not built yet | not measured |
| logic_setup | min 0 ns | - |  |  | logic flow, not built yet | not measured |
| logic_hold | min 0 ns | - |  |  | logic flow, not built yet | not measured |
| logic_route | max 0 | - |  |  | logic flow, not built yet | not measured |
| pfd_wide_in_lock | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_wide_miss | max 0 | 0 | 0 | 0 | pfd bench | met |
| pfd_enable | max 0 | 0 | 0 | 0 | pfd bench | met |
| refrx_duty_square | min 45, max 55 % | 50.81 | 51.09 | 50.54 | refrx bench | met |
| refrx_duty_sine | min 45, max 55 % | 53.71 | 53.36 | 54.01 | refrx bench | met |
| div23_cml_ratio2 | min 1.95, max 2.05 | 2 | 1.999 | 2 | div23_cml bench | met |
| div23_cml_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_cml bench | met |
| div23_cml_fmax | min 5 GHz | 9 | 6.5 | 10 | div23_cml bench | met |
| div23_cml_vce | max 1.5 V | 1.326 | 1.199 | 1.413 | div23_cml bench | met |
| cml2cmos_width | min -40, max 40 ps | 7.576 | -3.215 | 14.57 | cml2cmos bench | met |
| ldo_vreg | min 0.97, max 1.03 V | 0.997 | 0.9951 | 0.9987 | ldo bench | met |
| bias_vref | min 0.97, max 1.03 V | 1.001 | 1.001 | 0.9994 | bias bench | met |
| bias_current_low | min 35 uA | 49.75 | 44.07 | 59.46 | bias bench | met |
| bias_current_high | max 65 uA | 50.15 | 44.5 | 59.9 | bias bench | met |
| div23_tspc_ratio2 | min 1.95, max 2.05 | 2 | 2 | 2 | div23_tspc bench | met |
| div23_tspc_ratio3 | min 2.95, max 3.05 | 3 | 3 | 3 | div23_tspc bench | met |
| mmd_count_29_fmax | min 28.5, max 29.5 | 29 | 29 | 29 | mmd bench | met |
| mmd_count_24_fmax | min 23.5, max 24.5 | 24 | 24 | 24 | mmd bench | met |
| mmd_vce | max 1.5 V | 1.233 | 1.15 | 1.433 | mmd bench | met |
| pulse_gaps_open_loop | min 500 ps | 774.2 | 679.5 | 834.6 | pulsegen bench | met |
| r3_pulse_n24 | max 1.0 ns | 0.8366 | 0.8294 | 0.8478 | pulsegen bench | met |

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, OpenVAF, tclsh,
and python3 with numpy, pytest and matplotlib. Sign-off is the command `signoff`, which
the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand on the pending list (signoff/pending) a clean run ends with
SIGNOFF OPEN.

Run the main job, which netlists the schematics and runs every bench of the sign-off
configuration at every corner (about 15 minutes on eight cores):

    make signoff

Pass the tests of the measurement code and the fitted model:

    make test

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of every leaf schematic in build/netlist |
| `make bench BLOCK=ring CORNER=typical` | one bench at one corner, outside the sign-off command |
| `make loop CORNER=typical N=29` | the closed loop with all 40 periods on transistors |
| `make test` | pytest on python/umber_pulse and the fitted model |
| `make signoff` | `signoff run signoff/pll.toml` |

.ci/run installs what it uses, runs `make netlist` and `make test`, prints the pending
list and runs `signoff run` on each configuration in signoff/.

## The loop bench

benches/loop.tcl runs at N = 29. An open-loop transistor search (v2i, ring, buffers and
divider with C3 held) finds the lock voltage to 0.3 mV by the secant method on the DIV
period. A small deck of the PFD, filter, pulse generator, bias, regulator and v2i, fed
with DIV and the modulus pulses at the timing that the search measured, finds the lock
phase as the skew at which no net charge enters C3. Every filter node then starts at
the lock voltage by .ic, and the reference starts 50 ps off that phase.

A 10-cycle run of the whole IP on transistors (netlists of an earlier version, typical
corner) took 1817 s of CPU
(200 points a VCO cycle, one thread, 15 s of CPU a simulated nanosecond), so 40 cycles
with the search would take about two hours a corner. The bench therefore uses the
specification's two runs:

- the settling run: 40 reference periods with the oscillator and divider replaced by
  models/vcodiv.va, a phase-domain Verilog-A model fitted at that corner to the search
  runs (tuning law, DIV and modulus pulse phases, edge times), and every other block on
  transistors. It gives `lock_ppm` and `tie_pp_ps`.
- the transistor run: eleven REF edges (ten periods after the step) with every leaf cell
  on transistors, started in lock. It gives `count_error`, `correction_pct` (taken
  against the lock phase found before the run), `spur_dbc`, `gap_ps` and `power_mw`.

`make loop` runs all 40 periods on transistors instead. Neither arrangement has finished
a whole run on the final netlists yet, so no loop figure is recorded here, and the loop
bench is not yet a bench of signoff/pll.toml: its rows stand on the pending list until a
whole run at each corner is recorded. `make bench BLOCK=loop CORNER=typical` runs the
two-run arrangement outside the sign-off command (about 45 minutes a corner on one thread
at 100 points a VCO cycle). Once a whole run is recorded, the bench joins the
configuration as `[[bench]]` loop with `command = "tclsh benches/loop.tcl"`, every leaf
cell under `cell` and `minutes = 100`.

doc/lock_transient.png shows the phase error, frequency error and VTUNE of a 40-cycle
run at typical from an earlier version of the bench, with the divider replaced by its
stand-in and a start error of 303 ps, as its title says. It is not a figure of the final
netlists.

The transistor deck contains no ideal element between the blocks. Static control bits
(band, gain, N, window, enables) come from DC sources, because the control logic is not
built yet. The deck holds the divider clock 0.35 V apart by .ic while the operating
point is found, because ngspice finds none with the ring balanced, and the whole-IP
deck also starts the ring with a 60 ps, 200 uA current pulse into one ring output at
t = 0. Both act before the first REF edge only.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block, sizes explained beside each device |
| spice/ | the levels above the leaf cells: mmd.spice and umber_pulse.spice |
| models/ | the fitted oscillator and divider in Verilog-A for the settling run |
| benches/ | an ngspice deck for every leaf cell, the loop bench and its fit procedures |
| python/umber_pulse/ | the effective-resistance bench and the spur, TIE and lock-frequency extraction |
| tests/ | pytest tests, with inputs written here in tests/cases/ (stand-in blocks among them) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, datasheet, failure notes and plots |
| tools/ | the schematic placer, the bench runner and the VCE probe writer |

The leaf schematics were first written as SPICE subcircuits and placed by
tools/spice2sch.tcl; the schematics are the source from then on.
