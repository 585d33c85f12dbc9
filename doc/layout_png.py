import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
window = [float(value) for value in sys.argv[3:7]] if len(sys.argv) > 6 else None

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if window:
    import klayout.db as db
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
view.save_image(target, 1400, 800)
