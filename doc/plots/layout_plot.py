# =============================================================================
# layout_plot.py    Routed layout of the logic as a PNG
# =============================================================================
# Run with the Python that holds the klayout module ($PYTHON_EXE):
#   layout_plot.py FINAL_GDS LAYER_PROPERTIES OUT_PNG

import sys

import klayout.db as db
import klayout.lay as lay

gds, properties, out = sys.argv[1:4]

# ---- view --------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# ---- image -------------------------------------------------------------------
# A 600-pixel square keeps the PNG small enough to commit.
view.save_image_with_options(out, 600, 600, 0, 0, 0, db.DBox(), True)
