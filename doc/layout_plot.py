import argparse
import os
import pathlib
import sys

import pya

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draws a PNG of a GDS with the kit's layer colours. Run it with the Python that "
                    "has the klayout module, for example: "
                    "$PYTHON_EXE doc/layout_plot.py build/layout/current_core.gds doc/current_core_layout.png")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1000, help="pixels; the width follows the cell")
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"no layout: {gds}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"no layer properties: {properties}")

    view = pya.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"empty layout: {gds}")
    width = max(1, round(args.height * box.width() / box.height()))
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
