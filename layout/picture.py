# ---------------------------------------------------------------------------
# picture.py   PNG of a GDS layout with the kit's layer colours
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width() * 1.1) + 60
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.05))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
