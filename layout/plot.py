# writes doc/wk_pump_layout.png from build/gds/wk_pump.gds
import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/gds/wk_pump.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/wk_pump_layout.png", 900, 1150)
