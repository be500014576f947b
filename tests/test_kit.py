import dataclasses
import shutil
from pathlib import Path

import pytest

from gemsize.kit import SG13G2_LAYERS, KitError, load_kit, properties_name
from gemsize.spec import Corner


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match=r"^unknown kit 'nokit'") as caught:
        load_kit("nokit")
    assert "\n" not in str(caught.value)


def test_rules_come_from_the_kit(kit):
    assert kit.rule("M1_b") == pytest.approx(0.18, rel=1e-9)
    assert kit.rule("Cnt_a") == pytest.approx(0.16, rel=1e-9)


def test_grid_comes_from_the_kit(kit):
    assert kit.rule("grid") == pytest.approx(0.005, rel=1e-9)
    assert kit.grid_um == kit.rule("grid")


def test_unknown_rule_fails(kit):
    with pytest.raises(KitError, match=r"no rule 'M1_zz'"):
        kit.rule("M1_zz")


def test_unknown_device_fails(kit):
    with pytest.raises(KitError, match=r"no device 'sg13_xx_nmos'"):
        kit.device("sg13_xx_nmos")


def test_root_without_technology_file_fails(tmp_path):
    with pytest.raises(KitError, match=r"no technology file at"):
        load_kit(root=tmp_path)


def test_garbled_technology_file_fails(tmp_path):
    tech = tmp_path / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    tech.parent.mkdir(parents=True)
    tech.write_text("{techParams")
    with pytest.raises(KitError, match=r"cannot read"):
        load_kit(root=tmp_path)


# CONTACTED FINGERS

@pytest.mark.parametrize("w_um, ng, finger_um", [
    (0.58, 2, 0.29),
    (0.6, 2, 0.3),
    (0.3, 1, 0.3),
    (6.5, 2, 3.25),
])
def test_finger_passes(kit, w_um, ng, finger_um):
    assert kit.check_finger(w_um, ng) == pytest.approx(finger_um, rel=1e-9)


def test_uncontacted_finger_fails(kit):
    with pytest.raises(ValueError, match=r"finger width 0\.2975 um .* no multiple of 10 nm"):
        kit.check_finger(0.595, 2)


def test_finger_under_minimum_width_fails(kit):
    with pytest.raises(ValueError, match=r"finger width 0\.14 um .* under the kit's 0\.15 um"):
        kit.check_finger(0.28, 2)


def test_zero_fingers_fail(kit):
    with pytest.raises(ValueError, match=r"ng = 0: must be a whole number"):
        kit.check_finger(1.0, 0)


# RELEASE AND VERSIONS

def test_release_comes_from_the_changelog(kit):
    assert kit.release().startswith("[")


def test_changelog_without_release_heading_fails(tmp_path):
    tech = tmp_path / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    tech.parent.mkdir(parents=True)
    tech.write_text('{"techParams": {}}')
    stripped = load_kit(root=tmp_path)
    with pytest.raises(KitError, match=r"no changelog at"):
        stripped.release()
    (tmp_path / "CHANGELOG.md").write_text("# Changelog\n\nNo releases yet.\n")
    with pytest.raises(KitError, match=r"has no release heading"):
        stripped.release()
    with pytest.raises(KitError, match=r"no versions file at"):
        stripped.versions()


@pytest.mark.parametrize("model, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_mos_sign(kit, model, sign):
    assert kit.device(model).sign == sign


def test_resistor_has_no_sign(kit):
    with pytest.raises(KitError, match=r"device rppd is no MOS device"):
        kit.device("rppd").sign


# CORNER HEADER

def test_corner_header_loads_both_libraries_at_the_corner(kit):
    corner = Corner("ff_cold", "ff", 1.2, -40.0, "bcs", "bcs")

    assert kit.corner_header(corner) == [
        f".lib {kit.model_folder / 'cornerMOSlv.lib'} mos_ff",
        f".lib {kit.model_folder / 'cornerRES.lib'} res_bcs",
        ".temp -40",
    ]


def test_corner_header_with_mismatch_loads_the_mismatch_sections(kit):
    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")

    assert kit.corner_header(corner, mismatch=True) == [
        f".lib {kit.model_folder / 'cornerMOSlv.lib'} mos_tt_mismatch",
        f".lib {kit.model_folder / 'cornerRES.lib'} res_typ_mismatch",
        ".temp 27",
    ]


@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("process, res", [("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("sf", "typ"), ("fs", "typ")])
def test_corner_header_names_sections_that_the_kit_holds(kit, process, res, mismatch):
    for line in kit.corner_header(Corner("any", process, 1.2, 27.0, res, "typ"), mismatch=mismatch)[:2]:
        _, path, section = line.split()
        sections = {words[1] for words in map(str.split, Path(path).read_text().splitlines())
                    if len(words) > 1 and words[0].upper() == ".LIB"}
        assert section in sections


@pytest.mark.parametrize("process, res, message", [
    ("xx", "typ", r"has no MOS corner 'xx'"),
    ("tt", "rlow", r"has no resistor corner 'rlow'"),
])
def test_corner_header_of_an_unknown_corner_fails(kit, process, res, message):
    with pytest.raises(KitError, match=message):
        kit.corner_header(Corner("odd", process, 1.2, 27.0, res, "typ"))


# LAYER TABLE

def kit_with_layer_properties(root, source=None):
    """A kit at root with an empty technology file and, when given, a copy of source as its layer properties."""
    tech = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    tech.parent.mkdir(parents=True)
    tech.write_text('{"techParams": {}}')
    stripped = load_kit(root=root)
    if source is not None:
        stripped.layer_properties.parent.mkdir(parents=True)
        shutil.copy(source, stripped.layer_properties)
    return stripped


def test_layer_table_matches_the_kit_layer_properties(kit):
    assert kit.layers == SG13G2_LAYERS
    kit.check_layers()


@pytest.mark.parametrize("name, entry", [
    ("Metal4", "Metal4.drawing"),
    ("Metal4.pin", "Metal4.pin"),
    ("Metal4.text", "Metal4.text"),
    ("TEXT", "TEXT.drawing"),
    ("prBoundary", "prBoundary.boundary"),
])
def test_layer_properties_name(name, entry):
    assert properties_name(name) == entry


@pytest.mark.parametrize("name, layer, message", [
    ("Via3", (49, 1), r"Via3 is 49/1 where Via3\.drawing is 49/0"),
    ("Via3", (50, 0), r"Via3 is 50/0 where Via3\.drawing is 49/0"),
    ("prBoundary", (189, 0), r"prBoundary is 189/0 where prBoundary\.boundary is 189/4"),
    ("Metal9", (99, 0), r"Metal9 has no entry Metal9\.drawing"),
])
def test_layer_that_the_kit_does_not_give_fails(kit, name, layer, message):
    changed = dataclasses.replace(kit, layers={**kit.layers, name: layer})
    with pytest.raises(KitError, match=message):
        changed.check_layers()


def test_kit_without_layer_properties_fails(tmp_path):
    with pytest.raises(KitError, match=r"no layer properties file at .*sg13g2\.lyp"):
        kit_with_layer_properties(tmp_path).check_layers()


@pytest.mark.parametrize("case, message", [
    ("garbled", r"cannot read .*sg13g2\.lyp: no element found"),
    ("unreadable_source", r"unreadable entry \(name 'Via3\.drawing', source '49/x'\)"),
    ("no_source", r"unreadable entry \(name 'Via3\.drawing', source ''\)"),
    ("twice_named", r"Via3\.drawing is given twice, as 49/1 and 49/0"),
    ("other_root", r"holds <technology>, not <layer-properties>"),
    ("empty", r"has no layer entries"),
])
def test_unreadable_layer_properties_fail(repo, tmp_path, case, message):
    stripped = kit_with_layer_properties(tmp_path, repo / "tests" / "cases" / "layers" / f"{case}.lyp")
    with pytest.raises(KitError, match=message):
        stripped.check_layers()
