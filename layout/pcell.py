"""Write one of the kit's KLayout PCells as a flat GDS cell, for the layout scripts to read.

usage: pcell.py DEVICE CELLNAME OUT.gds NAME=VALUE ...
"""

import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [
    os.path.join(KLAYOUT, "python"),
    os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"),
]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(device, name, path, *settings):
    params = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        params[key] = int(value) if key in ("Nx", "Ny") else value
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcell.py: no PCell {device} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
