# Core layout picture
# Makes doc/core_layout.png from build/layout/core.gds.
# Usage: python3 flow/core_layout_png.py GDS PNG [WIDTH]

import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds_path, True)
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()

# Keep the picture's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png_path, width, height)
print(f"core_layout_png: wrote {png_path} ({width} x {height} px)")
