# ------------------------------------------------------------------------------
# wr_core_png.py      picture of the drawn core for the documents
# ------------------------------------------------------------------------------
# klayout -zz -rd gds=build/gds/wr_core.gds -rd png=doc/wr_core.png -r layout/wr_core_png.py
import pya

LAYERS = [
    # layer, datatype, colour, name
    (64, 20, 0x9ec5e8, "nwell"),
    (65, 20, 0x2e9e2e, "diff"),
    (65, 44, 0x7fbf7f, "tap"),
    (66, 20, 0xd03030, "poly"),
    (86, 20, 0xe0a000, "rpm"),
    (67, 20, 0x8050c0, "li1"),
    (68, 20, 0x3060ff, "met1"),
    (69, 20, 0xe040e0, "met2"),
    (70, 20, 0x20c0c0, "met3"),
    (71, 20, 0x808000, "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# the picture takes the layout's own aspect ratio
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
