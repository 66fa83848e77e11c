#------------------------------------------------------------------------------------------------------------------
# pfd_layout_png.py: a PNG of the drawn phase detector layout
#------------------------------------------------------------------------------------------------------------------
"""$PYTHON_EXE doc/plots/pfd_layout_png.py [build/layout/norva_pfd.gds] [doc/plots/norva_pfd_layout.png]

Draws the GDS that layout/norva_pfd.tcl writes (`make layout`; KLayout, the kit's layer colours, every level of
hierarchy), with its caption under it.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/norva_pfd.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/norva_pfd_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

cell = view.cellview(0).cell
box = cell.dbbox()
lines = [
    f"norva_pfd: drawn layout, {box.width():.0f} x {box.height():.0f} um",
    "layout/norva_pfd.tcl (Magic), make layout",
    "UP left, DN right, mirrored; bottom up: n band,",
    "local-interconnect tracks, p band",
]
step = max(box.height(), box.width()) / 28
for k, text in enumerate(lines):
    y = box.bottom - step * (1 + k)
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, y)
    note.p2 = db.DPoint(box.left + 0.01, y)
    note.fmt = text
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(note)

margin = box.width() * 0.03
area = db.DBox(box.left - margin, box.bottom - step * 5.5, box.right + margin, box.top + margin)
width = 560
height = int(width * area.height() / area.width())
view.save_image_with_options(png, width, height, 0, 1, 0, area, False)
print(f"{png}: {os.path.getsize(png)} bytes")
