# Ring core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
TITLE = "ring_core, drawn layout from make ring_gds"

if not os.path.isfile(GDS):
    sys.exit(f"png: {GDS} is missing, run make ring_gds first")

# Draw the kit's layer colours on white
view = lay.LayoutView()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "0"),
                   ("apply-text-trans", "true"), ("default-text-size", "0.3")):
    view.set_config(key, value)

# Drop every text, then put the title above the cell on a layer that the file never holds
layout = db.Layout(True)
layout.read(GDS)
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(text)
top = layout.top_cell()
box = top.dbbox()
title = db.DText(TITLE, box.left, box.top + 3)
title.size = 4.5
top.shapes(layout.layer(235, 0)).insert(title)
view.show_layout(layout, False)
view.load_layer_props(LYP)
view.add_missing_layers()
view.max_hier()

# Write the title in black
for node in view.each_layer():
    if node.source_layer == 235:
        node.frame_color = node.text_color = 0x000000

view.zoom_box(box.enlarged(4, 12))
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 900, 900)
print(f"png: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
