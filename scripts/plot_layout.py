#!/usr/bin/env python3
# Stage layout picture

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs to leave out")
    args = parser.parse_args()

    # Load the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    hidden = {tuple(int(part) for part in pair.split("/")) for pair in args.hide.split(",") if pair}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
