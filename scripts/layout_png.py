"""Draw a GDS into a small PNG with KLayout's own renderer."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype and colour, bottom to top
LAYERS = [
    ((64, 20), 0x6060ff, "nwell"),
    ((65, 20), 0x30c030, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x909090, "li1"),
    ((68, 20), 0x4070e0, "met1"),
    ((69, 20), 0xe040e0, "met2"),
    ((70, 20), 0x40c0c0, "met3"),
    ((89, 44), 0xe0a000, "capm"),
    ((71, 20), 0x80c040, "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name in ("met3", "met4") else 0
        node.transparent = name in ("met4", "capm")
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
