# Core layout picture

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Activ, GatPoly, Metal1, Metal2, Metal3 and NWell
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the core layout as a PNG")
    parser.add_argument("layout", help="GDS of the core")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--width", type=int, default=480, help="image width in pixels")
    arguments = parser.parse_args(argv)

    layout = Path(arguments.layout)
    if not layout.is_file():
        print(f"core_layout: error: {layout}: no such file", file=sys.stderr)
        return 2
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        print(f"core_layout: error: no layer properties at {properties}", file=sys.stderr)
        return 2

    # Load the layout with the kit's colours
    print(f"core_layout: reading {layout}")
    view = lay.LayoutView()
    view.load_layout(str(layout), str(properties), True)
    view.max_hier()

    # Show the device and wiring layers only
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.image, arguments.width, height, 0, 0, 0, box, False)
    print(f"core_layout: wrote {arguments.image}, {arguments.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
