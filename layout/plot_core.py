import os
import sys
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wavid_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/wavid_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 560, 800)
print(f"made {target}")
