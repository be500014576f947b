from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from gemsize.cli import main
from gemsize.rules import RulesError, kit_rules, read_markers, run_rules

RULE_NAMES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "LU.b"]


def line_pair(layer, width, space, length, shift=0.0):
    """Two parallel lines along x, the upper one moved right by shift, so that they run side by side for length - shift."""
    return [(layer, (0, 0, length, width)), (layer, (shift, width + space, length + shift, 2 * width + space))]


def tie_and_strip(far_edge):
    """A tie 1 um wide and an N+Activ strip 0.3 um wide beside it, whose far edge is far_edge from the tie."""
    return [("Activ", (0, 0, 1, 10)), ("pSD", (-0.2, -0.2, 1.2, 10.2)),
            ("Activ", (1 + far_edge - 0.3, 0, 1 + far_edge, 10))]


# Activ 46 um long whose first micron is a tie, so that 45 um of N+Activ reach away from it
LONG_ACTIV = [("Activ", (0, 0, 46, 0.5)), ("pSD", (-0.2, -0.2, 1, 0.7))]

# Metal3 bar 1 um wide with a 0.3 um finger at 0.22 um, joined by a 0.3 um base
NOTCH = [("Metal3", (0, 0, 1, 10)), ("Metal3", (0, 0, 1.52, 0.3)), ("Metal3", (1.22, 0, 1.52, 10))]

# Metal3 L of two 0.4 um arms with a square 0.22 um inside its corner, which faces both arms
CORNER = [("Metal3", (0, 0, 10, 0.4)), ("Metal3", (0, 0, 0.4, 10)), ("Metal3", (0.62, 0.62, 10, 10))]

CASES = {
    "m3_space_under": line_pair("Metal3", 0.4, 0.235, 10),
    "m3_space_at": line_pair("Metal3", 0.4, 0.24, 10),
    "m3_width_at": line_pair("Metal3", 0.39, 0.22, 10),
    "m3_run_at": line_pair("Metal3", 0.4, 0.22, 10, shift=9),
    "m3_run_past": line_pair("Metal3", 0.4, 0.22, 10, shift=8.99),
    "m3_notch": NOTCH,
    "m3_corner": CORNER,
    "m1_space_under": line_pair("Metal1", 0.35, 0.215, 10),
    "m1_space_at": line_pair("Metal1", 0.35, 0.22, 10),
    "m5_wide_space_under": line_pair("Metal5", 10.5, 0.595, 11),
    "m5_wide_space_at": line_pair("Metal5", 10.5, 0.6, 11),
    "tie_reach_inside": tie_and_strip(19.95),
    "tie_reach_past": tie_and_strip(20.05),
    "long_activ": LONG_ACTIV,
    "long_activ_in_nwell": LONG_ACTIV + [("NWell", (-1, -1, 47, 1.5))],
}


def write_gds(kit, path, cells):
    library = gdstk.Library()
    for name, shapes in cells.items():
        cell = library.new_cell(name)
        for layer, (x0, y0, x1, y1) in shapes:
            number, datatype = kit.layer(layer)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def layouts(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    paths = {name: write_gds(kit, folder / f"{name}.gds", {name: shapes}) for name, shapes in CASES.items()}
    paths["two_tops"] = write_gds(kit, folder / "two_tops.gds", {"left": CASES["m3_space_at"],
                                                                 "right": CASES["m1_space_at"]})
    paths["empty"] = write_gds(kit, folder / "empty.gds", {"empty": []})
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"no stream data\n" * 8)
    return paths


@pytest.fixture(scope="module")
def judged(kit, layouts):
    """The rule run of every layout, started side by side because each KLayout start takes seconds."""
    with ThreadPoolExecutor() as pool:
        return {name: pool.submit(run_rules, kit, path) for name, path in layouts.items()}


def misses(judged, name):
    cell, markers = judged[name].result()
    assert cell == name
    assert list(markers) == RULE_NAMES
    return {rule: len(places) for rule, places in markers.items() if places}


def places(judged, name, rule):
    return judged[name].result()[1][rule]


# RULE VALUES

def test_rules_take_the_kit_values(kit):
    rules = {rule.rule: rule for rule in kit_rules(kit)}
    assert list(rules) == RULE_NAMES
    assert (rules["M3.e"].width_um, rules["M3.e"].space_um, rules["M3.e"].run_um) == (0.39, 0.24, 1.0)
    assert (rules["M1.f"].width_um, rules["M1.f"].space_um, rules["M1.f"].run_um) == (10.0, 0.6, 10.0)
    assert rules["M3.e"].text == "Metal3 space beside a line wider than 0.39 um, over a run of more than 1.0 um, is 0.24 um"
    assert rules["LU.b"].text == "every part of N+Activ outside NWell within 20.0 um of a substrate tie"


# WIDE-METAL SPACING

@pytest.mark.parametrize("name, found", [
    ("m3_space_under", {"M3.e": 1}),
    ("m3_space_at", {}),
    ("m3_width_at", {}),
    ("m3_run_at", {}),
    ("m3_run_past", {"M3.e": 1}),
    ("m3_notch", {"M3.e": 1}),
    ("m1_space_under", {"M1.e": 1}),
    ("m1_space_at", {}),
    ("m5_wide_space_under", {"M5.f": 1}),
    ("m5_wide_space_at", {}),
])
def test_wide_metal_spacing(judged, name, found):
    assert misses(judged, name) == found


def test_marker_is_placed_at_the_centre_of_its_pair(judged):
    # The pair spans the facing edges, x 0 to 10 and y 0.4 to 0.635.
    [(x, y)] = places(judged, "m3_space_under", "M3.e")
    assert x == pytest.approx(5.0, abs=1e-6)
    assert y == pytest.approx(0.5175, abs=1e-6)


def test_markers_of_two_lines_are_sorted_by_x(judged):
    # The square faces the upper arm over x 0.62 to 10 and the right arm over y 0.62 to 10, both across 0.22 um.
    assert misses(judged, "m3_corner") == {"M3.e": 2}
    assert places(judged, "m3_corner", "M3.e") == [pytest.approx((0.51, 5.31), abs=1e-6),
                                                   pytest.approx((5.31, 0.51), abs=1e-6)]


# TIE REACH

@pytest.mark.parametrize("name, found", [
    ("tie_reach_inside", {}),
    ("tie_reach_past", {"LU.b": 1}),
    ("long_activ", {"LU.b": 1}),
    ("long_activ_in_nwell", {}),
])
def test_tie_reach(judged, name, found):
    assert misses(judged, name) == found


def test_tie_reach_marks_the_part_out_of_reach(judged):
    # The strip ends 20.05 um from the tie, so the 0.05 um beyond 20 um is marked.
    [(x, y)] = places(judged, "tie_reach_past", "LU.b")
    assert x == pytest.approx(21.025, abs=1e-6)
    assert y == pytest.approx(5.0, abs=1e-6)


# REFUSALS

@pytest.mark.parametrize("name, message", [
    ("garbled", r"klayout rule run on .*garbled\.gds failed \(exit 2\): rule_markers: cannot read GDS file"),
    ("two_tops", r"has 2 top cells \(\w+, \w+\), where exactly one is needed"),
    ("empty", r"top cell empty of GDS file .*empty\.gds draws nothing"),
])
def test_unusable_layout_fails(judged, name, message):
    with pytest.raises(RulesError, match=message):
        judged[name].result()


def test_missing_layout_fails(kit, tmp_path):
    with pytest.raises(RulesError, match=r"no GDS file at .*absent\.gds"):
        run_rules(kit, tmp_path / "absent.gds")


def test_missing_klayout_fails(kit, layouts, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RulesError, match=r"klayout not found on PATH, so the rules of .*m3_space_at\.gds"):
        run_rules(kit, layouts["m3_space_at"])


@pytest.mark.parametrize("text, message", [
    ('{"cell": "vga", "markers"', r"cannot read rule markers .*markers\.json: JSONDecodeError"),
    ('{"markers": {}}', r"cannot read rule markers .*markers\.json: KeyError 'cell'"),
    ('{"cell": "", "markers": {}}', r"give no cell name and marker table"),
    ('{"cell": "vga", "markers": {"M3.e": {"count": 0, "places": []}}}', r"give no rule LU\.b"),
    ('{"cell": "vga", "markers": {"M3.e": {"count": 1, "places": []}}}', r"M3\.e counts 1 markers and places 0"),
    ('{"cell": "vga", "markers": {"M3.e": {"count": 1, "places": [[1.0]]}}}', r"unreadable entry M3\.e: ValueError"),
    ('{"cell": "vga", "markers": {"M3.e": {"places": []}}}', r"unreadable entry M3\.e: KeyError 'count'"),
])
def test_unreadable_markers_fail(tmp_path, text, message):
    path = tmp_path / "markers.json"
    path.write_text(text)
    with pytest.raises(RulesError, match=message):
        read_markers(path, ["M3.e", "LU.b"])


def test_missing_markers_fail(tmp_path):
    with pytest.raises(RulesError, match=r"klayout wrote no rule markers at .*markers\.json"):
        read_markers(tmp_path / "markers.json", ["M3.e"])


# COMMAND

def test_command_prints_misses_and_clean_cells(layouts, capsys):
    assert main(["rules", str(layouts["m3_space_at"]), str(layouts["m3_space_under"])]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "rules: m3_space_at clean (M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f, LU.b)",
        "rules: miss m3_space_under/M3.e 1 at (5, 0.5175) (Metal3 space beside a line wider than 0.39 um, "
        "over a run of more than 1.0 um, is 0.24 um)",
        "rules: fail",
    ]

    assert main(["rules", "-v", str(layouts["tie_reach_inside"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("rules: clean tie_reach_inside/M1.e (Metal1 space beside a line wider than 0.3 um, "
                        "over a run of more than 1.0 um, is 0.22 um)")
    assert lines[10:] == [
        "rules: clean tie_reach_inside/LU.b (every part of N+Activ outside NWell within 20.0 um of a substrate tie)",
        "rules: tie_reach_inside clean (M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f, LU.b)",
        "rules: pass",
    ]


def test_command_that_cannot_run_exits_2(layouts, tmp_path, capsys):
    assert main(["rules", str(layouts["m3_space_under"]), str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"rules: error: no GDS file at {tmp_path / 'absent.gds'}"]
