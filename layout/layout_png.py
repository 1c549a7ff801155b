# ---------------------------------------------------------------------------
# layout_png.py: generates doc/fe_core_layout.png from the built GDS
# ---------------------------------------------------------------------------
# Run by make layout-png: klayout -zz -r layout/layout_png.py -rd gds=... -rd png=...
import pya

# layer, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((1, 0), 0x00cc66, 5, "Activ"),
    ((5, 0), 0xcc3333, 5, "GatPoly"),
    ((8, 0), 0x3366ff, 5, "Metal1"),
    ((10, 0), 0xcc66ff, 5, "Metal2"),
    ((30, 0), 0xff9933, 5, "Metal3"),
    ((50, 0), 0x33cccc, 5, "Metal4"),
    ((67, 0), 0x999999, 1, "Metal5"),
    ((36, 0), 0xffcc00, 1, "MIM"),
    ((126, 0), 0xff3399, 1, "TopMetal1"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 900, 640)
