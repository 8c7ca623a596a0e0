# fs_sw_png: a switch cell's GDS as a PNG for the docs (make layout-png)
import os
import pya

cell = globals().get("cell", "fs_sw_b0")
out = globals().get("out", f"doc/{cell}.png")
view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, 420, 1200)
