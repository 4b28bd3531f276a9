"""ILFD device cells from the kit's PCells"""

import os
import sys

# Put the kit's PCell library on the path
KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
for folder in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(KLAYOUT_TECH, folder))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# name: (PCell, parameters)
DEVICES = {
    "nmos_tail": ("nmos", {"w": "120u", "l": "0.13u", "ng": 24}),
    "nmos_load": ("nmos", {"w": "5u", "l": "0.13u", "ng": 2}),
    "nmos_varactor": ("nmos", {"w": "4.8u", "l": "0.5u", "ng": 2}),
    "nmos_switch0": ("nmos", {"w": "8u", "l": "0.13u", "ng": 4}),
    "nmos_switch1": ("nmos", {"w": "16u", "l": "0.13u", "ng": 8}),
    "nmos_ref": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "nmos_inverter": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "pmos_inverter": ("pmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "cmim_6p00": ("cmim", {"w": "6u", "l": "6u"}),
    "cmim_6p53": ("cmim", {"w": "6.53u", "l": "6.53u"}),
    "cmim_6p11": ("cmim", {"w": "6.11u", "l": "6.11u"}),
    "cmim_8p64": ("cmim", {"w": "8.64u", "l": "8.64u"}),
    "cmim_6p32": ("cmim", {"w": "6.32u", "l": "6.32u"}),
    "cmim_12p9": ("cmim", {"w": "12.9u", "l": "12.9u"}),
    "via_m1_m2": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2"}),
    "via_m2_m3": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3"}),
    "via_m3_m4": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4"}),
    "via_m4_m5": ("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5"}),
    "via_m5_tm1": ("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1"}),
}
for length in ("20", "10", "40", "19.8", "6.2", "19.3", "38"):
    DEVICES["rppd_" + length.replace(".", "p")] = ("rppd", {"w": "0.5u", "l": length + "u"})


def main(target):
    library = pya.Library.library_by_name("SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, values) in DEVICES.items():
        declaration = library.layout().pcell_declaration(pcell)
        parameters = {item.name: item.default for item in declaration.get_parameters()}
        parameters.update(values)
        if pcell == "via_stack":
            parameters.update(vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        print(f"devices: {name} {cell.dbbox()}")

    # Keep only the named cells
    for cell in list(layout.each_cell()):
        if cell.name not in DEVICES:
            layout.delete_cell(cell.cell_index())
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1])
