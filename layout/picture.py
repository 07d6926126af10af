# Layout picture of one cell
# Run as: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd out=CELL.png -rd lyp=LAYERS.lyp

import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)

# Use the kit's layer colours where they are given
if "lyp" in globals() and lyp and os.path.isfile(lyp):
    view.load_layer_props(lyp)

view.max_hier()
view.zoom_fit()

# Fit the cell into the box at its own aspect ratio
# A one-site filler is 40 times taller than wide, so the width has a floor that leaves room for the scale bar.
box = view.active_cellview().cell.dbbox()
width_limit = int(globals().get("width", 480))
height_limit = int(globals().get("height", 720))
scale = min(width_limit / box.width(), (height_limit - 40) / box.height())
view.save_image(out, max(120, int(box.width() * scale)), int(box.height() * scale) + 40)
