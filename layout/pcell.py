import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(kind, "SG13_dev", json.loads(params))
if variant is None:
    raise RuntimeError(f"no PCell {kind} in SG13_dev")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(top.cell_index())
layout.write(out, options)
