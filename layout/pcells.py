# ==========================================================================
# pcells.py: kit PCells for the DAC array and drivers
# ==========================================================================
"""Write build/gds/pcells.gds: every kit device that layout/cdac.py places.

Runs under KLayout's Python ($PYTHON_EXE), one PCell at a time.
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# name: (pcell, parameters)
DEVICES = {
    "unit_cmim":  ("cmim",  {"w": "1.8u", "l": "1.8u"}),
    "nmos_t":     ("nmos",  {"w": "4u", "l": "0.13u", "ng": "2"}),
    "pmos_t":     ("pmos",  {"w": "10u", "l": "0.13u", "ng": "4"}),
    "nmos_16":    ("nmos",  {"w": "2u", "l": "0.13u", "ng": "1"}),
    "pmos_16":    ("pmos",  {"w": "5u", "l": "0.13u", "ng": "2"}),
    "nmos_8":     ("nmos",  {"w": "1u", "l": "0.13u", "ng": "1"}),
    "pmos_8":     ("pmos",  {"w": "2.5u", "l": "0.13u", "ng": "1"}),
    "nmos_4":     ("nmos",  {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "pmos_4":     ("pmos",  {"w": "1.25u", "l": "0.13u", "ng": "1"}),
    "nmos_2":     ("nmos",  {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "pmos_2":     ("pmos",  {"w": "0.65u", "l": "0.13u", "ng": "1"}),
    "nmos_1":     ("nmos",  {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "pmos_1":     ("pmos",  {"w": "0.32u", "l": "0.13u", "ng": "1"}),
    "tap_vss":    ("ptap1", {"w": "34u", "l": "0.78u"}),
    "tap_vrefp":  ("ntap1", {"w": "34u", "l": "1u"}),
}


def main(out):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    kept = []
    for name, (pcell, parameters) in DEVICES.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"SG13_dev has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        # The kit's net and device names (sub!, well) would name nets in
        # Magic's extraction, so only our own labels remain.
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(text)
        kept.append(cell.cell_index())
    options = pya.SaveLayoutOptions()
    options.select_all_cells = False
    for index in kept:
        options.add_cell(index)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out, options)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pcells.gds")
