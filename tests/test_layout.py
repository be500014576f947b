import contextlib
import io
import json
import shutil

import gdstk
import pytest

from gemsize.cli import main
from gemsize.layout.geometry import check_grid
from gemsize.layout.unit import CELL_MARGIN_UM, TRACK_WIDTH_UM

PORTS = ("OUTP", "OUTN", "INP", "INN", "B", "BN", "VBN", "VSS")

# Metal1 to Metal5, TopMetal1 and TopMetal2
METAL_LAYERS = (8, 10, 30, 50, 67, 126, 134)

TEXT, PIN = 25, 2
ACTIV, GATPOLY = (1, 0), (5, 0)


@pytest.fixture(scope="module")
def unit_out(first_cut, tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the unit layout needs the kit's PCells run in KLayout")
    out = tmp_path_factory.mktemp("unit")
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        status = main(["unit", str(first_cut), "--out", str(out)])
    if status != 0:
        pytest.fail(f"gemsize unit returned {status}: {errors.getvalue().strip()}")
    return out


@pytest.fixture(scope="module")
def library(unit_out):
    return gdstk.read_gds(str(unit_out / "vga_unit.gds"))


@pytest.fixture(scope="module")
def top(library):
    cells = library.top_level()
    assert len(cells) == 1, [cell.name for cell in cells]
    return cells[0]


def merged(cell, layer):
    number, datatype = layer
    return gdstk.boolean(cell.get_polygons(layer=number, datatype=datatype), [], "or")


def count_references(cell, names):
    count = 0
    for reference in cell.references:
        repeats = reference.repetition.size if reference.repetition.size else 1
        if reference.cell.name in names:
            count += repeats
        else:
            count += repeats * count_references(reference.cell, names)
    return count


def test_one_top_cell_named_vga_unit(library):
    assert [cell.name for cell in library.top_level()] == ["vga_unit"]


@pytest.mark.parametrize("port", PORTS)
def test_port_label_and_pin_box(top, port):
    labels = [label for label in top.labels if label.text == port and label.texttype == TEXT]
    assert len(labels) == 1, f"{port}: {len(labels)} labels on datatype {TEXT}"
    label = labels[0]
    assert label.layer in METAL_LAYERS, f"{port} is labelled on layer {label.layer}"

    boxes = top.get_polygons(layer=label.layer, datatype=PIN)
    assert any(box.contain(label.origin) for box in boxes), f"no {label.layer}/{PIN} pin box holds {port}"


def test_no_other_port_labels(top):
    texts = {label.text for label in top.get_labels() if label.texttype == TEXT}
    assert texts <= set(PORTS), sorted(texts - set(PORTS))


def test_active_and_gate_poly_drawn(top):
    assert merged(top, ACTIV)
    assert merged(top, GATPOLY)


def test_seven_device_instances(unit_out, top):
    device_cells = {cell.name for cell in gdstk.read_gds(str(unit_out / "devices.gds")).cells}
    device_cells.discard("devices")
    assert count_references(top, device_cells) == 7


@pytest.mark.parametrize("name", ["devices.gds", "vga_unit.gds"])
def test_layout_on_kit_grid(unit_out, kit, name):
    check_grid(unit_out / name, kit.grid_um)


def test_gate_area_matches_sizes(first_cut, top):
    entries = json.loads(first_cut.read_text())["unit"].values()
    expected_um2 = sum(entry["w_um"] * entry["l_um"] for entry in entries)
    gates = gdstk.boolean(merged(top, ACTIV), merged(top, GATPOLY), "and")
    assert sum(gate.area() for gate in gates) == pytest.approx(expected_um2, rel=1e-3)


def label_y(top, port):
    return next(label.origin[1] for label in top.labels if label.text == port and label.texttype == TEXT)


def test_vss_track_between_outputs(top):
    width = top.bounding_box()[1][0]
    low, high = sorted((label_y(top, "OUTP"), label_y(top, "OUTN")))
    full_tracks = [polygon.bounding_box() for polygon in top.get_polygons(layer=30, datatype=0, depth=0)
                   if polygon.bounding_box()[0][0] <= 0 and polygon.bounding_box()[1][0] >= width]
    between = [box for box in full_tracks if low < (box[0][1] + box[1][1]) / 2 < high]
    assert len(between) == 1
    middle_y = (between[0][0][1] + between[0][1][1]) / 2

    # the middle track reaches the labelled VSS track through a Metal2 strap at the cell edge
    vss_y = label_y(top, "VSS")
    straps = [polygon.bounding_box() for polygon in top.get_polygons(layer=10, datatype=0, depth=0)
              if polygon.bounding_box()[0][0] <= 0]
    assert any(box[0][1] <= min(vss_y, middle_y) and box[1][1] >= max(vss_y, middle_y) for box in straps)


def test_cell_margin_is_equal_above_and_below_the_tracks(top):
    boundaries = [polygon.bounding_box() for polygon in top.get_polygons(layer=189, datatype=4)]
    assert len(boundaries) == 1
    (_, bottom), (_, ceiling) = boundaries[0]
    tracks = [polygon.bounding_box() for polygon in top.get_polygons(layer=30, datatype=0)]
    lowest = min(tracks, key=lambda box: box[0][1])
    highest = max(tracks, key=lambda box: box[1][1])

    for box in (lowest, highest):
        assert box[1][1] - box[0][1] == pytest.approx(TRACK_WIDTH_UM, abs=1e-6)
    assert lowest[0][1] - bottom == pytest.approx(CELL_MARGIN_UM / 2, abs=1e-6)
    assert ceiling - highest[1][1] == pytest.approx(CELL_MARGIN_UM / 2, abs=1e-6)


def test_other_sizes_are_drawn(first_cut, tmp_path):
    entries = json.loads(first_cut.read_text())
    for name in ("MA1", "MA2", "MB1", "MB2"):
        entries["unit"][name].update(w_um=4.0, l_um=0.15, ng=2)
    entries["unit"]["MT"].update(w_um=12.0, l_um=1.0, ng=6)
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(entries))
    assert main(["unit", str(sizes), "--out", str(tmp_path / "out")]) == 0

    top = gdstk.read_gds(str(tmp_path / "out" / "vga_unit.gds")).top_level()[0]
    expected_um2 = sum(entry["w_um"] * entry["l_um"] for entry in entries["unit"].values())
    gates = gdstk.boolean(merged(top, ACTIV), merged(top, GATPOLY), "and")
    assert sum(gate.area() for gate in gates) == pytest.approx(expected_um2, rel=1e-3)


def test_unit_device_with_multiplier_refused(first_cut, tmp_path, capsys):
    entries = json.loads(first_cut.read_text())
    entries["unit"]["MT"]["m"] = 2
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(entries))

    assert main(["unit", str(sizes), "--out", str(tmp_path / "out")]) == 1
    assert "device MT has m = 2" in capsys.readouterr().err
    assert list(tmp_path.rglob("*.gds")) == []
    assert list(tmp_path.rglob("*.spice")) == []
