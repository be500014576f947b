"""Deliberate test bug: joins OUTP and OUTN with one Metal3 shape in build/vga/vga.gds.

The fault output_short in signoff/vga.toml runs this in signoff's copy of the project, where it edits
the block's GDS in place, so LVS must report the two outputs as one net.
"""
import sys
from pathlib import Path

import gdstk

GDS = Path("build/vga/vga.gds")
NETS = ("OUTP", "OUTN")
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
JOINT_WIDTH_UM = 0.4
METAL3_SPACE_UM = 0.21
DETOUR_UM = 5.0
GRID_UM = 0.005
STEP_UM = 0.05


class FaultError(Exception):
    pass


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def top_cell(library):
    tops = library.top_level()
    if len(tops) != 1:
        raise FaultError(f"{GDS} has {len(tops)} top cells, not one")
    return tops[0]


def pin_label(cell, net):
    found = [label for label in cell.labels if label.text == net and (label.layer, label.texttype) == METAL3_TEXT]
    if len(found) != 1:
        raise FaultError(f"{GDS}: top cell {cell.name} has {len(found)} {net} labels on Metal3 text "
                         f"{METAL3_TEXT[0]}/{METAL3_TEXT[1]}, not one")
    return found[0]


def track_under(shapes, label):
    found = [index for index, shape in enumerate(shapes) if shape.contain(label.origin)]
    if len(found) != 1:
        raise FaultError(f"{GDS}: {len(found)} Metal3 shapes lie under the {label.text} label at {label.origin}")
    return found[0]


def joint_pieces(x_bar, low, high):
    """A bar at x_bar between the two label heights, and a run along each track from its label to the bar."""
    half = JOINT_WIDTH_UM / 2
    (x_low, y_low), (x_high, y_high) = low.origin, high.origin
    return [
        gdstk.rectangle((x_bar - half, y_low - half), (x_bar + half, y_high + half)),
        gdstk.rectangle((min(x_low, x_bar) - half, y_low - half), (max(x_low, x_bar) + half, y_low + half)),
        gdstk.rectangle((min(x_high, x_bar) - half, y_high - half), (max(x_high, x_bar) + half, y_high + half)),
    ]


def clear(pieces, others):
    return not gdstk.boolean(gdstk.offset(pieces, METAL3_SPACE_UM, join="miter"), others, "and")


def main():
    if not GDS.is_file():
        raise FaultError(f"{GDS} is missing; run it from the project's root after the block layout is built")
    library = gdstk.read_gds(str(GDS))
    cell = top_cell(library)
    low, high = sorted((pin_label(cell, net) for net in NETS), key=lambda label: label.origin[1])

    # MERGED METAL3
    shapes = gdstk.boolean(cell.get_polygons(layer=METAL3[0], datatype=METAL3[1]), [], "or")
    tracks = {track_under(shapes, label) for label in (low, high)}
    if len(tracks) == 1:
        raise FaultError(f"{GDS}: OUTP and OUTN already lie on one Metal3 shape")
    y_band = (low.origin[1] - 1.0, high.origin[1] + 1.0)
    others = [shape for index, shape in enumerate(shapes)
              if index not in tracks and shape.bounding_box()[1][1] > y_band[0] and shape.bounding_box()[0][1] < y_band[1]]

    # JOINT
    # The bar goes straight across where nothing lies between the two tracks. Where a shield track
    # runs their whole length, the bar goes round its end, so the shape never touches a third net.
    x_span = [x for index in tracks for x in (shapes[index].bounding_box()[0][0], shapes[index].bounding_box()[1][0])]
    (cell_x0, _), (cell_x1, _) = cell.bounding_box()
    x_first = snap(max(min(x_span) - DETOUR_UM, cell_x0 + JOINT_WIDTH_UM / 2))
    count = int((min(max(x_span) + DETOUR_UM, cell_x1 - JOINT_WIDTH_UM / 2) - x_first) / STEP_UM) + 1
    positions = sorted((snap(x_first + index * STEP_UM) for index in range(count)),
                       key=lambda x: abs(x - low.origin[0]) + abs(x - high.origin[0]))
    x_bar = next((x for x in positions if clear(joint_pieces(x, low, high), others)), None)
    if x_bar is None:
        raise FaultError(f"{GDS}: no Metal3 joint between OUTP and OUTN within {DETOUR_UM:g} um of their tracks "
                         "clears every other shape")
    joint = gdstk.boolean(joint_pieces(x_bar, low, high), [], "or", layer=METAL3[0], datatype=METAL3[1])
    if len(joint) != 1:
        raise FaultError(f"{GDS}: the joint at x {x_bar:g} um came out as {len(joint)} shapes, not one")

    cell.add(*joint)
    library.write_gds(str(GDS))
    print(f"output_short: a Metal3 bar {JOINT_WIDTH_UM:g} um wide at x {x_bar:g} um joins OUTN and OUTP "
          f"(y {low.origin[1]:g} to {high.origin[1]:g} um) in {GDS}")


if __name__ == "__main__":
    try:
        main()
    except FaultError as error:
        sys.exit(f"output_short: {error}")
