# Kit PCell to GDS

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db

# The kit's PCell code imports pya, which the standalone module calls klayout.db.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

out, cell_name, device = sys.argv[1:4]
params = dict(arg.split("=", 1) for arg in sys.argv[4:])

# instantiate and flatten
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell_name)
pcell = layout.create_cell(device, "SG13_dev", params)
if pcell is None:
    sys.exit(f"no PCell {device} in SG13_dev")
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)

# drop the pins and texts, which would name nets in the block
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == 2 or info.layer == 63:
        top.shapes(index).clear()

layout.write(out)
print(f"pcell {device} {' '.join(sys.argv[4:])} -> {out}")
