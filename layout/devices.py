import os
import re

import pya

DEVICES = {
    "npn_x1": ("npn13G2", {"Nx": 1}),
    "npn_x4": ("npn13G2", {"Nx": 4}),
    "npn_x6": ("npn13G2", {"Nx": 6}),
    "nhv_switch": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}),
    "nhv_shift": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}),
    "phv_shift": ("pmosHV", {"w": "0.5u", "l": "8u", "ng": 1}),
    "rppd_load": ("rppd", {"w": "2u", "l": "3.1u", "b": 0}),
    "rppd_input": ("rppd", {"w": "4u", "l": "5.9u", "b": 0}),
    "rppd_latch": ("rppd", {"w": "4u", "l": "13.8u", "b": 0}),
    "rppd_top": ("rppd", {"w": "10u", "l": "3.6u", "b": 0}),
    "rppd_bias": ("rppd", {"w": "1u", "l": "18.2u", "b": 0}),
    "rppd_tune": ("rppd", {"w": "1u", "l": "20.9u", "b": 0}),
    "cmim_fixed": ("cmim", {"w": "2.395u", "l": "2.395u"}),
    "cmim_unit": ("cmim", {"w": "2.55u", "l": "2.55u"}),
    "rppd_buf_tail": ("rppd", {"w": "4u", "l": "2.2u", "b": 0}),
    "rppd_buf_bias": ("rppd", {"w": "1u", "l": "22.8u", "b": 0}),
    "rppd_buf_top": ("rppd", {"w": "4u", "l": "1.4u", "b": 0}),
    "rppd_buf_load": ("rppd", {"w": "4u", "l": "3.6u", "b": 0}),

    # v2i
    "npn_x8": ("npn13G2", {"Nx": 8}),
    "phv_mirror": ("pmosHV", {"w": "16u", "l": "4u", "ng": 4}),
    "phv_floor": ("pmosHV", {"w": "8.64u", "l": "4u", "ng": 2}),
    "phv_start": ("pmosHV", {"w": "1.92u", "l": "4u", "ng": 1}),
    "phv_trim": ("pmosHV", {"w": "8u", "l": "4u", "ng": 2}),
    "phv_sink": ("pmosHV", {"w": "1.6u", "l": "4u", "ng": 1}),
    "phv_source": ("pmosHV", {"w": "10.66u", "l": "4u", "ng": 2}),
    "phv_input": ("pmosHV", {"w": "40u", "l": "0.45u", "ng": 8}),
    "phv_copy": ("pmosHV", {"w": "20u", "l": "2u", "ng": 2}),
    "phv_bridge": ("pmosHV", {"w": "40u", "l": "0.45u", "ng": 5}),
    "phv_pullup": ("pmosHV", {"w": "0.5u", "l": "20u", "ng": 1}),
    "nhv_follow": ("nmosHV", {"w": "20u", "l": "1u", "ng": 2}),
    "nhv_sink": ("nmosHV", {"w": "3.18u", "l": "4u", "ng": 1}),
    "nhv_bias": ("nmosHV", {"w": "2u", "l": "4u", "ng": 1}),
    "nhv_decode": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "cmim_filter": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "cmim_divider": ("cmim", {"w": "31.6u", "l": "31.6u"}),
    "cmim_start": ("cmim", {"w": "8u", "l": "8u"}),
    "rppd_mirror": ("rppd", {"w": "1u", "l": "19u", "b": 0}),
}

# LDO
DEVICES.update({
    "ldo_pair": ("nmosHV", {"w": "20u", "l": "1u", "ng": 4}),
    "ldo_load": ("pmosHV", {"w": "8u", "l": "1u", "ng": 2}),
    "ldo_diode": ("nmosHV", {"w": "40u", "l": "2u", "ng": 4}),
    "ldo_tail": ("nmosHV", {"w": "20u", "l": "2u", "ng": 2}),
    "ldo_sink": ("nmosHV", {"w": "32u", "l": "2u", "ng": 4}),
    "ldo_enable": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": 2}),
    "ldo_pass": ("nmosHV", {"w": "20u", "l": "0.5u", "ng": 4}),
    "ldo_switch": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "ldo_pullup": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}),
    "ldo_gate_cap": ("cmim", {"w": "57.7u", "l": "57.7u"}),
    "ldo_output_cap": ("cmim", {"w": "58u", "l": "58u"}),
})

# These resistors lie along x, with the body from (0, 0) to (l, w)
TURNED = {"rppd_mirror"}

# The v2i's pull-ups stand upright, with the channel along y from (0, 0) to (w, l)
UPRIGHT = {"phv_pullup"}

# FOLDED RESISTORS
# Each resistor of a block's schematic gets its own cell, BLOCK_NAME, of one segment. A long
# one is drawn as several equal segments in series; each joint adds two contact ends (35 Ohm um
# each on rppd), so the segments are shortened by that much body to keep the total. The v2i
# divider's halves keep the full length, because only their ratio counts and their 32 ends
# would shorten them past the 1% to which LVS holds a merged length.
FOLDS = {"v2i": {"XRA16": 2, "XRB16": 2, "XR3": 2, "XR4": 5, "XR5": 16, "XR6": 16, "XRF1": 2, "XRF2": 2}}
EQUAL_ENDS = {"v2i": {"XR5", "XR6"}}
CONTACT_ENDS = {"rppd": (35e-6, 0.006e-6, 260.0), "rhigh": (80e-6, -0.04e-6, 1360.0), "rsil": (4.5e-6, 0.01e-6, 7.0)}

# BIAS
# RT's one joint takes 1.31 um of its 133.5 um, just inside the 1% of LVS.
DEVICES.update({
    "bias_mirror": ("pmosHV", {"w": "16u", "l": "1u", "ng": 2}),
    "bias_pair": ("pmosHV", {"w": "16u", "l": "2u", "ng": 2}),
    "bias_tail": ("pmosHV", {"w": "3.2u", "l": "1u", "ng": 1}),
    "bias_source": ("pmosHV", {"w": "4u", "l": "4u", "ng": 1}),
    "bias_switch": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "bias_pullup": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}),
    "bias_sink": ("nmosHV", {"w": "40u", "l": "2u", "ng": 4}),
    "bias_diode": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}),
    "bias_load": ("nmosHV", {"w": "4u", "l": "8u", "ng": 1}),
    "bias_kick": ("nmosHV", {"w": "2u", "l": "1u", "ng": 1}),
    "bias_sense": ("nmosHV", {"w": "1u", "l": "2u", "ng": 1}),
    "bias_hold": ("nmosHV", {"w": "0.5u", "l": "4u", "ng": 1}),
    "bias_cap": ("cmim", {"w": "20u", "l": "20u"}),
    "bias_comp": ("cmim", {"w": "26u", "l": "26u"}),
})
FOLDS["bias"] = {"XRT": 2, "XR1": 3, "XR2A": 8, "XR2B": 8, "XR3": 8}
TURNED.add("bias_XRT")

# DIV23_CML
# REP and REN keep their whole length in each of their two segments, because the joint's
# contact ends would take them past the 1% of LVS.
DEVICES.update({
    "div_modulus": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "div_cmim_bias": ("cmim", {"w": "8u", "l": "8u"}),
    "div_cmim_reference": ("cmim", {"w": "6u", "l": "6u"}),
})
FOLDS["div23_cml"] = {"XREP": 2, "XREN": 2, "XRP2": 4}
EQUAL_ENDS["div23_cml"] = {"XREP", "XREN"}


def metres(text):
    scale = {"u": 1e-6, "n": 1e-9}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def block_resistors(path, block):
    resistors = {}
    inside = False
    folds = FOLDS.get(block, {})
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words[:2] == [".subckt", block]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].upper().startswith("XR"):
                model = words[4]
                params = dict(re.findall(r"(\w+)=(\S+)", line))
                width = metres(params["w"])
                length = metres(params["l"])
                count = folds.get(words[0], 1)
                end, widening, sheet = CONTACT_ENDS[model]
                joint = 0.0 if words[0] in EQUAL_ENDS.get(block, ()) else 2 * end / width * (width + widening) / sheet
                segment = (length - (count - 1) * joint) / count
                resistors[words[0]] = (model, round(width * 1e6, 3), round(segment * 2e8) / 200.0, count)
    if not resistors:
        raise SystemExit(f"no {block} resistors in {path}")
    return resistors


tables = {}
for path in netlists.split():
    block = os.path.basename(path)[: -len(".spice")]
    tables[block] = block_resistors(path, block)
    for name, (model, width, segment, count) in tables[block].items():
        DEVICES[f"{block}_{name}"] = (model, {"w": f"{width}u", "l": f"{segment}u", "b": 0})

# One flat cell for each device size of the drawn blocks, named as their scripts place it
layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, params) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    turn = pya.DTrans()
    if name in TURNED:
        turn = pya.DTrans(pya.DTrans.R270, pya.DVector(0, float(params["w"].rstrip("u"))))
    if name in UPRIGHT:
        turn = pya.DTrans(pya.DTrans.R90, pya.DVector(float(params["w"].rstrip("u")), 0))
    cell.insert(pya.DCellInstArray(variant.cell_index(), turn))
    cell.flatten(True)

# Only the named cells are written, so that no PCell context cell reaches Magic.
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
for name in DEVICES:
    options.add_this_cell(layout.cell(name).cell_index())
layout.write(out, options)

# segment count and length of each folded resistor, for the block's script
for block, resistors in tables.items():
    with open(out.replace(".gds", f"_{block}.tcl"), "w") as table:
        for name, (model, width, segment, count) in resistors.items():
            table.write(f"set ::segments({name}) {{{count} {segment} {width}}}\n")
