import argparse
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.picture")
    parser.add_argument("layout", help="GDS file whose top cell is drawn")
    parser.add_argument("picture", help="PNG file to write")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.layout, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.picture, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
