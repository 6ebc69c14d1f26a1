# =============================================================================
# layout_plot.py    Routed layout of the logic as a PNG
# =============================================================================
# Run with the Python that holds the klayout module ($PYTHON_EXE):
#   layout_plot.py FINAL_GDS OUT_PNG

import sys

import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1:3]

# ---- layers ------------------------------------------------------------------
# ASAP7 GDS numbers of the routing metals, drawn bottom to top. The cell
# layers below M2 are left out, since at this scale they only grey the view.
METALS = [
    ("M2", 20, 0xd04040),
    ("M3", 30, 0x3070d0),
    ("M4", 40, 0x40a040),
    ("M5", 50, 0xd09020),
    ("M6", 60, 0x9040c0),
    ("M7", 70, 0x20a0a0),
]

# ---- view --------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()

for name, layer, colour in METALS:
    metal = lay.LayerPropertiesNode()
    metal.name = name
    metal.source = f"{layer}/0"
    metal.fill_color = colour
    metal.frame_color = colour
    metal.dither_pattern = 0
    view.insert_layer(view.end_layers(), metal)

view.max_hier()
view.zoom_fit()

# ---- image -------------------------------------------------------------------
# A 600-pixel square keeps the PNG small enough to commit.
view.save_image_with_options(out, 600, 600, 0, 0, 0, db.DBox(), False)
