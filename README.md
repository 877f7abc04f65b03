# umber-pulse

umber-pulse is an integer-N clock synthesizer IP on IHP SG13G2 for the DRAM PHY of a
memory controller. It multiplies a 100 MHz reference by N = 24 to 29 and gives four
quadrature phases at 2.4 to 2.9 GHz, taken straight from the stages of a four-stage
npn13G2 CML ring with a 3-bit band bank. The loop filter is a switched-resistor network
with no charge pump: the PFD switches C1 to a regulated 1.0 V rail or to ground through
R1, and non-overlapping pulses cut from the divider's stage outputs gate R2 and R3, so
that ripple on C1 never reaches the tuning node and R3 acts about N/2 times larger.

```
 REFIN - refrx - REF -+---------- pfd -- UP/DN --+        VREG (1.0 V) - ldo - bias
                      |           ^ DIV          v
                      |                         lpf -- VTUNE -- v2i -- ITUNE -- ring -- PH0..PH3 -- cmlbuf x4 -- CKI, CKQ
                      |           P2, P3 - pulsegen <- stage pulses <- mmd <- cmlbuf (stage 1) <-+
                      +- control logic (not built yet): band, gain, preset, enable, lock, error
```

## Results

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice, xschem, tclsh, python3
with numpy, pytest and matplotlib, and the sign-off command `signoff`, which is the
project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. While rows
stand on the pending list (signoff/pending) it ends with SIGNOFF OPEN.

Run the main job (netlists from the schematics, then every bench at every corner under
the sign-off command):

    make signoff

Pass the tests (the measurement code and its checks):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of every leaf schematic in build/netlist |
| `make bench BLOCK=ring CORNER=typical` | one bench at one corner, outside the sign-off command |
| `make loop CORNER=typical N=29` | the closed transistor loop with its lock-voltage search |
| `make test` | pytest on the measurement package |
| `make signoff` | `signoff run signoff/pll.toml` |

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a block, sizes explained beside each device |
| spice/ | the levels above the leaf cells: mmd.spice and umber_pulse.spice |
| benches/ | ngspice decks for every leaf cell, and the loop bench (loop.tcl) |
| python/umber_pulse/ | the effective-resistance bench and the spur, TIE and lock-frequency extraction |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots |
| tools/ | the schematic placer and the bench runner |
