import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, int(800 * box.width() / box.height()) + 20, 820)
