import pya

GDS = "build/layout/eisfir_ladder.gds"
PICTURE = "doc/ladder_layout.png"
WIDTH, HEIGHT = 520, 1000

SHOWN = {
    (31, 0): ("NWell", 0x268c6b, 3),
    (1, 0): ("Activ", 0x00d000, 1),
    (14, 0): ("pSD", 0xccb300, 3),
    (5, 0): ("GatPoly", 0xd02020, 1),
    (128, 0): ("PolyRes", 0x9c2f8f, 1),
    (8, 0): ("Metal1", 0x3a6fd8, 1),
    (10, 0): ("Metal2", 0xd4d4d4, 1),
    (30, 0): ("Metal3", 0xe07820, 1),
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.max_hier()
for (layer, datatype), (name, colour, pattern) in SHOWN.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(PICTURE, WIDTH, HEIGHT)
print(f"{PICTURE}: {WIDTH} x {HEIGHT} pixels")
