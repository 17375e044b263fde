"""Picture of the drawn core (generated): build/layout/core.gds -> doc/core_layout.png.

The PNG is generated from the GDS that `make layout` writes; never edit it by hand, remake it
with `make layout-png`. Headless: KLayout's LayoutView with the kit's layer colours
(sky130A.lyp), all levels of the hierarchy shown, and the transient gate drive's region (the
GD rectangle of layout/core.tcl) outlined. Usage: $PYTHON_EXE layout/picture.py [GDS] [PNG]
"""
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width, height = 900, 970  # pixels; the core is about 262 x 281 um

# The gate-drive region, read from the layout script so that the two cannot differ.
tcl = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "core.tcl")).read()
gd = re.search(r"^set GD \{([-\d. ]+)\}", tcl, re.M)
if gd is None:
    sys.exit("picture: no 'set GD {x0 y0 x1 y1}' in layout/core.tcl")
x0, y0, x1, y1 = (float(v) for v in gd.group(1).split())

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = lay.Annotation()
box.p1 = db.DPoint(x0, y0)
box.p2 = db.DPoint(x1, y1)
box.style = lay.Annotation.StyleLine
box.outline = lay.Annotation.OutlineBox
box.fmt = box.fmt_x = box.fmt_y = ""
view.insert_annotation(box)
label = lay.Annotation()
label.p1 = label.p2 = db.DPoint((x0 + x1) / 2, y0 + 4)
label.style = lay.Annotation.StyleLine
label.outline = lay.Annotation.OutlineDiag
label.fmt = "transient gate drive"
view.insert_annotation(label)
view.zoom_fit()
view.save_image(png, width, height)
size = os.path.getsize(png)
print(f"picture: {png} ({size // 1024} kB)")
if size > 150 * 1024:
    sys.exit(f"picture: {png} is over 150 kB")
