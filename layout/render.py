"""Render a GDS to a PNG with a kit's KLayout layer colours."""

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(prog="python3 layout/render.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties (.lyp)")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
