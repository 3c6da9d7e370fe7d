"""Layout plot"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour and dither pattern, drawn bottom up
LAYERS = [
    (64, 20, 0x8fbf8f, 1),   # nwell
    (65, 20, 0x3f9f3f, 0),   # diff
    (66, 20, 0xd04040, 0),   # poly
    (67, 20, 0x8080ff, 2),   # li
    (68, 20, 0x4060ff, 2),   # met1
    (69, 20, 0xe09020, 3),   # met2
    (70, 20, 0xb040c0, 4),   # met3
    (71, 20, 0x40a0a0, 5),   # met4
    (89, 44, 0x806040, 9),   # capm
    (72, 20, 0x909090, 8),   # met5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/leeward_bank.gds")
    parser.add_argument("png", nargs="?", default="doc/leeward_bank_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    # Load the layout
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    index = view.load_layout(args.gds, True)
    view.max_hier()

    # Show the drawing layers only
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # Fit the cell or the window and save
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if args.window:
        box = db.DBox(*args.window)
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
