import sys

import klayout.db as db
import klayout.lay as lay

# render.py GDS PNG LYP [HEIGHT_PX [X0 Y0 X1 Y1]]
gds, png, props = sys.argv[1:4]
height = int(sys.argv[4]) if len(sys.argv) > 4 else 820
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
if len(sys.argv) > 8:
    box = db.DBox(*(float(v) for v in sys.argv[5:9]))
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, int((height - 20) * box.width() / box.height()) + 20, height)
