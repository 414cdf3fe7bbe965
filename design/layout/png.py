# png.py: draws doc/core-layout.png, the picture of the core's layout, from the GDS that
# `make layout` writes (run by `make layout-png`, with a Python that has the klayout module).
#   python png.py build/layout/core.gds doc/core-layout.png [x1 y1 x2 y2]   (window in um)
# Layer colours and names come from the kit's KLayout layer properties (sg13g2.lyp).
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 7):
        sys.exit("usage: png.py CORE.gds OUT.png [x1 y1 x2 y2]")
    gds, out = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"png.py: no layer properties at {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()
    if len(argv) == 7:
        x1, y1, x2, y2 = map(float, argv[3:7])
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(out, 1400, 700)


if __name__ == "__main__":
    main(sys.argv)
