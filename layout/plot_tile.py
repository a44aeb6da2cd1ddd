# Writes doc/pixel_tile.png from build/gds/pixel_tile.gds: python3 layout/plot_tile.py [GDS [PNG]]
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_tile.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/pixel_tile.png"
colours = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(target, 640, 640)
print(f"wrote {target}")
