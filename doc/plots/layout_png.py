#------------------------------------------------------------------------------------------------------------------
# layout_png.py: a PNG of a drawn block's layout (the pump or the phase detector)
#------------------------------------------------------------------------------------------------------------------
"""$PYTHON_EXE doc/plots/layout_png.py CELL [GDS] [PNG]

CELL is norva_cp or norva_pfd. Draws the GDS that layout/CELL.tcl writes (`make layout`; default
build/layout/CELL.gds) with KLayout, the kit's layer colours and every level of hierarchy, with its caption under
it, into doc/plots/CELL_layout.png unless PNG is given.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# What each block's caption says under its size: where its parts lie
PARTS = {
    "norva_cp": ["left: MIM arrays; rows, bottom up: resistors, boosters, buffer,",
                 "mirrors, DN legs, DN drain switches, steering, UP drain switches,",
                 "UP legs, logic"],
    "norva_pfd": ["UP left, DN right, mirrored; bottom up: n band,",
                  "local-interconnect tracks, p band"],
}

cell_name = sys.argv[1]
if cell_name not in PARTS:
    sys.exit(f"layout_png.py: CELL is one of {', '.join(PARTS)}")
gds = sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{cell_name}.gds"
png = sys.argv[3] if len(sys.argv) > 3 else f"doc/plots/{cell_name}_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

box = view.cellview(0).cell.dbbox()
lines = [f"{cell_name}: drawn layout, {box.width():.0f} x {box.height():.0f} um",
         f"layout/{cell_name}.tcl (Magic), make layout"] + PARTS[cell_name]
step = max(box.height(), box.width()) / 28
for k, text in enumerate(lines):
    y = box.bottom - step * (1 + k)
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, y)
    note.p2 = db.DPoint(box.left + step / 100, y)
    note.fmt = text
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(note)

margin = box.width() * 0.03
area = db.DBox(box.left - margin, box.bottom - step * (len(lines) + 1.5), box.right + margin, box.top + margin)
width = 560
height = int(width * area.height() / area.width())
view.save_image_with_options(png, width, height, 0, 1, 0, area, False)
print(f"{png}: {os.path.getsize(png)} bytes")
