# picture of a drawn block, run as: klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE
import os

import pya

for name in ("gds", "png"):
    if name not in globals():
        raise RuntimeError(f"layout_png: -rd {name}=FILE is missing")
if not os.path.isfile(gds):
    raise RuntimeError(f"layout_png: cannot read {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
