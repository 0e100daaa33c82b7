"""Picture of the drawn line core: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG"""

import os

import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
cellview = view.cellview(0)
box = cellview.cell.dbbox().enlarged(2.0, 2.0)
width = 1600
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
