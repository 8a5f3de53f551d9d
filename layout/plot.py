import os

import pya

# klayout -zz -r layout/plot.py -rd gds=build/gds/hiltor_core.gds -rd png=doc/core_layout.png
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# PIN NAMES ONLY
# The PCells' own annotation texts hide the drawing, so only the port labels of the top cell
# are shown, in a fixed size.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer == 63:
        node.visible = False
    layers.next()
view.set_config("apply-text-trans", "false")
view.set_config("default-text-size", "6")
view.set_config("text-visible", "true")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1100, 760)
