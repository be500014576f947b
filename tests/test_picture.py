import json
import sys

import gdstk
import pytest
from PIL import Image

from gemsize.kit import SG13G2_LAYERS
from gemsize.layout.picture import (FIGURE_DPI, FIGURE_INCHES, MAXIMUM_BYTES, PictureError, draw_picture,
                                    layout_box, main)

PIXELS = round(FIGURE_INCHES * FIGURE_DPI)
GRID_UM = 0.005

# extent of the test layout: tracks at the sides, prBoundary at the bottom, a placed device at the top right
LAYOUT_BOX = [0.0, 0.0, 40.0, 30.0]

REGIONS = [
    {"name": "pair core", "box": [4.0, 14.0, 20.0, 26.0]},
    {"name": "tail array", "box": [4.0, 2.0, 36.0, 10.0]},
    {"name": "loads", "box": [24.0, 14.0, 36.0, 26.0]},
    {"name": "rings", "box": [3.0, 13.0, 21.0, 27.0]},
]


def rectangle(cell, layer, x0, y0, x1, y1):
    number, datatype = SG13G2_LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def write_layout(path, name="vga"):
    device = gdstk.Cell("device")
    rectangle(device, "Activ", 0, 0.4, 4, 1.6)
    rectangle(device, "GatPoly", 1.8, 0, 2.2, 2)
    rectangle(device, "Metal1", 0, 0.4, 0.4, 1.6)

    top = gdstk.Cell(name)
    rectangle(top, "Activ", 4, 2, 36, 10)
    rectangle(top, "GatPoly", 6, 1, 34, 11)
    rectangle(top, "PolyRes", 26, 15, 28, 25)
    rectangle(top, "NWell", 24, 14, 30, 20)
    for layer, y in (("Metal1", 12), ("Metal2", 13), ("Metal3", 27)):
        rectangle(top, layer, 0, y, 40, y + 0.8)
    rectangle(top, "prBoundary", 0, 0, 36, 28)
    for x in (6, 12):
        top.add(gdstk.Reference(device, (x, 16), columns=1, rows=3, spacing=(0, 3)))
    top.add(gdstk.Reference(device, (36, 28)))
    top.add(gdstk.Label("VSS", (0.2, 12.4), layer=8, texttype=25))

    library = gdstk.Library("picture", unit=1e-6, precision=1e-9)
    library.add(top, device)
    library.write_gds(str(path))
    return path


def write_regions(path, regions=REGIONS, cell="vga", gds="vga.gds"):
    path.write_text(json.dumps({"cell": cell, "gds": gds, "regions": regions}))
    return path


@pytest.fixture
def inputs(tmp_path):
    return write_layout(tmp_path / "vga.gds"), write_regions(tmp_path / "vga_regions.json")


def fails(files, out, message):
    gds, regions = files
    with pytest.raises(PictureError, match=message):
        draw_picture(gds, regions, out)
    assert not out.exists()
    assert not list(out.parent.glob("*.png"))


# PICTURE

def test_picture_is_written(inputs, tmp_path, capsys):
    out = tmp_path / "doc" / "vga_layout.png"
    assert main([str(inputs[0]), str(inputs[1]), str(out)]) == 0
    assert str(out) in capsys.readouterr().out

    assert out.stat().st_size <= MAXIMUM_BYTES
    with Image.open(out) as image:
        assert image.format == "PNG"
        assert image.size == (PIXELS, PIXELS)
        colours = {colour for _, colour in image.convert("RGB").getcolors(maxcolors=PIXELS * PIXELS)}
    assert len(colours) > 8
    assert not list(out.parent.glob("*.partial.png"))


def test_picture_over_the_size_limit_fails(inputs, tmp_path, monkeypatch):
    import gemsize.layout.picture as picture

    size = draw_picture(*inputs, tmp_path / "first" / "out.png").stat().st_size
    monkeypatch.setattr(picture, "MAXIMUM_BYTES", size)
    assert draw_picture(*inputs, tmp_path / "second" / "out.png").stat().st_size == size
    monkeypatch.setattr(picture, "MAXIMUM_BYTES", size - 1)
    fails(inputs, tmp_path / "third" / "out.png", f"takes {size} bytes, over the {size - 1} allowed")


def test_region_outline_is_drawn(inputs, tmp_path):
    """The first region's outline colour is found in the picture, and not in one without regions."""
    outline = (0xd6, 0x27, 0x28)

    def has_outline(path):
        with Image.open(path) as image:
            colours = [colour for _, colour in image.convert("RGB").getcolors(maxcolors=PIXELS * PIXELS)]
        return any(sum(abs(a - b) for a, b in zip(colour, outline)) < 30 for colour in colours)

    assert has_outline(draw_picture(*inputs, tmp_path / "with.png"))
    bare = write_regions(tmp_path / "bare.json", regions=[])
    assert not has_outline(draw_picture(inputs[0], bare, tmp_path / "bare.png"))


def test_title_names_the_source(inputs, tmp_path, monkeypatch):
    import matplotlib.axes

    titles = []
    original = matplotlib.axes.Axes.set_title
    monkeypatch.setattr(matplotlib.axes.Axes, "set_title",
                        lambda axes, text, *args, **kwargs: titles.append(text) or original(axes, text, *args, **kwargs))
    draw_picture(*inputs, tmp_path / "out.png", source="build/vga/vga.gds")
    assert titles == ["vga, 40.00 × 30.00 µm, drawn from build/vga/vga.gds"]


# REGIONS AGAINST THE LAYOUT

@pytest.mark.parametrize("side", range(4))
def test_region_on_the_layout_edge_is_drawn(inputs, tmp_path, side):
    box = [5.0, 5.0, 30.0, 20.0]
    box[side] = LAYOUT_BOX[side]
    regions = write_regions(tmp_path / "edge.json", regions=[{"name": "edge", "box": box}])
    assert draw_picture(inputs[0], regions, tmp_path / "out.png").is_file()


@pytest.mark.parametrize("side", range(4))
def test_region_one_grid_step_outside_the_layout_fails(inputs, tmp_path, side):
    box = [5.0, 5.0, 30.0, 20.0]
    box[side] = LAYOUT_BOX[side] + (GRID_UM if side >= 2 else -GRID_UM)
    regions = write_regions(tmp_path / "outside.json", regions=[{"name": "outside", "box": box}])
    fails((inputs[0], regions), tmp_path / "out.png", "region outside .* reaches outside the layout of vga")


@pytest.mark.parametrize("reverse", (False, True))
def test_layout_box_spans_every_shape(reverse):
    cell = gdstk.Cell("two")
    shapes = [gdstk.rectangle((0, 0), (10, 2)), gdstk.rectangle((2, -1), (4, 8))]
    cell.add(*(reversed(shapes) if reverse else shapes))
    cell.add(gdstk.Label("far", (50, 50)))
    assert layout_box(cell, "two.gds") == (0, -1, 10, 8)


# BAD INPUTS

def test_regions_of_another_cell_fail(inputs, tmp_path):
    regions = write_regions(tmp_path / "other.json", cell="vga_unit")
    fails((inputs[0], regions), tmp_path / "out.png", "names cell vga_unit, but the top cells of .* are vga")


def test_regions_of_a_device_cell_fail(inputs, tmp_path):
    regions = write_regions(tmp_path / "device.json", cell="device")
    fails((inputs[0], regions), tmp_path / "out.png", "names cell device")


def test_regions_of_another_gds_fail(inputs, tmp_path):
    regions = write_regions(tmp_path / "other.json", gds="vga_unit.gds")
    fails((inputs[0], regions), tmp_path / "out.png", "describes vga_unit.gds, not vga.gds")


def test_missing_gds_fails(tmp_path):
    regions = write_regions(tmp_path / "vga_regions.json")
    fails((tmp_path / "vga.gds", regions), tmp_path / "out.png", "layout .*vga.gds not found")


@pytest.mark.parametrize("content", (b"", b"not a stream file\n" * 20, "truncated"))
def test_garbled_gds_fails(inputs, tmp_path, content):
    gds, regions = inputs
    if content == "truncated":
        content = gds.read_bytes()[: gds.stat().st_size // 2]
    gds.write_bytes(content)
    fails(inputs, tmp_path / "out.png", "is no readable GDS file")


def test_layout_without_picture_layers_fails(tmp_path):
    top = gdstk.Cell("vga")
    rectangle(top, "prBoundary", 0, 0, 40, 30)
    library = gdstk.Library("picture", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(tmp_path / "vga.gds"))
    regions = write_regions(tmp_path / "vga_regions.json")
    fails((tmp_path / "vga.gds", regions), tmp_path / "out.png", "draws none of the picture layers")


def test_layout_without_shapes_fails(tmp_path):
    top = gdstk.Cell("vga")
    top.add(gdstk.Label("VSS", (1, 1), layer=8, texttype=25))
    library = gdstk.Library("picture", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(tmp_path / "vga.gds"))
    regions = write_regions(tmp_path / "vga_regions.json", regions=[])
    fails((tmp_path / "vga.gds", regions), tmp_path / "out.png", "cell vga of .* holds no shapes")


def test_missing_regions_file_fails(inputs, tmp_path):
    fails((inputs[0], tmp_path / "none.json"), tmp_path / "out.png", "regions file .* not found")


@pytest.mark.parametrize("text, message", [
    ('{"cell": "vga", "gds": "vga.gds", "regions": [', "is no JSON"),
    ('["vga"]', "holds no JSON object"),
    ('{"gds": "vga.gds", "regions": []}', "gives no 'cell' name"),
    ('{"cell": "vga", "regions": []}', "gives no 'gds' name"),
    ('{"cell": "vga", "gds": "vga.gds"}', "has no 'regions' list"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": ["pair core"]}', "region 1 is no JSON object"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"box": [1, 1, 2, 2]}]}', "region 1 has no name"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"name": "a", "box": [1, 1, 2]}]}', "box must be a list"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"name": "a", "box": [1, 1, "2", 2]}]}', "is no finite number"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"name": "a", "box": [1, 1, NaN, 2]}]}', "is no finite number"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"name": "a", "box": [2, 1, 1, 2]}]}', "empty or reversed"),
    ('{"cell": "vga", "gds": "vga.gds", "regions": [{"name": "a", "box": [1, 2, 2, 2]}]}', "empty or reversed"),
])
def test_garbled_regions_file_fails(inputs, tmp_path, text, message):
    inputs[1].write_text(text)
    fails(inputs, tmp_path / "out.png", message)


def test_failure_leaves_an_earlier_picture_alone(inputs, tmp_path):
    out = draw_picture(*inputs, tmp_path / "out.png")
    before = out.read_bytes()
    inputs[1].write_text("{")
    with pytest.raises(PictureError):
        draw_picture(*inputs, out)
    assert out.read_bytes() == before


def test_missing_matplotlib_fails(inputs, tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    fails(inputs, tmp_path / "out.png", "needs matplotlib and pillow")


def test_command_line_reports_an_error(inputs, tmp_path, capsys):
    write_regions(inputs[1], cell="vga_unit")
    assert main([str(inputs[0]), str(inputs[1]), str(tmp_path / "out.png")]) == 1
    assert "gemsize picture: error: the regions file names cell vga_unit" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
