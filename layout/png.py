import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
height = 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

box = view.cellview(0).cell.dbbox()
width = round(height * box.width() / box.height()) + 40
view.zoom_fit()
view.save_image(png, width, height)
