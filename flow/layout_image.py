# Run as: klayout -zz -r flow/layout_image.py -rd gds=GDS -rd layers=LYP -rd png=PNG
import pya

SHOWN = ("Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
         "TopMetal1.drawing", "Via1.drawing", "Via2.drawing", "Via3.drawing", "Via4.drawing")
SIZE = 720

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
view.load_layer_props(layers)  # noqa: F821
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# routing metal and vias: fill, cell interiors and labels would hide it
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.name in SHOWN
    layer.next()

view.zoom_fit()
view.save_image(png, SIZE, SIZE)  # noqa: F821
