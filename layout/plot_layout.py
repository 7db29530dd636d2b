import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers, drawn from the bottom up: name, layer/datatype, colour, dither
LAYERS = [
    ("diffusion", "65/20", "#7fbf7f", 2),
    ("tap", "65/44", "#bfa060", 2),
    ("low-Vt implant", "125/44", "#d0d0ff", 1),
    ("poly", "66/20", "#d04040", 0),
    ("poly resistor", "66/13", "#ff9090", 5),
    ("local interconnect", "67/20", "#a070d0", 9),
    ("metal1", "68/20", "#4080ff", 9),
    ("metal2", "69/20", "#e0a000", 5),
    ("metal3", "70/20", "#20b0b0", 13),
    ("metal4", "71/20", "#c040c0", 11),
    ("metal1 label", "68/5", "#000000", 1),
    ("metal2 label", "69/5", "#000000", 1),
]


def plot(gds, png, width):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no cell")
    view.clear_layers()
    for name, source, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@{index + 1}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS layout as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    box = plot(args.gds, args.png, args.width)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
