# ============================================================================================
# plot.py: slicer layout picture
# ============================================================================================
import pya

GDS = "build/layout/slicer.gds"
PNG = "doc/plots/slicer_layout.png"
WIDTH, HEIGHT = 800, 600

# layer, fill, frame, dither
LAYERS = [
    ("64/20", 0xc8e6c8, 0x60a060, 2),
    ("65/20", 0x40b040, 0x208020, 0),
    ("66/20", 0xe04040, 0xa02020, 0),
    ("67/20", 0xa0a0ff, 0x6060c0, 5),
    ("68/20", 0x4070ff, 0x2040c0, 9),
    ("69/20", 0xd070d0, 0x904090, 10),
    ("70/20", 0x30c0c0, 0x108080, 11),
    ("68/5", 0x000000, 0x000000, 1),
    ("69/5", 0x000000, 0x000000, 1),
    ("70/5", 0x000000, 0x000000, 1),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.4")
view.load_layout(GDS, True)

for source, fill, frame, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = source
    props.fill_color = fill
    props.frame_color = frame
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
