import json
import os
import sys

import pya

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# drawn layers only: the PCells' pins, texts and thermal markers would become stray labels and shapes
KEPT = {
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0),  # MOS
    (28, 0), (111, 0), (128, 0),  # rppd: SalBlock, EXTBlock, PolyRes
    (36, 0), (67, 0), (126, 0), (129, 0),  # cmim: MIM, Metal5, TopMetal1, Vmim
}

folder, wanted = sys.argv[1], json.loads(sys.argv[2])
os.makedirs(folder, exist_ok=True)

# one device a run of the PCell, each written to its own file
for name, (kind, parameters) in wanted.items():
    layout = pya.Layout()
    top = layout.create_cell(name)
    device = layout.create_cell(kind, "SG13_dev", parameters)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in KEPT:
            top.shapes(index).clear()
    layout.write(os.path.join(folder, name + ".gds"))
