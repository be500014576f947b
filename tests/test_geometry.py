import math

import gdstk
import pytest

from gemsize.layout.geometry import check_grid

GRID_UM = 0.005


def write_layout(path, corner=(0.0, 0.0), label=(0.5, 0.1), origin=(1.0, 0.0), spacing=(0.5, 0.0), rotation=0.0,
                 magnification=1.0, mirrored=False):
    """A contact cell placed twice in a row under a top cell with one Metal1 box and one label, at 1 nm precision."""
    contact = gdstk.Cell("contact")
    contact.add(gdstk.rectangle((0, 0), (0.16, 0.16), layer=6))
    top = gdstk.Cell("top")
    top.add(gdstk.rectangle(corner, (0.3, 0.3), layer=8))
    top.add(gdstk.Label("VSS", label, layer=8, texttype=25))
    top.add(gdstk.Reference(contact, origin, rotation=rotation, magnification=magnification, x_reflection=mirrored,
                            columns=2, rows=1, spacing=spacing))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(contact, top)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("fields", [{}, {"rotation": math.pi / 2}, {"rotation": -math.pi}, {"mirrored": True}])
def test_layout_on_grid_passes(tmp_path, fields):
    check_grid(write_layout(tmp_path / "on_grid.gds", **fields), GRID_UM)


@pytest.mark.parametrize("fields, found, message", [
    ({"corner": (0.001, 0.0)}, 2, r"top 8/0 at \(0\.001, 0\); top 8/0 at \(0\.001, 0\.3\)"),
    ({"corner": (0.0, 0.004)}, 2, r"top 8/0 at \(0, 0\.004\); top 8/0 at \(0\.3, 0\.004\)"),
    ({"label": (0.501, 0.1)}, 1, r"top label VSS at \(0\.501, 0\.1\)"),
    ({"origin": (1.0, 0.001)}, 2, r"top reference contact at \(1, 0\.001\); top reference contact at \(1\.5, 0\.001\)"),
    ({"spacing": (0.501, 0.0)}, 1, r"top reference contact at \(1\.501, 0\)"),
    ({"rotation": math.pi / 4}, 2, r"top reference contact turned 45 deg, magnified 1; "),
    ({"magnification": 2.0}, 1, r"top reference contact turned 0 deg, magnified 2"),
])
def test_layout_off_grid_by_one_nanometre_fails(tmp_path, fields, found, message):
    path = write_layout(tmp_path / "off_grid.gds", **fields)
    with pytest.raises(ValueError, match=rf"leaves the 5 nm grid \({found} found\): {message}"):
        check_grid(path, GRID_UM)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match=r"cannot read GDS file .*absent\.gds"):
        check_grid(tmp_path / "absent.gds", GRID_UM)


def test_truncated_layout_fails(tmp_path):
    path = write_layout(tmp_path / "truncated.gds")
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(ValueError, match=r"cannot read GDS file .*truncated\.gds"):
        check_grid(path, GRID_UM)


def test_layout_without_shapes_fails(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("empty"))
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match=r"holds no shapes"):
        check_grid(tmp_path / "empty.gds", GRID_UM)
