# ------------------------------------------------------------------------------------------
# png.py: generates doc/img/CELL_layout.png from the built GDS
# ------------------------------------------------------------------------------------------
# Run with KLayout's Python ($PYTHON_EXE) after `make layout`.
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELL = sys.argv[1] if len(sys.argv) > 1 else "gm_int"
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/img/{CELL}_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900

# drawn layers shown (GDS layer, datatype)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
         (71, 20), (89, 44), (68, 5), (69, 5), (70, 5), (71, 5)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

layout = view.cellview(0).layout()
for props in view.each_layer():
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in SHOWN
view.zoom_fit()

box = layout.top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height}, {os.path.getsize(PNG)} bytes)")
