import pytest

from gemsize.cli import main
from gemsize.unit import SizesError, read_sizes


@pytest.mark.parametrize("case, message", [
    ("not_json.json", r"is not valid JSON"),
    ("no_devices.json", r"has no 'devices' table"),
    ("lacks_mt.json", r"lacks device\(s\) MT$"),
    ("extra_device.json", r"names device\(s\) the unit does not have: MC1$"),
    ("no_length.json", r"device MA1 needs model, w_um, l_um and ng"),
    ("pmos_model.json", r"device MSA is sg13_lv_pmos, the unit uses sg13_lv_nmos"),
    ("uncontacted_finger.json", r"device MA1: finger width 0\.2975 um .* no multiple of 10 nm"),
    ("short_length.json", r"device MT l_um 0\.1 is under the kit's 0\.13 um"),
])
def test_bad_sizes_file(size_cases, case, message):
    with pytest.raises(SizesError, match=message) as caught:
        read_sizes(size_cases / case)
    assert "\n" not in str(caught.value)


def test_missing_sizes_file(tmp_path):
    with pytest.raises(SizesError, match=r"sizes file .*absent\.json not found"):
        read_sizes(tmp_path / "absent.json")


def test_first_cut_reads(first_cut):
    sizes = read_sizes(first_cut)
    assert sizes["MT"].w_um == pytest.approx(16.0, rel=1e-9)
    assert sizes["MT"].ng == 8


# COMMAND LINE

@pytest.mark.parametrize("case", ["absent.json", "not_json.json", "no_devices.json", "lacks_mt.json"])
def test_cli_refuses_bad_sizes(size_cases, tmp_path, capsys, case):
    out = tmp_path / "out"

    status = main(["unit", str(size_cases / case), "--out", str(out)])

    err = capsys.readouterr().err
    assert status == 1
    assert err.startswith("gemsize unit: error:")
    assert err.count("\n") == 1
    assert list(tmp_path.rglob("*.gds")) == []
