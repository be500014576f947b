import pytest

from gemsize.cli import main
from gemsize.spec import Drops, SpecError, read_limits, read_spec, spice_number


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
    ("unknown_key.toml", r"^spec file .*unknown_key\.toml: unknown key\(s\) fingers_um$"),
    ("repeated_load.toml", r"^spec file .*repeated_load\.toml repeats cload of limits file .*two_corners"),
    ("repeated_limit.toml", r"^spec file .*repeated_limit\.toml repeats gain of limits file .*two_corners"),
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
    ("no_name.limits.toml", r"^limits file .*no_name\.limits\.toml: a \[\[spec\]\] entry lacks its name or figure$"),
    ("no_figure.limits.toml", r"^limits file .*no_figure\.limits\.toml: a \[\[spec\]\] entry lacks its name or figure$"),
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


# SIZING SECTIONS

def sized_text(spec_cases, section, key, value):
    """Return the text of sized.toml with one key of one section set to a new value (None drops it)."""
    lines, current = [], None
    for line in (spec_cases / "sized.toml").read_text().splitlines():
        if line.startswith("["):
            current = line.strip("[]")
        if current == section and line.split("=")[0].strip() == key:
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_sized(tmp_path, spec_cases, section, key, value):
    (tmp_path / "two_corners.limits.toml").write_text((spec_cases / "two_corners.limits.toml").read_text())
    path = tmp_path / "spec.toml"
    path.write_text(sized_text(spec_cases, section, key, value))
    return path


def test_sizing_sections_are_read(spec_cases):
    design = read_spec(spec_cases / "sized.toml").sizing()

    assert design.vincm_v == 0.9
    assert design.iref_range_a == pytest.approx((10e-6, 65e-6), rel=1e-12)
    assert design.pair_l_um == (0.13, 0.15)
    assert design.tail_l_um == (2.0, 2.5)
    assert design.current_margin == 0.03
    assert design.spread_margin == 0.25
    assert design.mirror_area_share == 0.4
    assert design.wiring_f == pytest.approx(50e-15, rel=1e-12)
    assert design.coupling_f == 0.0


def test_spec_without_sizing_sections_cannot_be_sized(spec_cases):
    with pytest.raises(SpecError, match=r"has no \[interface\], \[lengths\] and \[margins\], so it cannot be sized"):
        read_spec(spec_cases / "basic.toml").sizing()


@pytest.mark.parametrize("section, key, value, message", [
    ("interface", "iref_ua", None, r"\[interface\] lacks iref_ua$"),
    ("interface", "iref_ua", "65", r"\[interface\] iref_ua 65 is not a range \[low, high\] of positive numbers$"),
    ("interface", "iref_ua", "[65]", r"\[interface\] iref_ua \[65\] is not a range "),
    ("interface", "iref_ua", "[65, 10]", r"\[interface\] iref_ua \[65, 10\] is not a range "),
    ("interface", "iref_ua", "[65, 65]", r"\[interface\] iref_ua \[65, 65\] is not a range "),
    ("interface", "iref_ua", "[0, 65]", r"\[interface\] iref_ua \[0, 65\] is not a range "),
    ("interface", "iref_ua", '["a", 65]', r"\[interface\] iref_ua \['a', 65\] is not a range "),
    ("interface", "vincm_v", '"0.9"', r"\[interface\] vincm_v '0\.9' is not a number$"),
    ("lengths", "pair_um", "[0.15, 0.13]", r"\[lengths\] pair_um \[0\.15, 0\.13\] does not strictly increase$"),
    ("lengths", "tail_um", "[]", r"\[lengths\] tail_um \[\] is not a list of positive lengths$"),
    ("lengths", "tail_um", "2.0", r"\[lengths\] tail_um 2\.0 is not a list of positive lengths$"),
    ("margins", "current_reserve", "1.0", r"\[margins\] current_reserve 1\.0 is not a fraction from 0 to below 1$"),
    ("margins", "current_reserve", "-0.01", r"\[margins\] current_reserve -0\.01 is not a fraction from 0 to below 1$"),
    ("margins", "spread_reserve", "1.0", r"\[margins\] spread_reserve 1\.0 is not a fraction from 0 to below 1$"),
    ("margins", "spread_reserve", "-0.1", r"\[margins\] spread_reserve -0\.1 is not a fraction from 0 to below 1$"),
    ("margins", "spread_reserve", None, r"\[margins\] lacks spread_reserve$"),
    ("margins", "mirror_area_share", "1.0", r"\[margins\] mirror_area_share 1\.0 is not a fraction from 0 to below 1$"),
    ("margins", "mirror_area_share", "-0.1", r"\[margins\] mirror_area_share -0\.1 is not a fraction from 0 to below 1$"),
    ("margins", "mirror_area_share", None, r"\[margins\] lacks mirror_area_share$"),
    ("margins", "wiring_ff", "-1", r"\[margins\] wiring_ff -1 is negative$"),
    ("margins", "wiring_um", "3", None),
])
def test_bad_sizing_entry_fails_with_its_own_message(tmp_path, spec_cases, section, key, value, message):
    if message is None:
        text = sized_text(spec_cases, section, "", None).replace("[margins]", "[margins]\nwiring_um = 3")
        (tmp_path / "two_corners.limits.toml").write_text((spec_cases / "two_corners.limits.toml").read_text())
        path = tmp_path / "spec.toml"
        path.write_text(text)
        message = r"\[margins\] unknown key\(s\) wiring_um$"
    else:
        path = write_sized(tmp_path, spec_cases, section, key, value)
    with pytest.raises(SpecError, match=message):
        read_spec(path)


@pytest.mark.parametrize("section, key, value, attribute, expected", [
    ("interface", "iref_ua", "[64.9, 65]", "iref_range_a", (64.9e-6, 65e-6)),
    ("margins", "spread_reserve", "0", "spread_margin", 0.0),
    ("margins", "spread_reserve", "0.999", "spread_margin", 0.999),
    ("margins", "mirror_area_share", "0", "mirror_area_share", 0.0),
    ("margins", "mirror_area_share", "0.999", "mirror_area_share", 0.999),
])
def test_sizing_entry_just_inside_its_bounds_is_read(tmp_path, spec_cases, section, key, value, attribute, expected):
    design = read_spec(write_sized(tmp_path, spec_cases, section, key, value)).sizing()

    assert getattr(design, attribute) == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_spec_missing_a_sizing_section_fails(tmp_path, spec_cases):
    (tmp_path / "two_corners.limits.toml").write_text((spec_cases / "two_corners.limits.toml").read_text())
    text = (spec_cases / "sized.toml").read_text().split("[margins]")[0]
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=r"lacks section\(s\) \[margins\]$"):
        read_spec(path)


# RAIL DROP BUDGETS

def write_drops(tmp_path, spec_cases, key, value):
    """Write drops.toml with one key of [drops] set to a new value (None drops it) beside its limits file."""
    (tmp_path / "two_corners.limits.toml").write_text((spec_cases / "two_corners.limits.toml").read_text())
    lines = []
    for line in (spec_cases / "drops.toml").read_text().splitlines():
        if line.split("=")[0].strip() == key:
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drop_budget_of_the_vga_spec_is_read_in_volts_and_ohm(repo):
    budget = read_spec(repo / "specs" / "vga.toml").drop_budget()

    assert budget == Drops(mirror_v=pytest.approx(0.5e-3, rel=1e-12), source_lead_ohm=4.5,
                           vss_v=pytest.approx(5e-3, rel=1e-12), tail_v=pytest.approx(10e-3, rel=1e-12),
                           vdd_v=pytest.approx(10e-3, rel=1e-12), output_v=pytest.approx(40e-3, rel=1e-12))


def test_spec_without_drops_has_no_drop_budget(spec_cases):
    with pytest.raises(SpecError, match=r"basic\.toml has no \[drops\], so the rail drops have no budget$"):
        read_spec(spec_cases / "basic.toml").drop_budget()


@pytest.mark.parametrize("key, value, message", [
    ("vdd_mv", None, r"\[drops\] lacks vdd_mv$"),
    ("vss_mv", "-0.001", r"\[drops\] vss_mv -0\.001 is negative$"),
    ("mirror_mv", "-1.0", r"\[drops\] mirror_mv -1\.0 is negative$"),
    ("source_lead_ohm", "-0.001", r"\[drops\] source_lead_ohm -0\.001 is negative$"),
    ("output_mv", '"10"', r"\[drops\] output_mv '10' is not a number$"),
    ("tail_mv", "nan", r"\[drops\] tail_mv nan is not a number$"),
])
def test_bad_drop_budget_fails_with_its_own_message(tmp_path, spec_cases, key, value, message):
    with pytest.raises(SpecError, match=message):
        read_spec(write_drops(tmp_path, spec_cases, key, value))


def test_drops_that_is_no_table_fails(tmp_path, spec_cases):
    path = write_drops(tmp_path, spec_cases, None, None)
    path.write_text("drops = 5\n" + path.read_text().split("[drops]")[0])

    with pytest.raises(SpecError, match=r": drops is not a \[drops\] table$"):
        read_spec(path)


def test_unknown_drop_budget_key_fails(tmp_path, spec_cases):
    path = write_drops(tmp_path, spec_cases, "gnd_mv", None)
    path.write_text(path.read_text() + "gnd_mv = 5.0\n")

    with pytest.raises(SpecError, match=r"\[drops\] unknown key\(s\) gnd_mv$"):
        read_spec(path)


@pytest.mark.parametrize("key, attribute", [("vss_mv", "vss_v"), ("source_lead_ohm", "source_lead_ohm")])
def test_drop_budget_of_zero_is_read(tmp_path, spec_cases, key, attribute):
    assert getattr(read_spec(write_drops(tmp_path, spec_cases, key, "0")).drop_budget(), attribute) == 0.0


@pytest.mark.parametrize("text, value", [("300f", 300e-15), ("1p", 1e-12), ("1.5meg", 1.5e6), ("2k", 2e3), (4, 4.0)])
def test_spice_numbers(text, value):
    assert spice_number(text, "cload") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["300x", "", "f", "nan"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(SpecError, match="cload"):
        spice_number(text, "cload")


def test_load_of_the_vga_rows(repo):
    assert read_spec(repo / "specs" / "vga.toml").cload_f == pytest.approx(300e-15, rel=1e-12)


def test_rows_that_set_two_loads_fail(tmp_path, repo):
    text = (repo / "signoff" / "vga.limits.toml").read_text()
    (tmp_path / "vga.limits.toml").write_text(text.replace('at = {cload = "300f"}', 'at = {cload = "1p"}', 1))
    (tmp_path / "spec.toml").write_text('limits = "vga.limits.toml"\nfinger_um = 3.25\ntable_fingers = 2\n')
    with pytest.raises(SpecError, match=r"rows set cload to 1p, 300f, and the sizer needs one load$"):
        read_spec(tmp_path / "spec.toml").cload_f


def test_row_the_sizer_needs_must_exist_and_read_its_figure(spec_cases):
    spec = read_spec(spec_cases / "sized.toml")

    assert spec.row("gain", "ac.gain_max_db").min == 12
    with pytest.raises(SpecError, match=r"has no row bandwidth \(ac\.bw_ghz\), which the sizer aims at$"):
        spec.row("bandwidth", "ac.bw_ghz")
    with pytest.raises(SpecError, match=r"row gain reads ac\.gain_max_db, and the sizer aims it at ac\.bw_ghz$"):
        spec.row("gain", "ac.bw_ghz")
