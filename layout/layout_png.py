"""Picture of a drawn layout"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ((64, 20), 0x9ec5e8, "nwell"),
    ((65, 20), 0x6fbf73, "diffusion"),
    ((66, 20), 0xd9534f, "poly"),
    ((67, 20), 0x8c6bb1, "local interconnect"),
    ((68, 20), 0x4a7bd0, "metal1"),
    ((69, 20), 0xe0a030, "metal2"),
    ((70, 20), 0x39a0a0, "metal3"),
    ((71, 20), 0xc05090, "metal4"),
    ((89, 44), 0x606060, "capacitor top plate"),
]


def main(gds, png):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    bbox = view.cellview(index).cell.dbbox()
    height = round(640 * bbox.height() / bbox.width())
    print(f"writing {png}, 640 by {height} pixels")
    view.save_image(png, 640, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
