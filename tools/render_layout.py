import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0x9bd18f, 0x5d9b52, 0),   # nwell
    ((65, 20), 0x3fae49, 0x2b7a33, 0),   # diff
    ((65, 44), 0x3fae49, 0x2b7a33, 0),   # tap
    ((66, 20), 0xd8322c, 0xa01f1a, 0),   # poly
    ((67, 20), 0x8f6ad8, 0x6a48b0, 9),   # li
    ((68, 20), 0x3870d8, 0x2050a8, 5),   # metal1
    ((69, 20), 0xd89a38, 0xa87020, 9),   # metal2
    ((70, 20), 0x38c0d8, 0x2090a8, 0),   # metal3
    ((89, 44), 0xe0e040, 0xa0a020, 0),   # MIM top plate
    ((71, 20), 0xd838b0, 0xa82088, 5),   # metal4
    ((72, 20), 0x808080, 0x404040, 9),   # metal5
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.max_hier()

    # LAYER STYLES
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = 0xff000000 | fill
        props.frame_color = 0xff000000 | frame
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # IMAGE
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 1, 2, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
