# Kit PCells for the core, run by core.py through klayout -zz
import json
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

with open(spec_file) as handle:  # noqa: F821  set with klayout -rd
    variants = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001

# One variant at a time, each copied into a plain cell of its own name, so that
# the GDS holds no library proxies.
for name, (pcell, params) in variants.items():
    source = layout.create_cell(pcell, "SG13_dev", params)
    if source is None:
        raise SystemExit(f"pcells: {pcell} {params} gave no cell")
    target = layout.create_cell(name)
    target.copy_shapes(source)
    target.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in variants:
        layout.delete_cell(cell.cell_index())
layout.write(out_file)  # noqa: F821
