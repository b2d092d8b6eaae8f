import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"

for name, (pcell, params) in json.load(open(spec)).items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no pcell {pcell} for {name}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.cleanup()
layout.write(out)
