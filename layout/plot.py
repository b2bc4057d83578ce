# ----------------------------------------------------------------------------
# plot.py : picture of the drawn clock receiver
# ----------------------------------------------------------------------------
# klayout -zz -r layout/plot.py  (after make layout)
import os
import pya

GDS = "build/gds/clkrx.gds"
PNG = "doc/clkrx_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 800)
print(f"clkrx: wrote {PNG}")
