"""Draws a layout's GDS as a small PNG for the datasheet."""

import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype and colour, drawn in this order
LAYERS = [
    (64, 20, 0xc8c8a0, "nwell"),
    (65, 20, 0x30a030, "diff"),
    (65, 44, 0x70c070, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8040c0, "li1"),
    (68, 20, 0x3060e0, "met1"),
    (69, 20, 0xe0a020, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (89, 44, 0xa0a0a0, "capm"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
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

    box = view.box()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
