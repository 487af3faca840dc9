# ------------------------------------------------------------------------------------------------
# layout_png.py: picture of the drawn ring core (klayout -zz)
# ------------------------------------------------------------------------------------------------
# klayout -zz -rd gds=build/layout/ring_core.gds -rd png=doc/ring_core_layout.png -r doc/layout_png.py
import os
import pya

gds = globals().get("gds", "build/layout/ring_core.gds")
png = globals().get("png", "doc/ring_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1800, 520)
