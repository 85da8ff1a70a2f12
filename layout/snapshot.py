"""Types out doc/layout.png, a small picture of the drawn core, from build/bistune.gds (`make layout-png`).

Run as klayout -zz -r layout/snapshot.py -rd gds=build/bistune.gds -rd png=doc/layout.png.
"""

import os

import pya

gds = globals().get("gds", "build/bistune.gds")
png = globals().get("png", "doc/layout.png")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 640)
print(png)
