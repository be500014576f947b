# Runs inside KLayout: klayout -zz -r pcells.py -rd variants=FILE.json -rd out=FILE.gds
# with KLAYOUT_PATH set to the kit's klayout folder, so that the SG13_dev library is registered.
import json
import sys

import pya

with open(variants) as handle:  # noqa: F821 (set by -rd)
    request = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = request.get("technology", "sg13g2")
library = request.get("library", "SG13_dev")
if pya.Library.library_by_name(library) is None:
    sys.stderr.write(f"pcells: library {library} is not registered (KLAYOUT_PATH?)\n")
    sys.exit(2)

top = layout.create_cell("devices")
for variant in request["variants"]:
    pcell = layout.create_cell(variant["pcell"], library, variant["params"])
    if pcell is None:
        sys.stderr.write(f"pcells: {library} has no PCell {variant['pcell']}\n")
        sys.exit(2)
    if pcell.bbox().empty():
        sys.stderr.write(f"pcells: {variant['pcell']} {variant['params']} drew nothing\n")
        sys.exit(2)
    static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    static.name = variant["name"]
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))

layout.cleanup()
layout.write(out)  # noqa: F821 (set by -rd)
