import os
import sys

import pya

cell = os.environ.get("CELL", "ledrx_ic")
source = os.path.join("build", "layout", cell + ".gds")
target = os.environ.get("PICTURE", os.path.join("doc", cell + ".png"))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(source):
    sys.exit(f"{source} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(source, True)
box = view.cellview(0).layout().top_cell().dbbox()
width = 1600
height = max(200, round(width * box.height() / box.width() * 1.05))
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Labels and the pin purpose only clutter a small picture.
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.source_datatype not in (2, 25) and node.source_layer not in (189, 235)
    iterator.next()

os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, width, height)
print(f"{target}  {os.path.getsize(target) // 1024} kB")
