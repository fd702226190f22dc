#!/usr/bin/env python3
import os
import sys

USAGE = "usage: plot_layout.py LAYOUT.gds OUTPUT.png [WIDTH_PIXELS]  (a Python with KLayout's klayout module)"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(arguments):
    if len(arguments) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print(USAGE, file=sys.stderr)
        return 2

    layout_file, output = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) == 3 else 640
    if not os.path.isfile(layout_file):
        print(f"plot_layout.py: no layout {layout_file}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(layout_file, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # The image keeps the top cell's aspect ratio, with a thin margin.
    top = view.cellview(0).cell
    box = top.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(output, width, height, 0, 0, 0, box, False)
    print(f"{output}: {top.name}, {box.width() - 2 * margin:.2f} x {box.height() - 2 * margin:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
