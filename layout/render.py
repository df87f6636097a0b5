# rg_core layout picture
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "rg_core.gds"
PNG = ROOT / "doc" / "rg_core_layout.png"
PROPERTIES = Path(sys.argv[1]) if len(sys.argv) > 1 else None

# Draw only the layers that show the floorplan
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
if PROPERTIES:
    view.load_layer_props(str(PROPERTIES))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.zoom_fit()
view.save_image(str(PNG), 700, 860)
print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
