"""Draw a GDS layout to a small PNG with KLayout's layout view."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, datatype, colour, drawing order from the bottom
LAYERS = [
    (64, 20, "#c8e6c9", "nwell"),
    (65, 20, "#2e7d32", "diff"),
    (65, 44, "#66bb6a", "tap"),
    (66, 20, "#c62828", "poly"),
    (67, 20, "#8e24aa", "li1"),
    (68, 20, "#1e88e5", "met1"),
    (69, 20, "#f9a825", "met2"),
    (70, 20, "#6d4c41", "met3"),
    (71, 20, "#00897b", "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if name in ("nwell", "diff", "tap") else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
