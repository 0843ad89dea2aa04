# Run from the project root: klayout -zz -r layout/snapshot.py, after layout/integrators.py.
import os

import pya

ROOT = os.getcwd()
SOURCE = os.path.join(ROOT, "build", "layout")
TARGET = os.path.join(ROOT, "doc", "integrators_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# both integrators side by side
layout = pya.Layout()
top = layout.create_cell("integrators")
x = 0.0
for name in ("int_bp", "int_lp"):
    part = pya.Layout()
    part.read(os.path.join(SOURCE, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

view = pya.LayoutView()
view.show_layout(layout, False)
if os.path.isfile(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(TARGET, 900, 1100)
print(f"wrote {TARGET}")
