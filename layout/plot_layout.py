"""Writes the plot of the drawn lna_rf (doc/lna_rf_layout.png) from its GDS with KLayout.

Usage: python3 layout/plot_layout.py GDS PNG   (make layout_plot)
The kit's layer colours; cuts, implants and markers left out so the wiring reads.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layers shown: Activ, GatPoly, resistor bodies, Metal1 to Metal5, MIM, TopMetal1,
# TopMetal2, NWell, and the port labels on the metals
METALS = (8, 10, 30, 50, 67, 126, 134)
SHOWN = {(1, 0), (5, 0), (128, 0), (36, 0), (31, 0)} | {(m, 0) for m in METALS} | {(m, 25) for m in METALS}
WIDTH, HEIGHT = 1100, 900


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        sys.exit(f"plot_layout.py: no layout in {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    if layout.cell("lna_rf") is None:
        sys.exit(f"plot_layout.py: {gds} has no cell lna_rf")
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-font", "1")
    box = layout.cell("lna_rf").dbbox()
    view.zoom_box(box.enlarged(6.0, 3.0))
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout.py: {png}")


if __name__ == "__main__":
    main(sys.argv)
