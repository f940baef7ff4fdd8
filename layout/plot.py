# ==============================================================================
# plot.py  Picture of the drawn conveyor, from its GDS
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/rastia_ccii.gds"
PNG = "doc/rastia_ccii_layout.png"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)]
WIDTH_PX = 700

view = lay.LayoutView()
index = view.load_layout(GDS, False)
view.load_layer_props(KIT)
layout = view.cellview(index).layout()
cell = view.cellview(index).cell
box = cell.dbbox()

# title, drawn as shapes on a layer of its own
title = f"rastia_ccii, generated from {GDS}"
generator = db.TextGenerator.default_generator()
height = box.width() / generator.text(title, layout.dbu, 1.0).bbox().width() / layout.dbu
text = generator.text(title, layout.dbu, height)
text.move(int(box.left / layout.dbu), int((box.top + height) / layout.dbu))
title_layer = layout.layer(1000, 0)
cell.shapes(title_layer).insert(text)

# kit colours for the main layers only, black title
for node in view.each_layer():
    visible = (node.source_layer, node.source_datatype) in SHOWN
    node.visible = visible
    if visible:
        node.dither_pattern = 1
props = lay.LayerPropertiesNode()
props.source = "1000/0"
props.fill_color = props.frame_color = 0x000000
props.dither_pattern = 0
view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
frame = box.enlarged(box.width() / 30, box.width() / 30)
frame.top += 3 * height
view.zoom_box(frame)
height_px = int(WIDTH_PX * frame.height() / frame.width())
view.save_image(PNG, WIDTH_PX, height_px)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB, {WIDTH_PX} x {height_px} px")
