#------------------------------------------------------------------------------
# plot_layout.py   PNG of one drawn cell
#------------------------------------------------------------------------------
# Run from the project root with $PYTHON_EXE after the cell's layout script,
# as plot_layout.py CELL.
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 2:
    sys.exit("usage: plot_layout.py CELL")
CELL = sys.argv[1]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")
WIDTH = 1000

#  name          layer      fill       pattern
STYLE = [
    ("NWell",     (31, 0),   0xd8ecd0,  0),
    ("Activ",     (1, 0),    0x2e9a2e,  0),
    ("GatPoly",   (5, 0),    0xc82828,  0),
    ("Metal1",    (8, 0),    0x3060d0,  5),
    ("Metal2",    (10, 0),   0xb0b0b0,  5),
    ("Metal3",    (30, 0),   0xd09020,  0),
    ("Metal4",    (50, 0),   0x8040c0,  0),
    ("Metal5",    (67, 0),   0x909060,  5),
    ("MIM",       (36, 0),   0x60c0c0,  0),
    ("TopMetal1", (126, 0),  0x508080,  9),
]

view = lay.LayoutView()
view.load_layout(GDS, True)

# A tall cell is shown turned by 90 degrees.
layout = view.active_cellview().layout()
top = layout.cell(CELL)
if top is None:
    sys.exit(f"plot_layout: {GDS} holds no cell {CELL}")
tall = top.dbbox().height() > top.dbbox().width()
turned = layout.create_cell(f"{CELL}_shown")
turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90 if tall else db.Trans.R0, 0, 0)))
view.active_cellview().cell = turned
view.max_hier()

# layers, lowest first
view.clear_layers()
for name, (number, datatype), colour, pattern in STYLE:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = turned.dbbox().enlarged(2.0, 2.0)
width, height = WIDTH, int(WIDTH * box.height() / box.width())

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, width, height, 0, 2, 0, box, False)
print(f"plot_layout: wrote {PNG}, {width} x {height} px")
