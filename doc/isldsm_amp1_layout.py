# draws doc/isldsm_amp1_layout.png from build/layout/isldsm_amp1.gds (make layout first):
#   klayout -zz -r doc/isldsm_amp1_layout.py
import os
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout("build/layout/isldsm_amp1.gds", 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image("doc/isldsm_amp1_layout.png", 1400, 720)
