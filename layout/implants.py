import os
import sys

import pya

# The kit's rules nsd.5a and psd.5a: nsdm and psdm enclose the diffusion and tap under them by
# 0.125 um, except at an edge where tap butts diffusion of the other implant. The kit's KLayout deck
# leaves out edges that lie on the implant's own edge (zero enclosure); these are counted here.
ENCLOSURE = 0.125
RULES = (("nsd.5a", "nsdm", (93, 44), (94, 20)), ("psd.5a", "psdm", (94, 20), (93, 44)))


def findings(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer, datatype):
        return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    difftap = (region(65, 20) + region(65, 44)).merged()
    found = []
    for rule, name, own, other in RULES:
        implant = region(*own)
        inner = difftap & implant
        butting = inner.edges() & (difftap & region(*other)).edges()
        pairs = implant.enclosing_check(inner, int(round(ENCLOSURE / layout.dbu)), False, pya.Metrics.Euclidian,
                                        None, None, None, False, pya.Region.NoOppositeFilter,
                                        pya.Region.NoRectFilter, False, pya.Region.IgnoreProperties,
                                        pya.ZeroDistanceMode.AlwaysIncludeZeroDistance)
        places = []
        for pair in pairs.each():
            if (pya.Edges([pair.second]) - butting).is_empty():
                continue
            centre = pair.second.bbox().center()
            places.append(f"({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g})")
        if places:
            found.append(f"{top.name}/{rule}: {len(places)} of 'min. enclosure of diffusion or tap by "
                         f"{name}: {ENCLOSURE} um' at {', '.join(places)}")
    return found


paths = os.environ.get("GDS", "").split()
if not paths:
    print("error: GDS names no layout")
    sys.exit(2)
failed = False
for path in paths:
    if not os.path.isfile(path):
        print(f"error: {path} is missing")
        sys.exit(2)
    lines = findings(path)
    failed = failed or bool(lines)
    print("\n".join(lines) if lines else f"{path}: nsd.5a and psd.5a clean")
sys.exit(1 if failed else 0)
