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

Ring bench (v2i, ring and four buffers), schematic, frequency in GHz at VTUNE 0.2, 0.5
and 0.8 V.

RING_TABLE

## Block figures

BLOCK_TABLE
