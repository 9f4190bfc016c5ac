# usage: $PYTHON_EXE tools/layout_png.py GDS PNG (KLayout's Python module, the kit's layer colours)

import os
import sys

import klayout.lay as lay


def main(source, target):
    if not os.path.isfile(source):
        sys.exit(f"layout_png: {source} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 700, 700)


if __name__ == "__main__":
    main(*sys.argv[1:3])
