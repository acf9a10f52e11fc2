# ============================================================================
# plot.py: picture of the drawn core for the datasheet
# ============================================================================
# klayout -zz -rd gds=build/layout/huab_core.gds -rd png=doc/huab_core_layout.png -r layout/plot.py

import pya

# ----------------------------------------------------------------------------
# Layers shown, bottom to top: GDS layer, datatype, fill colour
# ----------------------------------------------------------------------------

LAYERS = [
    ("nwell",  64, 20, 0xd8d8f0),
    ("diff",   65, 20, 0x40a040),
    ("tap",    65, 44, 0x70c070),
    ("poly",   66, 20, 0xc03030),
    ("met1",   68, 20, 0x4060e0),
    ("met2",   69, 20, 0xd040d0),
    ("met3",   70, 20, 0x30c0c0),
    ("met4",   71, 20, 0xe0a020),
    ("capm",   89, 44, 0x208060),
    ("met5",   72, 20, 0x805020),
]
WIDTH, HEIGHT = 700, 1100

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("default-text-size", "5")
view.set_config("apply-text-trans", "false")
view.set_config("text-color", "#000000")
view.clear_layers()

# ----------------------------------------------------------------------------
# Layer properties
# ----------------------------------------------------------------------------
# Light stipples keep the picture small and let the layers below show.

for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

# Port labels, on the label purpose of each metal
for layer in (68, 69, 70, 71, 72):
    labels = pya.LayerPropertiesNode()
    labels.source = f"{layer}/5@1"
    labels.frame_color = 0x000000
    labels.fill_color = 0x000000
    view.insert_layer(view.end_layers(), labels)

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
