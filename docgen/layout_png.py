import os
import sys

import klayout.db as db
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
# the generator's name under the drawing
extent = view.cellview(0).cell.dbbox()
caption = lay.Annotation()
caption.style = lay.Annotation.StyleLine
caption.outline = lay.Annotation.OutlineDiag
caption.p1 = db.DPoint(extent.left, extent.bottom - 3.0)
caption.p2 = db.DPoint(extent.left + 1.0, extent.bottom - 3.0)
caption.fmt = f"docgen/layout_png.py, {os.path.basename(source)}"
caption.main_position = lay.Annotation.PositionP1
caption.main_xalign = lay.Annotation.AlignLeft
view.insert_annotation(caption)

if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_box(extent.enlarged(1.0, 5.0))
view.save_image(target, 1400, 800)
