# ==========================================================================
# mi_ta_png.py
# Generates the layout picture doc/figures/mi_ta_layout.png
# ==========================================================================

# Run as: klayout -zz -r layout/mi_ta_png.py (make layout-png)

import os

import pya

GDS = "build/layout/mi_ta.gds"
PNG = "doc/figures/mi_ta_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000

if not os.path.isfile(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG}, {WIDTH} x {height} pixels")
