# ==============================================================================
# amp_layout.py             picture of the amplifier layout for the docs
# ==============================================================================

# Draws build/layout/amp.gds, as make builds it, into doc/amp_layout.png:
#   $PYTHON_EXE doc/amp_layout.py build/layout/amp.gds doc/amp_layout.png

import sys

import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------

# GDS layer, datatype and colour; every other layer is hidden
SHOWN = {
    (64, 20): 0x9090d0,   # nwell
    (65, 20): 0x40a040,   # diffusion
    (66, 20): 0xe04040,   # poly
    (67, 20): 0x7070ff,   # li
    (68, 20): 0x4060ff,   # metal1
    (69, 20): 0xd060d0,   # metal2
    (70, 20): 0x20b0b0,   # metal3
    (71, 20): 0xe0a020,   # metal4
    (89, 44): 0xa00000,   # MIM top plate
}

SIZE = 900

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        colour = SHOWN.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 2
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
