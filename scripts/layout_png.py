# ============================================================================
# layout_png.py -- PNG of the drawn top cell through KLayout
# ============================================================================

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

# GDS layer and datatype of sky130, with a fill colour each; the rest hidden
colors = {
    (64, 20): 0xc0c0ff,  # nwell
    (65, 20): 0x00cc00,  # diffusion
    (66, 20): 0xff0000,  # poly
    (67, 20): 0x8000ff,  # li1
    (68, 20): 0x0000ff,  # met1
    (69, 20): 0xff00ff,  # met2
    (70, 20): 0x00aaaa,  # met3
    (71, 20): 0xaaaa00,  # met4
    (89, 44): 0x888888,  # capm
}

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colors
    if properties.visible:
        properties.fill_color = colors[key]
        properties.frame_color = colors[key]
        properties.dither_pattern = 5
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 820)
