import os
import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/kf_core.gds"
PNG = "doc/kf_core_layout.png"
WIDTH = 800
TITLE = "kf_core, drawn from build/gds/kf_core.gds by layout/plot_layout.py"

# LAYER COLOURS
# Only the layers that show the floorplan are drawn, lowest first.
SHOWN = [
    ("nwell", 64, 20, 0xf2ead0, 0),
    ("diff", 65, 20, 0x9ccf9c, 0),
    ("tap", 65, 44, 0x5fa05f, 0),
    ("poly", 66, 20, 0xe07070, 0),
    ("rpm", 86, 20, 0xf4b0d8, 0),
    ("met1", 68, 20, 0x2848c8, 1),
    ("met2", 69, 20, 0xd08010, 1),
    ("met3", 70, 20, 0x109090, 1),
    ("capm", 89, 44, 0x9060c0, 1),
    ("met4", 71, 20, 0x404040, 1),
]
TITLE_LAYER = (255, 0)

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
layout = view.cellview(0).layout()
top = layout.top_cell()
bbox = top.dbbox()

# The title is a text in the viewed copy only, placed above the cell.
title_index = layout.layer(*TITLE_LAYER)
height = bbox.width() / 75
top.shapes(title_index).insert(db.DText(TITLE, db.DTrans(db.DVector(bbox.left, bbox.top + height)), height, -1))

view.clear_layers()
for name, layer, datatype, colour, pattern in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.width = 1
    view.insert_layer(view.end_layers(), props)
props = lay.LayerPropertiesNode()
props.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
props.name = "title"
props.frame_color = 0x000000
props.fill_color = 0x000000
view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "0")
view.set_config("default-text-size", str(height))

frame = db.DBox(bbox.left - 2, bbox.bottom - 2, bbox.right + 2, bbox.top + 3 * height)
view.zoom_box(frame)
pixels = int(WIDTH * frame.height() / frame.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, pixels, 0, 0, 0, frame, False)
