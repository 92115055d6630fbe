# PCell runner inside klayout -zz
import json
import os
import sys

import pya

request = json.load(open(spec))  # noqa: F821 (spec comes from -rd)
library = pya.Library.library_by_name(request["library"])
if library is None:
    print(f"no PCell library {request['library']} under KLAYOUT_PATH")
    sys.exit(3)

for item in request["cells"]:
    layout = pya.Layout()
    layout.technology_name = request["technology"]
    declaration = library.layout().pcell_declaration(item["pcell"])
    if declaration is None:
        print(f"no PCell {item['pcell']} in {request['library']}")
        sys.exit(3)
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(item["params"]) - known)
    if unknown:
        print(f"PCell {item['pcell']} has no parameter {', '.join(unknown)}")
        sys.exit(3)

    # Flatten the library proxy into a plain cell of our own name
    proxy = layout.create_cell(item["pcell"], request["library"], item["params"])
    top = layout.create_cell(item["cell"])
    top.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        print(f"PCell {item['pcell']} drew nothing for {item['params']}")
        sys.exit(3)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(item["gds"] + ".part", options)
    os.replace(item["gds"] + ".part", item["gds"])
    print(f"made {item['cell']}")
