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
    "cmim_fixed": ("cmim", {"w": "3u", "l": "3u"}),
    "cmim_unit": ("cmim", {"w": "2.55u", "l": "2.55u"}),
    "npn_x8": ("npn13G2", {"Nx": 8}),
    "phv_m1": ("pmosHV", {"w": "16u", "l": "4u", "ng": 4}),
    "phv_m2": ("pmosHV", {"w": "12.8u", "l": "4u", "ng": 4}),
    "phv_m3": ("pmosHV", {"w": "4u", "l": "4u", "ng": 1}),
    "phv_m4": ("pmosHV", {"w": "8.64u", "l": "4u", "ng": 2}),
    "phv_pair": ("pmosHV", {"w": "80u", "l": "0.45u", "ng": 16}),
    "rppd_mirror": ("rppd", {"w": "1u", "l": "19u", "b": 0}),
    "rppd_degen": ("rppd", {"w": "1u", "l": "17u", "b": 0}),
    "rppd_ref": ("rppd", {"w": "0.5u", "l": "25u", "b": 0}),
    "rppd_buf_tail": ("rppd", {"w": "4u", "l": "2.2u", "b": 0}),
    "rppd_buf_bias": ("rppd", {"w": "1u", "l": "22.8u", "b": 0}),
    "rppd_buf_top": ("rppd", {"w": "4u", "l": "1.4u", "b": 0}),
    "rppd_buf_load": ("rppd", {"w": "4u", "l": "3.6u", "b": 0}),
}

# Resistors of the v2i lie along x, with the body from (0, 0) to (l, w)
TURNED = {"rppd_mirror", "rppd_degen", "rppd_ref"}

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
    cell.insert(pya.DCellInstArray(variant.cell_index(), turn))
    cell.flatten(True)

# Only the named cells are written, so that no PCell context cell reaches Magic.
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
for name in DEVICES:
    options.add_this_cell(layout.cell(name).cell_index())
layout.write(out, options)
