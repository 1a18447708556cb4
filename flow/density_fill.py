# Density fill of the routed mekra_seq: the kit's Activ, GatPoly and TopMetal fillers and metal_fill.drc.
# Run by flow/run.sh as: klayout -zz -r flow/density_fill.py -rd out_gds=FILLED.gds ROUTED.gds
import os
import sys

import pya

KIT_MACROS = ("sg13g2_filler_ActGatP.lym", "sg13g2_filler_TopMetal.lym")
METAL_FILL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "metal_fill.drc")
EDGE_SEAL = (39, 0)
DENSITY_LAYERS = (("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
                  ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134))


def stop(message):
    print(f"density_fill.py: {message}", file=sys.stderr)
    sys.exit(1)


def run_macro(path):
    if not os.path.isfile(path):
        stop(f"{path}: missing")
    print(f"density_fill.py: {os.path.basename(path)}")
    pya.Macro(path).run()


def densities(layout, top, die):
    """Drawn and fill shapes of each layer over the die, in percent, as the deck's global rules take them."""
    figures = []
    for name, number in DENSITY_LAYERS:
        region = pya.Region()
        for datatype in (0, 22):
            index = layout.find_layer(number, datatype)
            if index is not None:
                region += pya.Region(top.begin_shapes_rec(index))
        figures.append((name, 100.0 * region.merged().area() / die.area()))
    return figures


view = pya.CellView.active()
if not view.is_valid() or "out_gds" not in globals():
    stop("needs a layout and -rd out_gds=PATH")
if "PDK_ROOT" not in os.environ:
    stop("PDK_ROOT is not set")
layout = view.layout()
top = layout.top_cell()
die = top.bbox()
if layout.find_layer(*EDGE_SEAL) is not None:
    stop("the layout already holds EdgeSeal")
before = densities(layout, top, die)

# KIT FILLERS
# They fill the holes of the EdgeSeal ring, which a macro block has not got; a ring whose hole
# is the die stands in for it during their run and is deleted after.
seal = layout.layer(*EDGE_SEAL)
top.shapes(seal).insert(pya.Region(die.enlarged(pya.Vector(1000, 1000))) - pya.Region(die))
macros = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "macros")
for name in KIT_MACROS:
    run_macro(os.path.join(macros, name))
layout.delete_layer(seal)

# METAL FILL (takes the die from the layout's extent, so after the ring is gone)
run_macro(METAL_FILL)

if top.bbox() != die:
    stop(f"fill left the die, {top.bbox()} against {die}")
for (name, unfilled), (_, filled) in zip(before, densities(layout, top, die)):
    print(f"density {name} {unfilled:.2f} % unfilled, {filled:.2f} % filled")
layout.write(out_gds)  # noqa: F821 (set by -rd)
