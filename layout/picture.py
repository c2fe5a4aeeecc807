# Generates doc/CELL.png from the GDS of a drawn cell.
import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()

    # height follows the cell's aspect ratio, with a small margin
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv)
