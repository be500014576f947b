import json

import pytest

from gemsize.cli import main
from gemsize.kit import KitError
from gemsize.sizing_file import CELL_WEIGHTS, SizesError, read_sizes, read_sizing


def changed(first_cut, tmp_path, change):
    data = json.loads(first_cut.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def setter(*keys, value):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


def remover(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


# UNIT TABLE

@pytest.mark.parametrize("case, message", [
    ("not_json.json", r"is not valid JSON"),
    ("no_unit.json", r"has no 'unit' table"),
    ("lacks_mt.json", r"lacks device\(s\) MT$"),
    ("extra_device.json", r"names device\(s\) the unit does not have: MC1$"),
    ("no_length.json", r"device MA1 needs model, w_um, l_um and ng \(no l_um\)"),
    ("pmos_model.json", r"device MSA is sg13_lv_pmos, the unit uses sg13_lv_nmos"),
    ("uncontacted_finger.json", r"device MA1: finger width 0\.2975 um .* no multiple of 10 nm"),
    ("short_length.json", r"device MT l_um 0\.1 is under the kit's 0\.13 um"),
])
def test_bad_sizes_file(size_cases, case, message):
    with pytest.raises(SizesError, match=message) as caught:
        read_sizes(size_cases / case)
    assert "\n" not in str(caught.value)


def test_missing_sizes_file(tmp_path):
    with pytest.raises(SizesError, match=r"sizing file .*absent\.json not found"):
        read_sizes(tmp_path / "absent.json")


def test_first_cut_reads(first_cut):
    sizes = read_sizes(first_cut)
    assert sorted(sizes) == ["MA1", "MA2", "MB1", "MB2", "MSA", "MSB", "MT"]
    assert sizes["MT"].w_um == pytest.approx(16.0, rel=1e-9)
    assert sizes["MT"].ng == 8
    assert sizes["MT"].m == 1


def test_multiplier_defaults_to_one(first_cut, tmp_path):
    sizes = read_sizes(changed(first_cut, tmp_path, remover("unit", "MA1", "m")))
    assert sizes["MA1"].m == 1


def test_unit_read_alone(first_cut, tmp_path):
    # read_sizes takes the unit table and nothing more, so a bad load does not stop it
    path = changed(first_cut, tmp_path, setter("load", "b", value=5))
    assert read_sizes(path)["MT"].l_um == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(SizesError, match=r"load b 5"):
        read_sizing(path)


# WHOLE DESIGN

def test_first_cut_design(first_cut):
    design = read_sizing(first_cut)
    assert design.mref.model == "sg13_lv_nmos"
    assert (design.mref.w_um, design.mref.l_um, design.mref.ng, design.mref.m) == (8.0, 0.5, 4, 1)
    assert design.inverter["MN"].model == "sg13_lv_nmos"
    assert design.inverter["MP"].model == "sg13_lv_pmos"
    assert (design.inverter["MP"].w_um, design.inverter["MP"].l_um, design.inverter["MP"].ng) == (3.25, 0.13, 1)
    assert (design.load.model, design.load.w_um, design.load.l_um, design.load.b) == ("rppd", 2.0, 2.3, 0)
    assert design.vincm_v == pytest.approx(0.9, rel=1e-12)
    assert design.iref_a == pytest.approx(65e-6, rel=1e-12)
    assert design.cells == CELL_WEIGHTS
    assert design.spec == "specs/vga.toml"


@pytest.mark.parametrize("change, message", [
    # format and tables
    (setter("format", value="gemsize-sizing-0"), r"has format 'gemsize-sizing-0', gemsize reads gemsize-sizing-1$"),
    (remover("format"), r"has format None, gemsize reads gemsize-sizing-1$"),
    (remover("unit"), r"has no 'unit' table$"),
    (remover("bias"), r"has no 'bias' table$"),
    (setter("bias", value={}), r"lacks device\(s\) MREF$"),
    (setter("bias", "MREF2", value={"model": "sg13_lv_nmos", "w_um": 8.0, "l_um": 0.5, "ng": 4}),
     r"names device\(s\) the bias does not have: MREF2$"),
    (remover("inverter"), r"has no 'inverter' table$"),
    (remover("inverter", "MP"), r"lacks device\(s\) MP$"),
    (setter("inverter", "MX", value={}), r"names device\(s\) the inverter does not have: MX$"),
    # MREF
    (setter("bias", "MREF", "model", value="sg13_lv_pmos"), r"bias device MREF is sg13_lv_pmos, the bias uses sg13_lv_nmos$"),
    (remover("bias", "MREF", "ng"), r"bias device MREF needs model, w_um, l_um and ng \(no ng\)$"),
    (setter("bias", "MREF", value=[8.0, 0.5]), r"bias device MREF needs model, w_um, l_um and ng \(no entry\)$"),
    (setter("bias", "MREF", "l_um", value=0.129), r"bias device MREF l_um 0\.129 is under the kit's 0\.13 um$"),
    (setter("bias", "MREF", "w_um", value=1.19), r"bias device MREF: finger width 0\.2975 um .* no multiple of 10 nm"),
    (setter("bias", "MREF", "w_um", value="8u"), r"bias device MREF w_um '8u' must be a positive number$"),
    (setter("bias", "MREF", "w_um", value=0), r"bias device MREF w_um 0 must be a positive number$"),
    (setter("bias", "MREF", "ng", value=2.5), r"bias device MREF ng 2\.5 must be a whole number$"),
    (setter("bias", "MREF", "m", value=0), r"bias device MREF m 0 must be a whole number of 1 or more$"),
    (setter("bias", "MREF", "m", value=1.5), r"bias device MREF m 1\.5 must be a whole number of 1 or more$"),
    # inverter
    (setter("inverter", "MP", "model", value="sg13_lv_nmos"),
     r"inverter device MP is sg13_lv_nmos, the inverter's pull-up uses sg13_lv_pmos$"),
    (setter("inverter", "MN", "model", value="sg13_lv_pmos"),
     r"inverter device MN is sg13_lv_pmos, the inverter's pull-down uses sg13_lv_nmos$"),
    (remover("inverter", "MP", "w_um"), r"inverter device MP needs model, w_um, l_um and ng \(no w_um\)$"),
    # load
    (remover("load"), r"has no 'load' entry$"),
    (remover("load", "b"), r"load needs model, w_um, l_um and b \(no b\)$"),
    (setter("load", "model", value="rhigh"), r"load is rhigh, the load uses rppd$"),
    (setter("load", "w_um", value=0), r"load w_um 0 must be a positive number$"),
    (setter("load", "l_um", value=-2.3), r"load l_um -2\.3 must be a positive number$"),
    (setter("load", "l_um", value=None), r"load l_um None must be a positive number$"),
    (setter("load", "b", value=-1), r"load b -1 must be a whole number of 0 or more$"),
    (setter("load", "b", value=0.5), r"load b 0\.5 must be a whole number of 0 or more$"),
    (setter("load", "b", value=2), r"load b 2: the kit's rppd PCell draws b 2 at a poly space of 0\.4 um with one contact"),
    (setter("load", "m", value=0), r"load m 0 must be a whole number of 1 or more$"),
    # interface values
    (remover("vincm_v"), r"has no vincm_v$"),
    (setter("vincm_v", value="0.9"), r"vincm_v '0\.9' must be a positive number$"),
    (setter("vincm_v", value=0), r"vincm_v 0 must be a positive number$"),
    (remover("iref_a"), r"has no iref_a$"),
    (setter("iref_a", value=-6.5e-5), r"iref_a -6\.5e-05 must be a positive number$"),
    (setter("iref_a", value=float("nan")), r"iref_a nan must be a positive number$"),
    (setter("iref_a", value=True), r"iref_a True must be a positive number$"),
    # cells
    (remover("cells"), r"has no cells$"),
    (setter("cells", value=[1, 2, 4, 8]), r"cells \[1, 2, 4, 8\] must be exactly \[1, 2, 4, 8, 16\]$"),
    (setter("cells", value=[16, 8, 4, 2, 1]), r"cells \[16, 8, 4, 2, 1\] must be exactly"),
    (setter("cells", value=[1, 2, 4, 8, 32]), r"cells \[1, 2, 4, 8, 32\] must be exactly"),
    (setter("cells", value="1,2,4,8,16"), r"cells '1,2,4,8,16' must be exactly"),
    # spec
    (remover("spec"), r"names no spec file$"),
])
def test_bad_sizing_entry(first_cut, tmp_path, change, message):
    with pytest.raises(SizesError, match=message) as caught:
        read_sizing(changed(first_cut, tmp_path, change))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("change", [
    setter("load", "b", value=1),
    setter("bias", "MREF", "l_um", value=0.13),
    setter("bias", "MREF", "m", value=2),
    setter("cells", value=[1.0, 2.0, 4.0, 8.0, 16.0]),
], ids=["load_b1", "mref_l013", "mref_m2", "cells_as_floats"])
def test_entries_at_the_limit_read(first_cut, tmp_path, change):
    read_sizing(changed(first_cut, tmp_path, change))


def test_unknown_kit_refused(first_cut, tmp_path):
    with pytest.raises(KitError, match=r"unknown kit 'nokit'"):
        read_sizing(changed(first_cut, tmp_path, setter("kit", value="nokit")))


@pytest.mark.parametrize("case", ["not_json.json", "no_unit.json"])
def test_sizing_reader_shares_the_file_checks(size_cases, case):
    with pytest.raises(SizesError):
        read_sizing(size_cases / case)


# COMMAND LINE

@pytest.mark.parametrize("case", ["absent.json", "not_json.json", "no_unit.json", "lacks_mt.json"])
def test_cli_refuses_bad_sizes(size_cases, tmp_path, capsys, case):
    out = tmp_path / "out"

    status = main(["unit", str(size_cases / case), "--out", str(out)])

    err = capsys.readouterr().err
    assert status == 1
    assert err.startswith("gemsize unit: error:")
    assert err.count("\n") == 1
    assert list(tmp_path.rglob("*.gds")) == []
