"""Render the drawn core to a PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and dither pattern, drawn bottom to top
LAYERS = [
    ((64, 20), 0x99CC99, 1, "nwell"),
    ((65, 20), 0x33AA33, 0, "diff"),
    ((66, 20), 0xCC3333, 0, "poly"),
    ((67, 20), 0x9966CC, 5, "li1"),
    ((68, 20), 0x3366FF, 9, "met1"),
    ((69, 20), 0xFF66CC, 10, "met2"),
    ((70, 20), 0x00CCCC, 11, "met3"),
]


def main(gds, png, width=900):
    print(f"rendering {gds} to {png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
