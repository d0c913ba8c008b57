# ============================================================================
# npn_pcell.py    npn13G2 from the kit's SG13_dev PCell, one GDS each Nx
# ============================================================================
#
# Run as: klayout -zz -r src/npn_pcell.py -rd nx=1 -rd out=build/npn
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

nx_list = [int(value) for value in str(globals().get("nx", "1")).split(",")]
out_dir = str(globals().get("out", "build/npn"))
os.makedirs(out_dir, exist_ok=True)

for nx in nx_list:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if device is None:
        sys.stderr.write("npn_pcell: SG13_dev has no npn13G2; is KLAYOUT_PATH set?\n")
        sys.exit(1)

    # Static copy.  Nx = 1 keeps the device's own name; wider devices get
    # names of their own, because Magic holds one cell under each name.
    static = layout.create_cell("npn13G2_static")
    static.copy_tree(device)
    layout.delete_cell(device.cell_index())
    static.name = "npn13G2" if nx == 1 else "npn13G2_nx%d" % nx

    path = os.path.join(out_dir, "npn13G2_nx%d.gds" % nx)
    layout.write(path)
    print("npn_pcell: wrote %s" % path)
