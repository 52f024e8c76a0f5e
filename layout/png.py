"""Plot a GDS cell to PNG with the kit's layer colours.

Usage: klayout -zz -r layout/png.py -rd gds=build/layout/core.gds -rd png=doc/img/core.png [-rd width=1000]
"""
import os

import pya

gds, png = gds, png  # noqa: F821 (set by klayout -rd)
width = int(globals().get("width", 1000))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
hidden = {(189, 0), (63, 0), (51, 0)}  # prBoundary, TEXT, HeatTrans

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = node.layer_index() >= 0 and (node.source_layer, node.source_datatype) not in hidden
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
