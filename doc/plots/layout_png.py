#------------------------------------------------------------------------------------------------------------------
# layout_png.py: a PNG of the drawn pump layout
#------------------------------------------------------------------------------------------------------------------
"""$PYTHON_EXE doc/plots/layout_png.py [build/layout/norva_cp.gds] [doc/plots/norva_cp_layout.png]

Draws the GDS that layout/norva_cp.tcl writes (KLayout, the kit's layer colours, every level of hierarchy), with
its caption under it.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/norva_cp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/norva_cp_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

cell = view.cellview(0).cell
box = cell.dbbox()
lines = [
    f"norva_cp: drawn layout, {box.width():.0f} x {box.height():.0f} um",
    "from layout/norva_cp.tcl (Magic) via build/layout/norva_cp.gds",
    "left: MIM arrays; rows, bottom up: resistors, boosters, buffer,",
    "mirrors, DN legs, DN drain switches, steering, UP drain switches,",
    "UP legs, logic",
]
for k, text in enumerate(lines):
    y = box.bottom - 25 - 24 * k
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, y)
    note.p2 = db.DPoint(box.left + 1, y)
    note.fmt = text
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(note)

top = box.top + 20
bottom = box.bottom - 145
half = (top - bottom) * 700 / 1200 / 2
cx = (box.left + box.right) / 2
view.save_image_with_options(png, 700, 1200, 0, 1, 0, db.DBox(cx - half, bottom, cx + half, top), False)
print(f"{png}: {os.path.getsize(png)} bytes")
