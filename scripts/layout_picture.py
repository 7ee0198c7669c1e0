import sys

import klayout.lay as lay

gds, properties, png = sys.argv[1:4]
width, height = (int(value) for value in sys.argv[4:6]) if len(sys.argv) > 4 else (800, 600)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
