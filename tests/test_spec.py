import pytest

from gemsize.cli import main
from gemsize.spec import SpecError, read_limits, read_spec


def write_spec(folder, limits, finger_um="3.25", table_fingers="2"):
    path = folder / "spec.toml"
    path.write_text(f'limits = "{limits}"\nfinger_um = {finger_um}\ntable_fingers = {table_fingers}\n')
    return path


# SPEC FILE

def test_spec_names_its_limits_file(spec_cases):
    spec = read_spec(spec_cases / "basic.toml")

    assert spec.limits_path == spec_cases / "two_corners.limits.toml"
    assert spec.kit == "ihp-sg13g2"
    assert spec.finger_um == 3.25
    assert spec.table_fingers == 2
    assert [corner.name for corner in spec.corners] == ["ss_hot", "nominal"]
    assert spec.corner("nominal").temp_c == 27.0
    assert spec.corner("ss_hot").process == "ss"


@pytest.mark.parametrize("case, message", [
    ("absent.toml", r"^spec file .*absent\.toml not found$"),
    ("garbled.toml", r"^spec file .*garbled\.toml is not valid TOML"),
    ("unknown_key.toml", r"^spec file .*unknown_key\.toml: unknown key\(s\) cload$"),
    ("missing_key.toml", r"^spec file .*missing_key\.toml lacks table_fingers$"),
    ("missing_limits.toml", r"^limits file .*absent\.limits\.toml not found$"),
    ("negative_finger.toml", r"^spec file .*: finger_um -3\.25 is not a positive width$"),
    ("text_finger.toml", r"^spec file .*: finger_um '3\.25' is not a positive width$"),
    ("no_corners.toml", r"^limits file .*no_corners\.limits\.toml has no \[\[corner\]\] entries$"),
])
def test_bad_spec_file_fails_with_its_own_message(spec_cases, case, message):
    with pytest.raises(SpecError, match=message):
        read_spec(spec_cases / case)


@pytest.mark.parametrize("finger_um", ["0", "-1e-9", "nan", "inf", "true"])
def test_finger_width_just_past_its_limit_fails(tmp_path, spec_cases, finger_um):
    path = write_spec(tmp_path, spec_cases / "two_corners.limits.toml", finger_um=finger_um)

    with pytest.raises(SpecError, match=r"finger_um .* is not a positive width"):
        read_spec(path)


def test_smallest_finger_width_and_count_pass(tmp_path, spec_cases):
    path = write_spec(tmp_path, spec_cases / "two_corners.limits.toml", finger_um="1e-9", table_fingers="1")

    spec = read_spec(path)

    assert spec.finger_um == 1e-9
    assert spec.table_fingers == 1


@pytest.mark.parametrize("table_fingers", ["0", "-2", "2.0", "true", '"2"'])
def test_finger_count_that_is_no_whole_number_fails(tmp_path, spec_cases, table_fingers):
    path = write_spec(tmp_path, spec_cases / "two_corners.limits.toml", table_fingers=table_fingers)

    with pytest.raises(SpecError, match=r"table_fingers .* is not a whole number of 1 or more"):
        read_spec(path)


# LIMITS FILE

@pytest.mark.parametrize("case, message", [
    ("absent.limits.toml", r"^limits file .*absent\.limits\.toml not found$"),
    ("garbled.limits.toml", r"^limits file .*garbled\.limits\.toml is not valid TOML"),
    ("no_corners.limits.toml", r"has no \[\[corner\]\] entries$"),
    ("duplicate_corner.limits.toml", r"names a corner twice$"),
    ("corner_lacks_temp.limits.toml", r": corner tt lacks temp$"),
    ("unknown_corner.limits.toml", r": row gain names unknown corner\(s\) sf_hot$"),
    ("no_typical.limits.toml", r": row spread runs at no corner"),
    ("empty_corners.limits.toml", r": row gain runs at no corner"),
    ("corners_text.limits.toml", r": row gain: corners is not a list$"),
    ("stretch_text.limits.toml", r": row gain: stretch is not true or false$"),
    ("no_limit.limits.toml", r": row gain has neither min nor max$"),
    ("text_limit.limits.toml", r": row gain: min '12' is not a number$"),
    ("no_kit.limits.toml", r"^limits file .*no_kit\.limits\.toml names no kit$"),
])
def test_bad_limits_file_fails_with_its_own_message(spec_cases, case, message):
    with pytest.raises(SpecError, match=message):
        read_limits(spec_cases / case)


def test_unknown_corner_name_fails(spec_cases):
    spec = read_spec(spec_cases / "basic.toml")

    with pytest.raises(SpecError, match=r"has no corner 'tt' \(it has ss_hot, nominal\)$"):
        spec.corner("tt")


def test_rows_take_their_corners(spec_cases):
    spec = read_spec(spec_cases / "basic.toml")
    rows = {row.name: row for row in spec.rows}

    assert rows["gain"].corners == ("ss_hot",)
    assert rows["gain"].min == 12 and rows["gain"].max is None
    assert rows["current"].corners == ("ss_hot", "nominal")
    assert rows["area"].stretch is True
    assert rows["current"].stretch is False


def test_row_with_samples_and_no_corners_runs_at_typical_only(repo, spec_cases):
    # The typical corner is second in the case file and first in the project's own limits file.
    case = read_spec(spec_cases / "basic.toml")
    project = read_spec(repo / "specs" / "vga.toml")

    assert {row.name: row for row in case.rows}["spread"].corners == ("nominal",)
    assert {row.name: row for row in project.rows}["dnl_mismatch"].corners == ("tt",)


def test_binding_corners_of_the_vga_spec(repo):
    spec = read_spec(repo / "specs" / "vga.toml")

    assert [corner.name for corner in spec.binding_corners] == ["tt", "ss_hot", "ff_cold"]
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ff_cold", "ss_hot_rlow", "ff_cold_rhigh"]


def test_binding_corners_leave_out_stretch_rows(spec_cases):
    spec = read_spec(spec_cases / "basic.toml")

    assert [corner.name for corner in spec.binding_corners] == ["ss_hot", "nominal"]


# KIT NAME

def test_limits_file_naming_an_unknown_kit_fails_in_the_command(spec_cases, tmp_path, capsys):
    # read_spec passes the kit name through, and the command refuses it before any run.
    assert read_spec(spec_cases / "nokit.toml").kit == "nokit"

    status = main(["tables", str(spec_cases / "nokit.toml"), "--out", str(tmp_path / "tables"),
                   "--runs", str(tmp_path / "runs")])

    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("gemsize tables: error: unknown kit 'nokit'")
    assert error.count("\n") == 1
    assert not (tmp_path / "tables").exists()
    assert not (tmp_path / "runs").exists()
