import dataclasses
import inspect
import itertools
import json
import math
import re
import shutil

import numpy as np
import pytest

from gemsize import resistors
from gemsize.kit import KitError
from gemsize.spec import Corner
from gemsize.spice import SpiceError
from gemsize.resistors import (AC_PLOT, OP_PLOT, RESISTOR_FORMAT, RESISTOR_GRIDS, ResistorGrid, ResistorTable,
                               kit_grid, kit_widths, read_plots, resistor_arrays,
                               resistor_deck, resistor_meta, rppd_limits, spice_length_um, write_resistor_table)
from gemsize.table_files import TableError
from gemsize.tables import GRIDS, Grid, build_tables

SMALL = RESISTOR_GRIDS["small"]
BINDING = ("tt", "ss_hot", "ff_cold")
SMALL_TABLE_COMMAND = ("gemsize tables specs/vga.toml --grid small --corners tt,ss_hot,ff_cold --out tests/cases/tables "
                       "--runs build/runs/small_tables --devices sg13_lv_nmos,sg13_lv_pmos,rppd")
TWO_PI_F = 2 * math.pi * 100e6

# The hand formula leaves out r3_cmc's field and depletion terms, which move R of a 2/4 um rppd
# by about 2e-5 at 0.55 V, so 1e-4 still catches a lost 6 nm width offset (0.3 %) or a wrong TC.
HAND_TOLERANCE = 1e-4


# DECK

def deck_lines(kit, corner, widths=SMALL.w_um, lengths=SMALL.l_um):
    return resistor_deck(kit, corner, widths, lengths).splitlines()


def test_deck_holds_one_rppd_per_width_and_length(kit, vga_spec):
    lines = deck_lines(kit, vga_spec.corner("tt"))

    instances = [re.fullmatch(r"x(\d+)_(\d+) (t\d+_\d+) top 0 rppd w=(\S+)u l=(\S+)u b=0", line)
                 for line in lines if line.startswith("x")]
    assert all(instances) and len(instances) == len(SMALL.w_um) * len(SMALL.l_um)
    assert sorted((float(match[4]), float(match[5])) for match in instances) == sorted(
        itertools.product(SMALL.w_um, SMALL.l_um))
    for match in instances:
        assert match[3] == f"t{match[1]}_{match[2]}"
        assert f"v{match[1]}_{match[2]} {match[3]} 0 dc 0.65 ac 1" in lines
    assert [line for line in lines if line.startswith("vdd")] == ["vdd top 0 dc 1.2"]
    assert len([line for line in lines if line.startswith("v")]) == len(instances) + 1


def test_deck_runs_one_operating_point_and_one_ac_point(kit, vga_spec):
    lines = deck_lines(kit, vga_spec.corner("tt"))

    assert not lines[0].startswith((".", "*"))
    assert [line for line in lines if line.startswith((".op", ".ac", ".dc", ".tran"))] == [
        ".op", ".ac lin 1 100meg 100meg"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("corner, section, temperature", [
    ("tt", "res_typ", ".temp 27"),
    ("ss_hot", "res_wcs", ".temp 125"),
    ("ff_cold", "res_bcs", ".temp -40"),
    ("ss_hot_rlow", "res_bcs", ".temp 125"),
    ("ff_cold_rhigh", "res_wcs", ".temp -40"),
])
def test_deck_loads_the_resistor_section_of_its_corner(kit, vga_spec, corner, section, temperature):
    lines = deck_lines(kit, vga_spec.corner(corner))

    libraries = [line for line in lines if line.startswith(".lib")]
    assert libraries[1:] == [f".lib {kit.model_folder / 'cornerRES.lib'} {section}"]
    assert [line for line in lines if line.startswith(".temp")] == [temperature]


def test_bias_follows_the_supply_of_the_corner(kit):
    lines = deck_lines(kit, Corner("low", "tt", 1.08, 27.0, "typ", "typ"), (2.0,), (4.0,))

    assert "vdd top 0 dc 1.08" in lines
    assert "v0_0 t0_0 0 dc 0.53 ac 1" in lines


def test_unknown_resistor_corner_fails(kit):
    with pytest.raises(KitError, match=r"has no resistor corner 'xx'"):
        resistor_deck(kit, Corner("odd", "tt", 1.2, 27.0, "xx", "typ"), (2.0,), (4.0,))


def test_kit_limits_of_rppd(kit):
    assert rppd_limits(kit) == ((0.5, 1000.0), (0.5, 1000.0))


@pytest.mark.parametrize("widths, lengths, message", [
    ((0.495, 1.0), (2.0,), r"width 0.495 um is outside the kit's 0.5 to 1000 um"),
    ((1.0,), (0.495, 2.0), r"length 0.495 um is outside the kit's 0.5 to 1000 um"),
    ((1.0, 1001.0), (2.0,), r"width 1001 um is outside"),
    ((1.002,), (2.0,), r"width 1.002 um is off the kit's 5 nm grid"),
    ((2.0, 1.0), (2.0,), r"widths \[2.0, 1.0\] do not strictly increase"),
    ((1.0,), (2.0, 2.0), r"lengths \[2.0, 2.0\] do not strictly increase"),
    ((), (2.0,), r"no width was given"),
])
def test_deck_refuses_sizes_the_kit_does_not_allow(kit, vga_spec, widths, lengths, message):
    with pytest.raises(KitError, match=message):
        resistor_deck(kit, vga_spec.corner("tt"), widths, lengths)


def test_deck_takes_the_least_width_and_length(kit, vga_spec):
    assert "x0_0 t0_0 top 0 rppd w=0.5u l=0.5u b=0" in deck_lines(kit, vga_spec.corner("tt"), (0.5,), (0.5,))


def test_widths_the_kit_refuses_are_left_out(kit):
    assert kit_widths(kit, (0.45, 0.5, 1.0, 1.002)) == ((0.5, 1.0), (0.45, 1.002))
    grid, left_out = kit_grid(kit, ResistorGrid("odd", (0.3, 1.0, 2.0), (1.0, 2.0)))
    assert grid == ResistorGrid("odd", (1.0, 2.0), (1.0, 2.0)) and left_out == (0.3,)


def test_no_width_the_kit_allows_fails(kit):
    with pytest.raises(KitError, match=r"allows none of the rppd widths \[0.3, 0.4\]"):
        kit_grid(kit, ResistorGrid("odd", (0.3, 0.4), (1.0, 2.0)))


@pytest.mark.parametrize("text, expected", [("0.50u", 0.5), ("1m", 1000.0), ("250n", 0.25), ("2e-6", 2.0)])
def test_kit_lengths_are_read_with_their_prefix(kit, text, expected):
    odd = dataclasses.replace(kit, rules={**kit.rules, "rppd_minW": text})

    assert spice_length_um(odd, "rppd_minW") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rules, message", [({"rppd_minW": "half"}, r"rule rppd_minW = 'half' is no length"),
                                            ({"rppd_minW": "0.5x"}, r"rule rppd_minW = '0.5x' is no length")])
def test_unreadable_kit_length_fails(kit, rules, message):
    with pytest.raises(KitError, match=message):
        rppd_limits(dataclasses.replace(kit, rules={**kit.rules, **rules}))


def test_missing_kit_rule_fails(kit):
    rules = {name: value for name, value in kit.rules.items() if name != "rppd_maxL"}

    with pytest.raises(KitError, match=r"has no rule 'rppd_maxL'"):
        rppd_limits(dataclasses.replace(kit, rules=rules))


# RUN RESULTS

def fake_plots(corner, grid):
    """Return the two plots of a run in which R and C name their own place."""
    op = {"v(top)": np.array([corner.vdd_v])}
    ac = {"frequency": np.array([100e6 + 0j])}
    for w_index, l_index in np.ndindex(grid.shape):
        r_ohm, c_f = fake_r(w_index, l_index), fake_c(w_index, l_index)
        op[f"v(t{w_index}_{l_index})"] = np.array([corner.vdd_v - 0.55])
        op[f"i(v{w_index}_{l_index})"] = np.array([0.55 / r_ohm])
        ac[f"i(v{w_index}_{l_index})"] = np.array([-(1 / r_ohm + 1j * TWO_PI_F * c_f)])
    return {OP_PLOT: op, AC_PLOT: ac}


def fake_r(w_index, l_index):
    return 100.0 * (w_index + 1) + l_index


def fake_c(w_index, l_index):
    return 1e-15 * (w_index + 1) + 1e-17 * l_index


def test_run_results_give_r_and_c(vga_spec):
    corner = vga_spec.corner("tt")

    stored = resistor_arrays(fake_plots(corner, SMALL), corner, SMALL)

    for w_index, l_index in np.ndindex(SMALL.shape):
        assert stored["r_ohm"][w_index, l_index] == pytest.approx(fake_r(w_index, l_index), rel=1e-12)
        assert stored["c_f"][w_index, l_index] == pytest.approx(fake_c(w_index, l_index), rel=1e-9)


def drop_ac(plots):
    del plots[AC_PLOT]


def drop_op(plots):
    del plots[OP_PLOT]


def drop_current(plots):
    del plots[OP_PLOT]["i(v1_2)"]


def drop_ac_current(plots):
    del plots[AC_PLOT]["i(v2_5)"]


def supply_off(plots):
    plots[OP_PLOT]["v(top)"] = np.array([1.1])


def terminal_off(plots):
    plots[OP_PLOT]["v(t0_3)"] = np.array([0.66])


def current_reversed(plots):
    plots[OP_PLOT]["i(v2_0)"] = -plots[OP_PLOT]["i(v2_0)"]


def current_nan(plots):
    plots[OP_PLOT]["i(v1_1)"] = np.array([np.nan])


def two_points(plots):
    plots[OP_PLOT]["i(v0_0)"] = np.array([1e-3, 1e-3])


def wrong_frequency(plots):
    plots[AC_PLOT]["frequency"] = np.array([1e6 + 0j])


def capacitance_negative(plots):
    plots[AC_PLOT]["i(v1_4)"] = np.conj(plots[AC_PLOT]["i(v1_4)"])


@pytest.mark.parametrize("change, message", [
    (drop_ac, r"^the run wrote no ac analysis \(it wrote Operating Point\)$"),
    (drop_op, r"^the run wrote no operating point"),
    (drop_current, r"^the operating point saved no i\(v1_2\)$"),
    (drop_ac_current, r"^the ac analysis saved no i\(v2_5\)$"),
    (supply_off, r"^terminal 2 is at 1.1 V, not VDD 1.2 V$"),
    (terminal_off, r"^terminal 1 of x0_3 is at 0.66 V, not 0.65 V$"),
    (current_reversed, r"^x2_0 carries -\S+ A from terminal 2 to 1$"),
    (current_nan, r"^i\(v1_1\) of the operating point is not finite$"),
    (two_points, r"^i\(v0_0\) of the operating point has 2 points where 1 was asked$"),
    (wrong_frequency, r"^the AC point is at 1e\+06 Hz, not 1e\+08 Hz$"),
    (capacitance_negative, r"^x1_4 shows -\S+ F at terminal 1$"),
])
def test_broken_run_fails(vga_spec, change, message):
    corner = vga_spec.corner("tt")
    plots = fake_plots(corner, SMALL)
    change(plots)

    with pytest.raises(SpiceError, match=message):
        resistor_arrays(plots, corner, SMALL)


@pytest.mark.parametrize("content", [None, b"", b"Title: rppd\nPlotname: Operating Point\nVariables:\n"])
def test_missing_or_garbled_raw_file_fails(tmp_path, content):
    raw = tmp_path / "table.raw"
    if content is not None:
        raw.write_bytes(content)

    with pytest.raises(SpiceError, match=r"^cannot read raw file .*table.raw"):
        read_plots(raw)


# HAND CALCULATION

def kit_block(text, start, end):
    match = re.search(rf"^{re.escape(start)}\s*$(.*?)^{re.escape(end)}\s*$", text, re.M | re.S)
    assert match, f"no block {start} in the kit's model text"
    return match[1]


def kit_value(block, name):
    values = re.findall(rf"^\s*(?:\.param\s+|\+\s*){name}\s*=\s*([-+0-9.eE]+)\s*(?:;.*)?$", block, re.M)
    assert len(values) == 1, f"{name} is set {len(values)} times"
    return float(values[0])


def rppd_model(kit, corner):
    """Return the rppd parameters of a corner as the kit's model text sets them."""
    sections = (kit.model_folder / "cornerRES.lib").read_text()
    library = kit_block(sections, f".LIB res_{corner.res}", f".ENDL res_{corner.res}")
    subckt = kit_block((kit.model_folder / "resistors_mod.lib").read_text(), ".subckt rppd 1 2 bn", ".ends rppd")
    offset = re.findall(r"^\+weff=w\+([0-9.e-]+)\s*$", subckt, re.M)
    assert len(offset) == 1
    # r3_cmc takes tnom, tc2rc and xl from its own defaults (27 C, 0, 0) unless the model sets them.
    for name in ("tnom", "tc2rc", "xl"):
        assert not re.search(rf"^\+\s*{name}\s*=", subckt, re.M), name
    return {
        "rsh": kit_value(library, "rsh_rppd"),
        "width_offset_um": float(offset[0]) * 1e6 + kit_value(subckt, "xw"),
        "rzspec": kit_value(subckt, "rzspec"),
        "tc1": kit_value(subckt, "tc1"),
        "tc2": kit_value(subckt, "tc2"),
        "tc1rc": kit_value(subckt, "tc1rc"),
        "lhead_um": kit_value(subckt, "lhead") * 1e6,
        "area_f_um2": kit_value(subckt, "cax"),
        "perimeter_f_um": kit_value(subckt, "cpx"),
        "d_t": corner.temp_c - 27.0,
    }


def hand_parts(model, w_um, l_um):
    """Return the body and each end's resistance of the model's formula at the corner's temperature."""
    d_t = model["d_t"]
    body = model["rsh"] * l_um / (w_um + model["width_offset_um"]) * (1 + model["tc1"] * d_t + model["tc2"] * d_t ** 2)
    end = model["rzspec"] / (w_um * 1e-6) * (1 + model["tc1rc"] * d_t)
    return body, end


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit, vga_spec):
    folder = tmp_path_factory.mktemp("rppd")
    lines = []
    paths = build_tables(kit, vga_spec, folder / "tables", corners=list(BINDING), devices=("rppd",),
                         grid=GRIDS["small"], runs=folder / "runs", command=SMALL_TABLE_COMMAND, report=lines.append)
    return folder / "tables", paths, lines


def test_build_writes_one_table_per_corner(built):
    folder, paths, lines = built

    assert sorted(paths) == sorted(folder / corner / "rppd.npz" for corner in BINDING)
    assert re.fullmatch(r"gemsize tables: 3 runs on \d+ workers, grid small .*", lines[0])
    assert lines[1] == "gemsize tables: rppd grid small 3x6 (W, L)"
    assert not list(folder.rglob("*partial*"))


@pytest.mark.parametrize("corner", BINDING)
def test_resistance_holds_against_the_model_text(built, kit, vga_spec, corner):
    table = ResistorTable.load(built[0], corner)
    body, end = hand_parts(rppd_model(kit, vga_spec.corner(corner)), 2.0, 4.0)

    assert table.r_ohm(2.0, 4.0) == pytest.approx(body + 2 * end, rel=HAND_TOLERANCE)


def test_resistance_with_one_width_offset_misses_the_tolerance(built, kit, vga_spec):
    model = rppd_model(kit, vga_spec.corner("tt"))
    body, end = hand_parts({**model, "width_offset_um": model["width_offset_um"] / 2}, 2.0, 4.0)

    assert model["width_offset_um"] == pytest.approx(0.012, rel=1e-9)
    assert abs(ResistorTable.load(built[0], "tt").r_ohm(2.0, 4.0) / (body + 2 * end) - 1) > 10 * HAND_TOLERANCE


@pytest.mark.parametrize("corner", BINDING)
def test_capacitance_holds_against_the_model_network(built, kit, vga_spec, corner):
    # r3_cmc puts ca over half the body and its head, and cp along its perimeter, at each end
    # inside the end resistance, and the AC current sees both ends through the resistor.
    model = rppd_model(kit, vga_spec.corner(corner))
    w_um, l_um = 2.0, 4.0
    body, end = hand_parts(model, w_um, l_um)
    end_f = (model["area_f_um2"] * 0.5 * (l_um + model["lhead_um"]) * w_um
             + model["perimeter_f_um"] * (l_um + model["lhead_um"] + w_um))
    far = 1 / (1j * TWO_PI_F * end_f + 1 / end)
    admittance = 1 / (end + 1 / (1j * TWO_PI_F * end_f + 1 / (body + far)))

    assert ResistorTable.load(built[0], corner).c_f(w_um, l_um) == pytest.approx(
        admittance.imag / TWO_PI_F, rel=HAND_TOLERANCE)


def test_resistance_is_highest_at_ss_hot_and_lowest_at_ff_cold(built):
    tables = {corner: ResistorTable.load(built[0], corner) for corner in BINDING}

    for w_um, l_um in itertools.product(SMALL.w_um, SMALL.l_um):
        values = [tables[corner].r_ohm(w_um, l_um) for corner in ("ss_hot", "tt", "ff_cold")]
        assert values[0] > values[1] > values[2], (w_um, l_um, values)


def test_metadata_names_the_run(built, vga_spec):
    meta = ResistorTable.load(built[0], "ss_hot").meta

    assert meta["format"] == RESISTOR_FORMAT and meta["device"] == "rppd"
    assert (meta["corner"], meta["res"], meta["temp_c"], meta["vdd_v"]) == ("ss_hot", "wcs", 125.0, 1.2)
    assert meta["bias"] == {"v2_v": 1.2, "v1_v": 0.65, "vbn_v": 0.0, "ac_v": 1.0, "ac_frequency_hz": 100e6}
    assert meta["library"] == ["cornerRES.lib res_wcs"]
    assert meta["ngspice"].startswith("ngspice-") and meta["kit_release"] and meta["kit"] == "ihp-sg13g2"
    assert (meta["grid"], meta["shape"], meta["widths_left_out_um"]) == ("small", [3, 6], [])
    assert meta["command"] == SMALL_TABLE_COMMAND


def table_files(folder, corner):
    with np.load(folder / corner / "rppd.npz") as archive:
        arrays = {name: np.array(archive[name]) for name in archive.files}
    return arrays, json.loads((folder / corner / "rppd.json").read_text())


@pytest.mark.parametrize("corner", BINDING)
def test_committed_table_is_what_the_build_writes(built, table_cases, corner):
    arrays, meta = table_files(built[0], corner)
    committed_arrays, committed_meta = table_files(table_cases, corner)

    assert sorted(arrays) == sorted(committed_arrays) == ["c_f", "l_um", "r_ohm", "w_um"]
    for name in arrays:
        assert np.array_equal(arrays[name], committed_arrays[name]), name
    assert meta == committed_meta


def test_build_tables_builds_rppd_beside_the_mos_tables(kit, vga_spec, table_cases, tmp_path):
    folder = tmp_path / "tables"
    lines = []
    paths = build_tables(kit, vga_spec, folder, corners=["ff_cold"], devices=("sg13_lv_nmos", "rppd"),
                         grid=GRIDS["small"], runs=tmp_path / "runs", command=SMALL_TABLE_COMMAND, report=lines.append)

    assert sorted(paths) == [folder / "ff_cold" / "rppd.npz", folder / "ff_cold" / "sg13_lv_nmos.npz"]
    assert "gemsize tables: rppd grid small 3x6 (W, L)" in lines
    for name in ("rppd", "sg13_lv_nmos"):
        with np.load(folder / "ff_cold" / f"{name}.npz") as built, \
                np.load(table_cases / "ff_cold" / f"{name}.npz") as committed:
            assert sorted(built.files) == sorted(committed.files)
            assert all(np.array_equal(built[array], committed[array]) for array in built.files), name
        assert (json.loads((folder / "ff_cold" / f"{name}.json").read_text())
                == json.loads((table_cases / "ff_cold" / f"{name}.json").read_text())), name


def test_build_tables_builds_rppd_by_default():
    assert inspect.signature(build_tables).parameters["devices"].default == ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def test_unknown_device_fails_naming_rppd(kit, vga_spec, tmp_path):
    with pytest.raises(KitError, match=r"no table is built for device 'rhigh' "
                                       r"\(tables exist for sg13_lv_nmos, sg13_lv_pmos, rppd\)"):
        build_tables(kit, vga_spec, tmp_path / "tables", corners=["tt"], devices=("rhigh",), grid=GRIDS["small"],
                     runs=tmp_path / "runs", report=lambda line: None)


def test_mos_grid_without_an_rppd_grid_fails(kit, vga_spec, tmp_path):
    tiny = Grid("tiny", l_um=(0.13, 0.5), vsb_v=(0.0, 0.4), vds_v=(0.0, 1.2), vgs_v=(0.0, 1.2))

    with pytest.raises(TableError, match=r"no rppd grid named 'tiny' \(grids: full, small\)"):
        build_tables(kit, vga_spec, tmp_path / "tables", corners=["tt"], devices=("rppd",), grid=tiny,
                     runs=tmp_path / "runs", report=lambda line: None)
    assert not (tmp_path / "tables").exists()


def test_unknown_resistor_corner_fails_before_any_run(kit, vga_spec, tmp_path):
    odd = dataclasses.replace(vga_spec, corners=vga_spec.corners + (Corner("odd", "tt", 1.2, 27.0, "xx", "typ"),))

    with pytest.raises(KitError, match=r"has no resistor corner 'xx'"):
        build_tables(kit, odd, tmp_path / "tables", corners=["tt", "odd"], devices=("rppd",), runs=tmp_path / "runs",
                     report=lambda line: None)
    assert not (tmp_path / "runs").exists()


def test_failed_run_fails_the_build(kit, vga_spec, tmp_path, monkeypatch):
    def broken_run(kit, deck, folder, name):
        raise SpiceError("ngspice error on table.sp: unknown subckt")

    monkeypatch.setattr(resistors, "run_deck", broken_run)
    lines = []

    with pytest.raises(SpiceError, match=r"^1 of 1 table runs failed, first tt rppd: ngspice error on table.sp"):
        build_tables(kit, vga_spec, tmp_path / "tables", corners=["tt"], devices=("rppd",), grid=GRIDS["small"],
                     runs=tmp_path / "runs", report=lines.append)
    assert lines[-1] == "gemsize tables: tt rppd: failed: ngspice error on table.sp: unknown subckt"
    assert not (tmp_path / "tables").exists()


# LOOKUP

SYNTHETIC = ResistorGrid("synthetic", (1.0, 2.0, 4.0), (0.5, 1.0, 2.0, 4.0, 8.0, 16.0))


def synthetic_values(w_um, l_um):
    return 260.0 * l_um / w_um + 70.0 / w_um + 3.0 * l_um ** 2, 1e-16 * (l_um + 1.0) * w_um


def synthetic_arrays():
    w_um, l_um = np.meshgrid(SYNTHETIC.w_um, SYNTHETIC.l_um, indexing="ij")
    r_ohm, c_f = synthetic_values(w_um, l_um)
    return {"r_ohm": r_ohm, "c_f": c_f}, {"format": RESISTOR_FORMAT, "device": "rppd", "corner": "tt",
                                          "shape": list(SYNTHETIC.shape)}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    stored, meta = synthetic_arrays()
    write_resistor_table(folder, "tt", SYNTHETIC, stored, meta)
    assert not list(folder.rglob("*partial*"))
    return ResistorTable.load(folder, "tt")


@pytest.mark.parametrize("w_um, l_um", [(1.0, 0.5), (2.0, 4.0), (4.0, 16.0)])
def test_lookup_on_a_grid_point_returns_the_stored_value(synthetic, w_um, l_um):
    r_ohm, c_f = synthetic_values(w_um, l_um)

    assert synthetic.r_ohm(w_um, l_um) == pytest.approx(r_ohm, rel=1e-12)
    assert synthetic.c_f(w_um, l_um) == pytest.approx(c_f, rel=1e-12)


def test_lookup_is_linear_between_grid_lengths(synthetic):
    # 3 um lies between 2 and 4 um, where the stored 3 l^2 term is 12 and 48 ohm.
    assert synthetic.r_ohm(2.0, 3.0) == pytest.approx(260.0 * 3.0 / 2.0 + 35.0 + (12.0 + 48.0) / 2, rel=1e-12)
    assert synthetic.r_ohm(1.0, 0.75) == pytest.approx(260.0 * 0.75 + 70.0 + 3.0 * (0.25 + 1.0) / 2, rel=1e-12)
    assert synthetic.c_f(4.0, 12.0) == pytest.approx(4e-16 * 13.0, rel=1e-12)


def test_lookup_takes_an_array_of_lengths(synthetic):
    values = synthetic.r_ohm(2.0, np.array([0.5, 3.0, 16.0]))

    assert values.shape == (3,)
    assert values[1] == pytest.approx(synthetic.r_ohm(2.0, 3.0), rel=1e-12)


@pytest.mark.parametrize("l_um", [0.5 - 1e-6, 16.0 + 1e-6, math.nan, math.inf, -1.0])
def test_length_off_the_grid_fails(synthetic, l_um):
    for lookup in (synthetic.r_ohm, synthetic.c_f):
        with pytest.raises(TableError, match=r"is outside the rppd table's 0.5 to 16 um \(tt\)"):
            lookup(2.0, l_um)


def test_length_array_with_one_point_off_the_grid_fails(synthetic):
    with pytest.raises(TableError, match=r"outside the rppd table's"):
        synthetic.r_ohm(2.0, np.array([1.0, 16.5]))


@pytest.mark.parametrize("w_um", [1.5, 2.0 + 2e-9, 2.0 - 2e-9, 0.5, 8.0, math.nan, "2"])
def test_width_off_the_grid_fails(synthetic, w_um):
    for lookup in (synthetic.r_ohm, synthetic.c_f, synthetic.length_for):
        with pytest.raises(TableError, match=r"is not a width of the rppd table at tt \(widths 1, 2, 4 um\)"):
            lookup(w_um, 2.0 if lookup != synthetic.length_for else 300.0)


@pytest.mark.parametrize("w_um", [2.0 + 5e-10, 2.0 - 5e-10])
def test_width_within_the_tolerance_is_taken(synthetic, w_um):
    assert synthetic.r_ohm(w_um, 4.0) == synthetic.r_ohm(2.0, 4.0)


@pytest.mark.parametrize("w_um, l_um", [(1.0, 0.5), (1.0, 0.7), (2.0, 3.0), (2.0, 4.0), (4.0, 11.0), (4.0, 16.0)])
def test_length_for_inverts_r(synthetic, w_um, l_um):
    assert synthetic.length_for(w_um, synthetic.r_ohm(w_um, l_um)) == pytest.approx(l_um, rel=1e-12)


@pytest.mark.parametrize("step", [-1e-6, 1e-6])
def test_resistance_off_the_grid_fails(synthetic, step):
    end = synthetic.r_ohm(2.0, 0.5) if step < 0 else synthetic.r_ohm(2.0, 16.0)

    with pytest.raises(TableError, match=r"is outside the \S+ to \S+ ohm of w 2 um in the rppd table \(tt\)"):
        synthetic.length_for(2.0, end + step)


@pytest.mark.parametrize("r_ohm", [math.nan, math.inf, None, True, "300"])
def test_resistance_that_is_no_number_fails(synthetic, r_ohm):
    with pytest.raises(TableError, match=r"^R \S+ ohm is not a number$"):
        synthetic.length_for(2.0, r_ohm)


def test_committed_table_inverts_between_grid_lengths(table_cases):
    table = ResistorTable.load(table_cases, "ss_hot")
    l_um = table.length_for(4.0, 300.0)

    assert not np.any(np.isclose(table.axes["l_um"], l_um))
    assert table.r_ohm(4.0, l_um) == pytest.approx(300.0, rel=1e-12)


# LOADING

def copy_table(source, target, corner="tt", as_corner=None):
    (target / (as_corner or corner)).mkdir(parents=True, exist_ok=True)
    for suffix in (".npz", ".json"):
        shutil.copy(source / corner / f"rppd{suffix}", target / (as_corner or corner) / f"rppd{suffix}")
    return target / (as_corner or corner) / "rppd.npz", target / (as_corner or corner) / "rppd.json"


@pytest.mark.parametrize("corner", BINDING)
def test_committed_table_loads(table_cases, corner):
    table = ResistorTable.load(table_cases, corner)

    assert table.meta["corner"] == corner
    assert tuple(table.axes["w_um"]) == SMALL.w_um and tuple(table.axes["l_um"]) == SMALL.l_um


def test_missing_npz_fails(table_cases, tmp_path):
    npz_path, _ = copy_table(table_cases, tmp_path)
    npz_path.unlink()

    with pytest.raises(TableError, match=r"table tt/rppd not found at .*rppd.npz \(run gemsize tables\)"):
        ResistorTable.load(tmp_path, "tt")


def test_missing_json_fails(table_cases, tmp_path):
    _, json_path = copy_table(table_cases, tmp_path)
    json_path.unlink()

    with pytest.raises(TableError, match=r"has no metadata file .*rppd.json"):
        ResistorTable.load(tmp_path, "tt")


def test_missing_corner_fails(table_cases):
    with pytest.raises(TableError, match=r"table ss_hot_rlow/rppd not found"):
        ResistorTable.load(table_cases, "ss_hot_rlow")


def test_wrong_corner_fails(table_cases, tmp_path):
    copy_table(table_cases, tmp_path, corner="tt", as_corner="ss_hot")

    with pytest.raises(TableError, match=r"is for corner tt, not ss_hot"):
        ResistorTable.load(tmp_path, "ss_hot")


def test_mos_table_in_place_of_rppd_fails(table_cases, tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(table_cases / "tt" / "sg13_lv_nmos.npz", tmp_path / "tt" / "rppd.npz")
    shutil.copy(table_cases / "tt" / "sg13_lv_nmos.json", tmp_path / "tt" / "rppd.json")

    with pytest.raises(TableError, match=r"is not a gemsize-resistor-1 file"):
        ResistorTable.load(tmp_path, "tt")


@pytest.mark.parametrize("text, message", [("{ not json", r"is garbled"), ("[1, 2]", r"is not a gemsize-resistor-1 file"),
                                           ("", r"is garbled")])
def test_garbled_json_fails(table_cases, tmp_path, text, message):
    _, json_path = copy_table(table_cases, tmp_path)
    json_path.write_text(text)

    with pytest.raises(TableError, match=message):
        ResistorTable.load(tmp_path, "tt")


def test_other_device_in_the_metadata_fails(table_cases, tmp_path):
    _, json_path = copy_table(table_cases, tmp_path)
    json_path.write_text(json.dumps({**json.loads(json_path.read_text()), "device": "rhigh"}))

    with pytest.raises(TableError, match=r"is for device rhigh, not rppd"):
        ResistorTable.load(tmp_path, "tt")


def test_garbled_npz_fails(table_cases, tmp_path):
    npz_path, _ = copy_table(table_cases, tmp_path)
    npz_path.write_text("not an npz\n")

    with pytest.raises(TableError, match=r"is garbled or truncated"):
        ResistorTable.load(tmp_path, "tt")


@pytest.mark.parametrize("fraction", [0.0, 0.5, 0.95])
def test_truncated_npz_fails(table_cases, tmp_path, fraction):
    npz_path, _ = copy_table(table_cases, tmp_path)
    data = npz_path.read_bytes()
    npz_path.write_bytes(data[:int(len(data) * fraction)])

    with pytest.raises(TableError, match=r"is garbled or truncated"):
        ResistorTable.load(tmp_path, "tt")


def reverse_lengths(stored, meta):
    stored["l_um"] = SYNTHETIC.l_um[::-1]


def repeat_width(stored, meta):
    stored["w_um"] = (1.0, 2.0, 2.0)


def negative_width(stored, meta):
    stored["w_um"] = (-1.0, 2.0, 4.0)


def one_length(stored, meta):
    stored["l_um"] = (1.0,)
    stored["r_ohm"] = stored["r_ohm"][:, :1]
    stored["c_f"] = stored["c_f"][:, :1]
    meta["shape"] = [3, 1]


def shape_in_metadata(stored, meta):
    meta["shape"] = [3, 7]


def drop_r(stored, meta):
    del stored["r_ohm"]


def r_transposed(stored, meta):
    stored["r_ohm"] = stored["r_ohm"][:2].T


def nan_in_c(stored, meta):
    stored["c_f"][1, 2] = np.nan


def zero_c(stored, meta):
    stored["c_f"][2, 0] = 0.0


def r_falls_with_length(stored, meta):
    stored["r_ohm"][1, 4] = stored["r_ohm"][1, 3]


@pytest.mark.parametrize("change, message", [
    (reverse_lengths, r"axis l_um needs 2 or more strictly increasing values"),
    (repeat_width, r"axis w_um needs 1 or more strictly increasing values"),
    (negative_width, r"axis w_um holds a size that is not positive"),
    (one_length, r"axis l_um needs 2 or more strictly increasing values"),
    (shape_in_metadata, r"axes of shape \(3, 6\) against \[3, 7\] in its metadata"),
    (drop_r, r"is garbled or truncated"),
    (r_transposed, r"r_ohm has shape \(6, 2\), the axes \(3, 6\)"),
    (nan_in_c, r"c_f holds values that are not positive and finite"),
    (zero_c, r"c_f holds values that are not positive and finite"),
    (r_falls_with_length, r"r_ohm does not rise with l at w 2 um"),
])
def test_broken_table_fails(tmp_path, change, message):
    def write(stored, meta):
        stored = {"w_um": SYNTHETIC.w_um, "l_um": SYNTHETIC.l_um, **stored}
        change(stored, meta)
        (tmp_path / "tt").mkdir()
        np.savez(tmp_path / "tt" / "rppd.npz", **{name: np.asarray(value, dtype=float) for name, value in stored.items()})
        (tmp_path / "tt" / "rppd.json").write_text(json.dumps(meta))

    stored, meta = synthetic_arrays()
    write(stored, meta)

    with pytest.raises(TableError, match=message):
        ResistorTable.load(tmp_path, "tt")


def test_meta_of_a_left_out_width_is_kept(kit, vga_spec):
    versions = {"kit": {}, "kit_release": "release", "ngspice": "ngspice-45"}
    meta = resistor_meta(kit, vga_spec.corner("ff_cold"), SMALL, (0.3,), versions, "gemsize tables")

    assert meta["widths_left_out_um"] == [0.3]
    assert meta["bias"]["v1_v"] == 0.65 and meta["library"] == ["cornerRES.lib res_bcs"]
