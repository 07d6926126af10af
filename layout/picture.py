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

# Keep the cell's aspect ratio at the given width
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", 480))
view.save_image(out, width, int(width * box.height() / box.width()) + 40)
