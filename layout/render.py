#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    parser.add_argument("--box", help="x0,y0,x1,y1 in um, default the whole cell")
    arguments = parser.parse_args()

    print(f"rendering {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    if arguments.box:
        view.zoom_box(db.DBox(*[float(v) for v in arguments.box.split(",")]))
    else:
        view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
