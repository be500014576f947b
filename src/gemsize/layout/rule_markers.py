# Runs inside KLayout: klayout -b -r rule_markers.py -rd request=FILE.json -rd out=FILE.json
import json
import math
import sys

import pya

TIE_SIDES = 128


def fail(message):
    sys.stderr.write(f"rule_markers: {message}\n")
    sys.exit(2)


with open(request) as handle:  # noqa: F821 (set by -rd)
    settings = json.load(handle)

gds = settings["gds"]
layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read GDS file {gds}: {str(error).splitlines()[0]}")
tops = list(layout.top_cells())
if len(tops) != 1:
    names = ", ".join(cell.name for cell in tops) or "none"
    fail(f"GDS file {gds} has {len(tops)} top cells ({names}), where exactly one is needed")
top = tops[0]
if top.bbox().empty():
    fail(f"top cell {top.name} of GDS file {gds} draws nothing")
dbu = layout.dbu


def steps(um):
    return int(round(um / dbu))


def region(name):
    number, datatype = settings["layers"][name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def centre(shape):
    point = shape.bbox().to_dtype(dbu).center()
    return [round(point.x, 6), round(point.y, 6)]


# WIDE-METAL SPACING

# The kit's deck runs metal.sep(wide part) with the default shielding, under which the metal's own
# edges hide every pair. Every space and notch of the metal is taken here instead, and a pair is kept
# when one of its edges runs along the wide part's edges.
def wide_space(rule):
    metal = region(rule["layer"])
    half = steps(rule["width_um"] / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(steps(rule["space_um"]), metrics=pya.Metrics.Projection,
                              min_projection=steps(rule["run_um"]) + 1)
    return [pair for pair in pairs.each()
            if not (pya.Edges(pair.first) & wide_edges).is_empty()
            or not (pya.Edges(pair.second) & wide_edges).is_empty()]


# TIE REACH

# The kit's deck flags only N+Activ that touches no tie's reach at all, so a long row that reaches a tie
# at one end passes. Every part out of reach is marked here instead. Each tie is grown by a 128-gon
# inscribed in the circle of the reach, which falls short of the circle by at most 6 nm at 20 um and
# errs on the strict side.
def tie_reach(rule):
    pwell = pya.Region(top.bbox()) - region("PWell.block") - region("NWell")
    activ = region("Activ")
    psd = region("pSD")
    nact_fet = (activ - (psd + region("nSD.block"))) & pwell
    ptap = (activ & psd) & pwell

    radius = steps(rule["reach_um"])
    circle = pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * k / TIE_SIDES)),
                                    round(radius * math.sin(2 * math.pi * k / TIE_SIDES)))
                          for k in range(TIE_SIDES)])
    reach = pya.Region()
    for tie in ptap.each():
        reach.insert(tie.minkowski_sum(circle, False))
    reach.merge()
    return list((nact_fet - reach).each())


# MARKERS

markers = {}
for rule in settings["spacings"]:
    markers[rule["rule"]] = wide_space(rule)
for rule in settings["reaches"]:
    markers[rule["rule"]] = tie_reach(rule)

report = {"gds": gds, "cell": top.name, "markers": {}}
for name, shapes in markers.items():
    places = sorted(centre(shape) for shape in shapes)
    report["markers"][name] = {"count": len(places), "places": places}

with open(out, "w") as handle:  # noqa: F821 (set by -rd)
    json.dump(report, handle, indent=1)
