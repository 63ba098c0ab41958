import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(KIT)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = max(120, int(WIDTH * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)  # noqa: F821
