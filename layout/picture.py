"""Writes a PNG of a GDS cell for the documents: python3 layout/picture.py build/ldo_core.gds doc/ldo_core_layout.png"""

import sys

import klayout.lay as lay

# layer: (fill colour, dither pattern); metals are hatched so the devices show through
SHOWN = {
    (64, 20): (0x2e8b57, 1),
    (65, 20): (0x32cd32, 1),
    (65, 44): (0x008b8b, 1),
    (66, 20): (0xdc143c, 1),
    (66, 13): (0xff8c00, 1),
    (67, 20): (0x9932cc, 5),
    (68, 20): (0x1e90ff, 5),
    (69, 20): (0xff00ff, 5),
    (70, 20): (0x00ced1, 9),
    (71, 20): (0x808000, 9),
    (89, 44): (0xb8860b, 9),
}


def main(path, out):
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        style = SHOWN.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = style[1]
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(out, 1000, 500)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
