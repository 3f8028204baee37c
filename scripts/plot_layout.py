#!/usr/bin/env python3
"""PNG of a drawn block for the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--box", nargs=4, type=float, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"),
                        help="part to show, in um; the whole cell by default")
    parser.add_argument("--size", nargs=2, type=int, default=(1500, 900))
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: error: {args.gds}: no such layout", file=sys.stderr)
        return 1

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # frame and write
    if args.box:
        view.zoom_box(db.DBox(*args.box))
    else:
        view.zoom_fit()
    view.save_image(args.png, *args.size)
    print(f"plot_layout: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
