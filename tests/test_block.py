import contextlib
import dataclasses
import io
import json
import math
import re
import shutil
from collections import Counter
from types import SimpleNamespace

import gdstk
import pytest

from gemsize.cli import main
from gemsize.layout.block import (CORE_ROWS, OUTPUT_SPACE_UM, REGION_GAP_UM, RING_WIDTH_UM, TAIL_COLUMNS,
                                  TRACK_PITCH_UM, TRACK_WIDTH_UM, WIDE_GAP_UM, LayoutError, band_positions,
                                  channel_positions, check_design, cut_array, draw_block, landing, slot_plan,
                                  stack_bar_um, tail_plan, tail_row_bases)
from gemsize.layout.geometry import Box, Drawing, check_grid
from gemsize.netlist import VGA_CELL, VGA_PORTS
from gemsize.rules import run_rules
from gemsize.sizing_file import CELL_WEIGHTS, read_sizing

REGIONS = ("pair core", "tail array", "switches", "loads", "inverters", "block ring")

# row pitch over duo pitch, near the drawn tail array's 5.16 over 4.76 um
ROW_WEIGHT = 1.08


def tail_groups(design):
    duos = design.unit["MT"].ng // 2
    groups = {f"T{bit}": duos * weight for bit, weight in enumerate(CELL_WEIGHTS)}
    groups["MREF"] = design.mref.ng // 2
    return groups


def changed(design, name, **fields):
    """The design with one device's fields replaced."""
    if name == "MREF":
        return dataclasses.replace(design, mref=dataclasses.replace(design.mref, **fields))
    if name == "load":
        return dataclasses.replace(design, load=dataclasses.replace(design.load, **fields))
    if name in design.inverter:
        return dataclasses.replace(design, inverter={**design.inverter, name: dataclasses.replace(design.inverter[name],
                                                                                                   **fields)})
    return dataclasses.replace(design, unit={**design.unit, name: dataclasses.replace(design.unit[name], **fields)})


def with_fingers(design, name, ng):
    """The design with one device drawn with ng fingers of its own finger width."""
    size = design.mref if name == "MREF" else design.unit[name]
    return changed(design, name, w_um=size.finger_um * ng, ng=ng)


@pytest.fixture(scope="module")
def first_design(first_cut):
    return read_sizing(first_cut)


@pytest.fixture(scope="module")
def current_sizing(repo):
    sizing = repo / "build" / "vga" / "sizing.json"
    assert sizing.is_file(), f"{sizing} is missing: run make vga first"
    return sizing


@pytest.fixture(scope="module")
def current_design(current_sizing):
    return read_sizing(current_sizing)


# SLOT PLAN

@pytest.mark.parametrize("bits", [3, 5])
def test_slot_plan_is_common_centroid(bits):
    plan = slot_plan(bits)
    middle = 2 ** (bits - 1)

    assert len(plan) == 2 ** bits + 1
    assert plan[0] is None and plan[-1] is None
    assert plan.count(None) == 2
    assert plan[middle] == 0
    assert plan == plan[::-1]
    for bit in range(bits):
        slots = [slot for slot, owner in enumerate(plan) if owner == bit]
        assert len(slots) == 2 ** bit, f"bit {bit}: {len(slots)} slots"
        assert sum(slots) == middle * len(slots), f"bit {bit}: centroid {sum(slots) / len(slots)}, not {middle}"


def test_slot_plan_of_five_bits_has_33_slots():
    plan = slot_plan(5)
    assert len(plan) == 33
    assert [plan.count(bit) for bit in range(5)] == list(CELL_WEIGHTS)


# TAIL PLAN

TAIL_CASES = {
    "current duos": ({f"T{bit}": 14 * weight for bit, weight in enumerate(CELL_WEIGHTS)} | {"MREF": 2}, TAIL_COLUMNS),
    "first cut duos": ({f"T{bit}": 4 * weight for bit, weight in enumerate(CELL_WEIGHTS)} | {"MREF": 2}, TAIL_COLUMNS),
    "small": ({"A": 2, "B": 6, "MREF": 2}, 4),
}


def distance(cell, rows, columns):
    return math.hypot((cell[0] - (rows - 1) / 2) * ROW_WEIGHT, cell[1] - (columns - 1) / 2)


@pytest.fixture(params=list(TAIL_CASES), scope="module")
def tail_case(request):
    groups, columns = TAIL_CASES[request.param]
    rows, assignment = tail_plan(groups, columns, row_weight=ROW_WEIGHT)
    return groups, columns, rows, assignment


def test_tail_plan_gives_every_group_its_count(tail_case):
    groups, columns, rows, assignment = tail_case
    counts = Counter(name for name in assignment.values() if name is not None)
    assert counts == groups


def test_tail_plan_assigns_every_cell_once(tail_case):
    groups, columns, rows, assignment = tail_case
    grid = [(row, column) for row in range(rows) for column in range(columns)]
    assert sorted(assignment) == grid
    assert rows * columns >= sum(groups.values())


def test_tail_plan_is_point_symmetric(tail_case):
    groups, columns, rows, assignment = tail_case
    for (row, column), name in assignment.items():
        mate = (rows - 1 - row, columns - 1 - column)
        assert assignment[mate] == name, f"cell {(row, column)} is {name}, its mirror {mate} is {assignment[mate]}"


def test_tail_plan_centroids_are_the_centre(tail_case):
    groups, columns, rows, assignment = tail_case
    for name, count in groups.items():
        cells = [cell for cell, owner in assignment.items() if owner == name]
        assert 2 * sum(row for row, _ in cells) == count * (rows - 1), name
        assert 2 * sum(column for _, column in cells) == count * (columns - 1), name


def test_tail_plan_puts_mref_nearest_the_centre(tail_case):
    groups, columns, rows, assignment = tail_case
    mref = [distance(cell, rows, columns) for cell, name in assignment.items() if name == "MREF"]
    others = [distance(cell, rows, columns) for cell, name in assignment.items() if name != "MREF"]
    assert len(mref) == 2
    assert max(mref) <= min(others)


def test_tail_plan_puts_dummies_farthest(tail_case):
    groups, columns, rows, assignment = tail_case
    dummies = [distance(cell, rows, columns) for cell, name in assignment.items() if name is None]
    used = [distance(cell, rows, columns) for cell, name in assignment.items() if name is not None]
    assert len(dummies) == rows * columns - sum(groups.values())
    if dummies:
        assert min(dummies) >= max(used)


def test_tail_plan_counts_do_not_depend_on_group_order():
    groups, columns = TAIL_CASES["current duos"]
    reversed_groups = dict(reversed(list(groups.items())))
    assert list(reversed_groups) != list(groups)

    rows, assignment = tail_plan(groups, columns)
    reversed_rows, reversed_assignment = tail_plan(reversed_groups, columns)
    assert reversed_rows == rows
    assert Counter(reversed_assignment.values()) == Counter(assignment.values())


@pytest.mark.parametrize("groups, name, count", [
    ({"T0": 3, "MREF": 2}, "T0", 3),
    ({"T0": 2, "MREF": 1}, "MREF", 1),
    ({"T0": 2, "T1": 5, "MREF": 2}, "T1", 5),
])
def test_tail_plan_refuses_an_odd_group(groups, name, count):
    with pytest.raises(LayoutError, match=rf"group {name} has {count} duos"):
        tail_plan(groups, TAIL_COLUMNS)


def test_tail_plan_takes_even_groups_of_two():
    rows, assignment = tail_plan({"T0": 2, "MREF": 2}, TAIL_COLUMNS)
    assert rows == 1
    assert Counter(assignment.values()) == {"T0": 2, "MREF": 2, None: TAIL_COLUMNS - 4}


# DESIGN CHECK

def test_current_and_first_cut_designs_pass(current_design, first_design):
    check_design(current_design)
    check_design(first_design)


@pytest.mark.parametrize("name", list(CORE_ROWS) + ["MSA", "MSB"])
def test_odd_pair_or_switch_fingers_refused(first_design, name):
    with pytest.raises(LayoutError, match=rf"device {name} has ng = 3:"):
        check_design(with_fingers(first_design, name, 3))


@pytest.mark.parametrize("name", list(CORE_ROWS) + ["MSA", "MSB"])
def test_even_pair_or_switch_fingers_pass(first_design, name):
    check_design(with_fingers(first_design, name, 6))


def test_odd_tail_fingers_refused(first_design):
    with pytest.raises(LayoutError, match=r"MT ng = 7 and MREF ng = 4"):
        check_design(with_fingers(first_design, "MT", 7))


def test_odd_mref_fingers_refused(first_design):
    with pytest.raises(LayoutError, match=r"MT ng = 8 and MREF ng = 5"):
        check_design(with_fingers(first_design, "MREF", 5))


@pytest.mark.parametrize("fields, shown", [
    ({"w_um": 10.0}, "MREF (2.5/0.5 um)"),
    ({"w_um": 8.004}, "MREF (2.001/0.5 um)"),
    ({"l_um": 1.0}, "MREF (2/1 um)"),
    ({"l_um": 0.51}, "MREF (2/0.51 um)"),
])
def test_mref_of_another_finger_refused(first_design, fields, shown):
    assert first_design.unit["MT"].finger_um == 2.0 and first_design.unit["MT"].l_um == 0.5
    with pytest.raises(LayoutError, match=re.escape(shown)):
        check_design(changed(first_design, "MREF", **fields))


@pytest.mark.parametrize("name", ["MA1", "MSB", "MT", "MREF", "MN", "MP", "load"])
def test_multiplier_refused(first_design, name):
    with pytest.raises(LayoutError, match=r"m = 2:"):
        check_design(changed(first_design, name, m=2))


# TRACK BANDS

def pitches(nets):
    positions, _ = band_positions(10.0, nets)
    return [positions[high] - positions[low] for low, high in zip(nets, nets[1:])]


def test_band_of_ordinary_tracks():
    positions, top = band_positions(10.0, ["VSS", "INP", "INN"])
    assert positions["VSS"] == pytest.approx(10.79, abs=1e-9)
    assert pitches(["VSS", "INP", "INN"]) == pytest.approx([0.62, 0.62], abs=1e-9)
    assert top == pytest.approx(positions["INN"] + 0.79, abs=1e-9)


def test_ordinary_tracks_keep_the_wide_metal_space(kit):
    assert TRACK_PITCH_UM - TRACK_WIDTH_UM >= kit.rule("Mn_b")
    assert TRACK_WIDTH_UM <= kit.rule("Mn_e_w") or TRACK_PITCH_UM - TRACK_WIDTH_UM >= kit.rule("Mn_e")


@pytest.mark.parametrize("nets, expected", [
    (["OUTP", "VSS", "INP"], [1.58, 0.62]),
    (["INP", "VSS", "OUTN"], [0.62, 1.58]),
    (["VSS", "OUTN", "INN"], [1.58, 1.58]),
    (["OUTN", "OUTP"], [1.58]),
])
def test_band_spaces_outputs(nets, expected):
    assert pitches(nets) == pytest.approx(expected, abs=1e-9)


def test_band_of_mixed_widths():
    positions, top = band_positions(10.0, ["T3", "T4", "VSS"], {"T3": 1.2, "T4": 2.4})
    assert positions["T3"] == pytest.approx(10.0 + 0.6 + 0.6, abs=1e-9)
    assert positions["T4"] - positions["T3"] == pytest.approx(0.6 + WIDE_GAP_UM + 1.2, abs=1e-9)
    assert positions["VSS"] - positions["T4"] == pytest.approx(1.2 + WIDE_GAP_UM + 0.19, abs=1e-9)
    assert top == pytest.approx(positions["VSS"] + 0.19 + 0.6, abs=1e-9)


def test_channel_of_mixed_widths():
    positions, right = channel_positions(5.0, ["VSS", "IREF", "T4", "OUTP"], {"T4": 4.0, "OUTP": 2.0})
    assert positions["VSS"] == pytest.approx(5.14, abs=1e-9)
    assert positions["IREF"] - positions["VSS"] == pytest.approx(0.5, abs=1e-9)
    assert positions["T4"] - positions["IREF"] == pytest.approx(0.14 + WIDE_GAP_UM + 2.0, abs=1e-9)
    assert positions["OUTP"] - positions["T4"] == pytest.approx(2.0 + OUTPUT_SPACE_UM + 1.0, abs=1e-9)
    assert right == pytest.approx(positions["OUTP"] + 1.0, abs=1e-9)


# CUT ARRAYS

def cuts(cell, kit, layer):
    number, datatype = kit.layer(layer)
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


@pytest.mark.parametrize("width, height, expected", [
    (0.19, 0.19, 1), (0.6, 0.19, 2), (1.42, 0.19, 4), (1.42, 1.42, 9), (1.72, 1.72, 16), (1.45, 1.45, 9)])
def test_cut_array_count(kit, width, height, expected):
    drawing = Drawing(kit, "cuts")
    assert cut_array(drawing, "Via3", Box(0.0, 0.0, width, height)) == expected
    assert len(cuts(drawing.cell, kit, "Via3")) == expected


def test_cut_array_keeps_inside_its_box(kit):
    drawing = Drawing(kit, "cuts")
    box = Box(0.0, 0.0, 2.3, 1.9)
    cut_array(drawing, "Via2", box)
    for (x0, y0), (x1, y1) in cuts(drawing.cell, kit, "Via2"):
        assert box.x0 - 1e-9 <= x0 and x1 <= box.x1 + 1e-9 and box.y0 - 1e-9 <= y0 and y1 <= box.y1 + 1e-9


def test_cut_array_spaces_a_large_array_wider(kit):
    drawing = Drawing(kit, "cuts")
    cut_array(drawing, "Via1", Box(0.0, 0.0, 3.0, 3.0))
    xs = sorted({round(x0, 6) for (x0, _), _ in cuts(drawing.cell, kit, "Via1")})
    gaps = {round(b - a - kit.rule("V1_a"), 6) for a, b in zip(xs, xs[1:])}
    assert gaps == {kit.rule("V1_b1")}


def test_cut_array_refuses_a_box_under_one_cut(kit):
    with pytest.raises(LayoutError, match="no Via3 cut fits"):
        cut_array(Drawing(kit, "cuts"), "Via3", Box(0.0, 0.0, 0.18, 0.5))


def test_landing_keeps_endcaps(kit):
    box = landing(10.0, 0.28, 5.0, 0.4, kit)
    assert box.width == pytest.approx(0.19, abs=1e-9)
    assert box.height == pytest.approx(0.4 - 2 * kit.rule("Vn_c1"), abs=1e-9)
    wide = landing(10.0, 4.0, 5.0, 2.4, kit)
    assert wide.width == pytest.approx(4.0 - 2 * kit.rule("Vn_c1"), abs=1e-9)


def test_stack_bar_holds_its_cuts(kit):
    assert stack_bar_um(kit, 1) == pytest.approx(0.29, abs=1e-9)
    assert stack_bar_um(kit, 4) == pytest.approx(4 * 0.19 + 3 * 0.22 + 0.1, abs=1e-9)


# TIE STRIPS OF THE TAIL ARRAY

class RuleKit:
    """A kit that gives LU_b and M1_e as asked and snaps to 5 nm."""

    def __init__(self, lu_b, m1_e=0.22):
        self.rules = {"LU_b": lu_b, "M1_e": m1_e}

    def rule(self, name):
        return self.rules[name]

    def snap(self, value):
        return round(value / 0.005) * 0.005


def row_geometry(bottom_local, height, activ_height):
    return SimpleNamespace(bottom_local=bottom_local, height=height, activ=SimpleNamespace(height=activ_height))


# the drawn tail row: 4.86 um from its VSS bar to its drain pads, Activ from 1.06 to 4.31 um above its base
TAIL_ROW = row_geometry(-1.06, 4.86, 3.25)


def farthest_from_ties(bases, ties, geometry, pitch, floor_tie):
    """The largest distance from any part of any row's Activ to the nearest tie, in the vertical alone, since
    every tie spans the rows."""
    edges = [(-math.inf, floor_tie)] + [(y - RING_WIDTH_UM / 2, y + RING_WIDTH_UM / 2) for y in ties]
    edges.append((bases[-1] + pitch + REGION_GAP_UM, math.inf))
    worst = 0.0
    for base in bases:
        low, high = base - geometry.bottom_local, base - geometry.bottom_local + geometry.activ.height
        below = max(top for _, top in edges if top <= low)
        above = min(bottom for bottom, _ in edges if bottom >= high)
        point = min(max((below + above) / 2, low), high)
        worst = max(worst, min(point - below, above - point))
    return worst


def test_tail_ties_of_the_drawn_rows(kit):
    bases, ties = tail_row_bases(kit, TAIL_ROW, 5.96, 30, 5.16, 1.36)
    gaps = [row for row in range(1, 30) if bases[row] - bases[row - 1] > 5.16 + 1e-6]
    assert gaps == [7, 15, 23]
    for row in gaps:
        assert bases[row] - bases[row - 1] == pytest.approx(4.86 + 0.22 + RING_WIDTH_UM, abs=1e-9)
    assert len(ties) == 3
    assert farthest_from_ties(bases, ties, TAIL_ROW, 5.16, 1.36) <= kit.rule("LU_b")


# rows 5 um apart, Activ from 1 to 3 um above the base, floor tie at the first base: the floor reaches rows 0
# to 2, and the strip under row 3 sits three rows up while 10 + 4 + 0.22 - 1 um stays within LU_b
@pytest.mark.parametrize("lu_b, strip_y", [(13.22, 15 + 10 + 4 + 0.22 + 0.18), (13.215, 15 + 5 + 4 + 0.22 + 0.18)])
def test_tail_strip_as_far_up_as_the_reach_allows(lu_b, strip_y):
    geometry = row_geometry(-1.0, 4.0, 2.0)
    bases, ties = tail_row_bases(RuleKit(lu_b), geometry, 0.0, 10, 5.0, 0.0)
    assert ties[0] == pytest.approx(strip_y, abs=1e-9)
    assert farthest_from_ties(bases, ties, geometry, 5.0, 0.0) <= lu_b + 1e-9


def test_tail_rows_near_both_ties_need_no_strip():
    bases, ties = tail_row_bases(RuleKit(13.0), row_geometry(-1.0, 4.0, 2.0), 0.0, 3, 5.0, 0.0)
    assert ties == []
    assert bases == pytest.approx([0.0, 5.0, 10.0], abs=1e-9)


def test_last_tail_row_out_of_every_reach_refused():
    # the strip over the array lies 5 + 0.6 - 1 um from the row's Activ, and no strip fits above the last row
    with pytest.raises(LayoutError, match=r"tail row 0 lies farther than 4 um \(LU_b\) from every tie"):
        tail_row_bases(RuleKit(4.0), row_geometry(-1.0, 4.0, 2.0), 0.0, 1, 5.0, -100.0)


def test_tail_row_taller_than_the_reach_refused():
    with pytest.raises(LayoutError, match=r"within 20 um \(LU_b\) of no tie strip"):
        tail_row_bases(RuleKit(20.0), row_geometry(-1.0, 30.0, 28.0), 0.0, 4, 30.3, 0.0)


# DRAWN BLOCK

def repository_layouts(repo):
    return {path: (path.stat().st_mtime_ns, path.stat().st_size) for path in repo.rglob("*.gds")}


@pytest.fixture(scope="module")
def block_out(repo, current_sizing, tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the block layout needs the kit's PCells run in KLayout")
    out = tmp_path_factory.mktemp("block")
    before = repository_layouts(repo)
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        status = main(["layout", str(current_sizing), "--out", str(out)])
    if status != 0:
        pytest.fail(f"gemsize layout returned {status}: {errors.getvalue().strip()}")
    return out, before, repository_layouts(repo)


@pytest.fixture(scope="module")
def block_cells(block_out):
    out, _, _ = block_out
    return gdstk.read_gds(str(out / f"{VGA_CELL}.gds")).top_level()


@pytest.fixture(scope="module")
def block_top(block_cells):
    if len(block_cells) != 1:
        pytest.fail(f"top cells {[cell.name for cell in block_cells]}, not one")
    return block_cells[0]


@pytest.fixture(scope="module")
def regions(block_out):
    out, _, _ = block_out
    data = json.loads((out / f"{VGA_CELL}_regions.json").read_text())
    return {region["name"]: region["box"] for region in data["regions"]}


def placements(cell, name):
    return sum(reference.repetition.size or 1 for reference in cell.references if reference.cell.name == name)


def test_block_top_cell_is_vga(block_cells):
    assert [cell.name for cell in block_cells] == ["vga"]


def test_block_pins_in_port_order(block_top, kit):
    layer, texttype = kit.layer("Metal3.text")
    texts = [label.text for label in block_top.labels if (label.layer, label.texttype) == (layer, texttype)]
    assert texts == list(VGA_PORTS) + ["VSS"]


@pytest.mark.parametrize("port", VGA_PORTS)
def test_block_label_on_pin_and_metal(block_top, kit, port):
    layer, texttype = kit.layer("Metal3.text")
    labels = [label for label in block_top.labels
              if label.text == port and (label.layer, label.texttype) == (layer, texttype)]
    assert len(labels) == (2 if port == "VSS" else 1), f"{port}: {len(labels)} labels"
    for label in labels:
        for shape in ("Metal3.pin", "Metal3"):
            number, datatype = kit.layer(shape)
            polygons = block_top.get_polygons(layer=number, datatype=datatype)
            assert any(polygon.contain(label.origin) for polygon in polygons), f"{port} at {label.origin} is off {shape}"


def test_block_vss_pinned_on_both_edges(block_top, kit):
    layer, texttype = kit.layer("Metal3.text")
    (x0, _), (x1, _) = block_top.bounding_box()
    xs = sorted(label.origin[0] for label in block_top.labels
                if label.text == "VSS" and (label.layer, label.texttype) == (layer, texttype))
    assert xs[0] - x0 < 1.0 and x1 - xs[-1] < 1.0


@pytest.mark.parametrize("name", [f"{VGA_CELL}.gds", "block_devices/devices.gds"])
def test_block_layout_on_kit_grid(block_out, kit, name):
    out, _, _ = block_out
    check_grid(out / name, kit.grid_um)


def test_block_regions_inside_boundary(block_top, kit, regions):
    assert set(REGIONS) <= set(regions), sorted(set(REGIONS) - set(regions))
    number, datatype = kit.layer("prBoundary")
    boundaries = block_top.get_polygons(layer=number, datatype=datatype, depth=0)
    assert len(boundaries) == 1
    (x0, y0), (x1, y1) = boundaries[0].bounding_box()
    for name, (left, bottom, right, top) in regions.items():
        assert x0 <= left < right <= x1 and y0 <= bottom < top <= y1, f"{name} {[left, bottom, right, top]}"


def test_block_pair_placements(block_top):
    assert placements(block_top, "pair") == 6 * 33


def test_block_tail_row_placements(block_top, current_design):
    rows, _ = tail_plan(tail_groups(current_design), TAIL_COLUMNS)
    assert placements(block_top, "tail_row") == rows + 2


def test_block_keeps_the_rules_that_the_kit_deck_misses(block_out, kit):
    out, _, _ = block_out
    cell, markers = run_rules(kit, out / f"{VGA_CELL}.gds")
    assert cell == VGA_CELL
    assert {rule: places[:3] for rule, places in markers.items() if places} == {}


def test_block_leaves_no_layout_in_repository(block_out):
    _, before, after = block_out
    assert after == before


# REFUSED DESIGN

def test_refused_design_writes_no_layout(first_design, kit, tmp_path):
    with pytest.raises(LayoutError, match=r"device MA1 has ng = 3"):
        draw_block(with_fingers(first_design, "MA1", 3), tmp_path, kit)
    assert list(tmp_path.rglob("*.gds")) == []


def test_refused_design_removes_old_layout(first_design, kit, tmp_path):
    for name in (f"{VGA_CELL}.gds", f"{VGA_CELL}_regions.json"):
        (tmp_path / name).write_text("left from an earlier design\n")
    with pytest.raises(LayoutError, match=r"device MA1 has ng = 3"):
        draw_block(with_fingers(first_design, "MA1", 3), tmp_path, kit)
    assert sorted(path.name for path in tmp_path.iterdir()) == []
