# ----------------------------------------------------------------------------
# plot_layout.py : PNG of the core layout for the notes
# ----------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py  (from the project's root)

import os

import pya

root = os.getcwd()
pdk = os.environ["PDK_ROOT"]
view = pya.LayoutView()
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layout(f"{root}/build/gds/frost_core.gds", False)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, actives, poly, first metals and the MIM plates
shown = {(31, 0), (1, 0), (5, 0), (44, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0), (128, 0)}
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layers.next()
view.zoom_fit()
view.save_image(f"{root}/doc/frost_core_layout.png", 900, 1100)
