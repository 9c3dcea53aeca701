# Picture of the drawn core

"""Draws build/core/cim_core.gds with the kit's layer colours into a PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


def main(argv):
    if len(argv) != 3:
        print("usage: plot_core.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.exists(source):
        print(f"plot_core: {source} does not exist", file=sys.stderr)
        return 1

    # Load the layout with the kit's layer properties
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape that of the core
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(target, WIDTH, height)
    print(f"plot_core: {box.width():.1f} x {box.height():.1f} um, wrote {target} ({WIDTH} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
