# PNG of a GDS with the kit's layer colours: klayout -zz -rd gds=IN -rd png=OUT -r layout/png.py
import os

import pya

WIDTH = 1600

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Keep the height to the layout's aspect, so a long row stays a thin strip.
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(100, round(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
