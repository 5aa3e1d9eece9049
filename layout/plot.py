import os
import pya

source = globals().get("gds", "build/layout/amrix_core.gds")
target = globals().get("png", "doc/amrix_core.png")
width = int(globals().get("width", "1600"))

view = pya.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
print(f"{target} generated from {source} by layout/plot.py")
