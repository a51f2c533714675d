"""A PNG of a drawn cell for the datasheet: python3 layout/plot.py FILE.gds OUT.png (make plot)."""
import os
import sys

import klayout.lay as lay

# Drawn layers only, so the picture shows devices, metals and capacitors rather than markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
