import argparse
import os

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="picture.py", description="a png of a gds with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        raise SystemExit(f"picture: no file {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
