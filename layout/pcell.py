# IHP PCell to GDS
import pya

# Read the PCell's parameters from -rd params_text, as name=value pairs split by ;
library = pya.Library.library_by_name("SG13_dev")
params = {}
for pair in filter(None, params_text.split(";")):
    key, value = pair.split("=", 1)
    params[key] = value

# Flatten into a fresh cell so the GDS needs no library
layout = pya.Layout()
layout.dbu = 0.001
target = layout.create_cell(name)
variant = layout.create_cell(device, "SG13_dev", params)
if variant is None:
    raise SystemExit(f"no PCell {device}")
target.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
target.flatten(True)
layout.write(out)
print(f"{name}: {device} {params_text}")
