"""Draw a GDS top cell to a small PNG with KLayout's own renderer."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype and fill colour, bottom to top
LAYERS = [
    ((64, 20), 0x9dbbe0, "nwell"),
    ((65, 20), 0x5ca84f, "diff"),
    ((65, 44), 0x5ca84f, "tap"),
    ((66, 20), 0xd64541, "poly"),
    ((66, 13), 0xff8c1a, "poly resistor"),
    ((67, 20), 0xa259c4, "li1"),
    ((68, 20), 0x2f6fbf, "met1"),
    ((69, 20), 0xc9a227, "met2"),
    ((70, 20), 0x2bb3a3, "met3"),
    ((71, 20), 0xbf3f8f, "met4"),
    ((89, 44), 0x606060, "capm"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
