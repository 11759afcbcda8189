import json
import sys

import pya

# one request a line (kind, name, params, out); the answer names the cell once its file is written
for line in sys.stdin:
    request = json.loads(line)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(request["kind"], "SG13_dev", request["params"])
    if variant is None:
        raise RuntimeError(f"no PCell {request['kind']} in SG13_dev")

    top = layout.create_cell(request["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(request["out"], options)
    print(f"pcell written {request['name']}", flush=True)
