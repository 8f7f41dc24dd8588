import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
scale = 8  # pixels per um

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Whole cell with a 2 um margin
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(db.DBox(box))
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
