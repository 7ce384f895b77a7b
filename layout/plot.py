"""Draws doc/flexsteer_master_array.png, the picture of the master array in the documents, from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: colour
COLOURS = {
    (64, 20): 0x2e8b57,  # nwell
    (65, 20): 0x3cb371,  # diffusion
    (66, 20): 0xd04040,  # poly
    (67, 20): 0x9090ff,  # li
    (68, 20): 0x3050ff,  # met1
    (69, 20): 0xe040e0,  # met2
    (70, 20): 0x20c0c0,  # met3
    (71, 20): 0xd09020,  # met4
    (72, 20): 0x906030,  # met5
}


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current().dup()
        colour = COLOURS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = node.frame_color = colour
        view.set_layer_properties(properties, node)
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(*sys.argv[1:3])
