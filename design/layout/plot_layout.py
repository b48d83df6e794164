# ---------------------------------------------------------------------------
# plot_layout.py   picture of a GDS cell with the kit's layer colours
# ---------------------------------------------------------------------------
# Generator of doc/plots/multibias_core.png, output_stage.png,
# gain_prescaler.png, offset_dac.png and multibias_generator.png (make
# layout-plot), run by klayout -zz with -rd gds=... -rd png=...

import pya

gds = globals().get("gds", "build/gds/multibias_core.gds")
png = globals().get("png", "doc/plots/multibias_core.png")
width = int(globals().get("width", "1600"))
box = globals().get("box", "")

# (layer, datatype, name, colour, dither pattern): wells outlined, then up the stack
LAYERS = [
    (31, 0, "NWell", 0x268c6c, 2),
    (1, 0, "Activ", 0x00cc66, 5),
    (5, 0, "GatPoly", 0xbf4026, 5),
    (6, 0, "Cont", 0x000000, 0),
    (8, 0, "Metal1", 0x3949ab, 9),
    (19, 0, "Via1", 0x202020, 0),
    (10, 0, "Metal2", 0xd4a017, 3),
    (8, 25, "Metal1.text", 0x000000, 1),
    (10, 25, "Metal2.text", 0x000000, 1),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for number, datatype, name, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.max_hier()
layout = view.cellview(0).layout()
top = layout.top_cell()
if box:
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    region = pya.DBox(x0, y0, x1, y1)
else:
    region = top.dbbox().enlarged(2, 2)
view.zoom_box(region)
height = max(1, round(width * region.height() / region.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, region, False)
print(f"{png}: {width} x {height} px")
