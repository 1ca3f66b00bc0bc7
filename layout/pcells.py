# Generate the IHP PCell variants listed in a JSON file into one GDS, one variant at a time.
# Run as: klayout -zz -r layout/pcells.py -rd requests=FILE.json -rd output=FILE.gds
import json
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev PCell library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

with open(requests) as handle:  # noqa: F821 (set by -rd)
    wanted = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001
keep = []
for name, request in sorted(wanted.items()):
    if library.layout().pcell_declaration(request["pcell"]) is None:
        raise SystemExit(f"no PCell {request['pcell']} in SG13_dev")
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"PCell {request['pcell']} drew nothing for {request['params']}")
    static = layout.create_cell(name)
    static.copy_tree(variant)
    keep.append(static.cell_index())

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.clear_cells()
for index in keep:
    options.add_cell(index)
layout.write(output, options)  # noqa: F821
print(f"{len(keep)} PCell variants written to {output}")  # noqa: F821
