"""Render a drawn block from its GDS to a PNG for the documents."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# draw these bottom up: GDS layer, fill colour and name
LAYERS = [
    ((64, 20), 0x9cc3e6, "nwell"),
    ((65, 20), 0x4caf50, "diffusion"),
    ((66, 20), 0xe53935, "poly"),
    ((67, 20), 0x8d6e63, "li"),
    ((68, 20), 0x1e88e5, "metal1"),
    ((69, 20), 0xd81b60, "metal2"),
    ((70, 20), 0x00897b, "metal3"),
    ((89, 44), 0xfdd835, "capm"),
    ((71, 20), 0x6a1b9a, "metal4"),
]


def render(gds, png, cell, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"picture: {cell} is {box.width():.1f} x {box.height():.1f} um, wrote {png}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.cell, args.width)


if __name__ == "__main__":
    main(sys.argv[1:])
