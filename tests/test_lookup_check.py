import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from gemsize.cli import main
from gemsize.kit import load_kit
from gemsize.lookup_check import (AC_QUANTITY, COMPARED, CheckError, Comparison, judge, read_pending, read_points,
                                  relative_error_pct, report_results, worst)
from gemsize.spec import read_spec
from gemsize.tables import GRIDS, build_tables

CASES = Path(__file__).parent / "cases" / "offgrid"
OFFGRID = Path(__file__).parent / "cases" / "offgrid.csv"


def comparison(point, table, direct, quantity="id", tolerance_pct=2.0):
    return Comparison(point, "tt", "sg13_lv_nmos", quantity, table, direct, tolerance_pct)


def run_cli(capsys, *arguments):
    status = main(["check-lookup", *[str(argument) for argument in arguments]])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory, repo):
    folder = tmp_path_factory.mktemp("small")
    build_tables(load_kit(), read_spec(repo / "specs" / "vga.toml"), folder / "tables", corners=["tt"],
                 grid=GRIDS["small"], runs=folder / "runs", report=lambda line: None)
    return folder / "tables"


# POINTS FILE

@pytest.mark.parametrize("case, message", [
    ("absent.csv", r"points file .*absent\.csv not found"),
    ("garbled_line.csv", r"garbled_line\.csv line 12: 6 fields where 7 .* are expected"),
    ("not_a_number.csv", r"line 12: vgs_v '0\.625V' is not a number"),
    ("unknown_device.csv", r"line 13: unknown device 'rppd'"),
    ("no_gds_tolerance.csv", r"states no tolerance for gds "),
    ("garbled_tolerance.csv", r"line 5: tolerance of cgg 'four' is not a number"),
    ("no_ac_point.csv", r"names no ac point"),
    ("twice_named.csv", r"names point\(s\) n_grid twice"),
    ("no_header.csv", r"line 10: expected the column header"),
])
def test_bad_points_file_fails_with_its_own_message(tmp_path, capsys, case, message):
    (tmp_path / "tables" / "tt").mkdir(parents=True)

    status, out, err = run_cli(capsys, "--tables", tmp_path / "tables", "--points", CASES / case,
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err.startswith("check-lookup: error:")
    assert err.count("\n") == 1
    assert out == ""
    with pytest.raises(CheckError, match=message):
        read_points(CASES / case)


def test_unknown_corner_fails(tmp_path, capsys):
    (tmp_path / "tables" / "tt").mkdir(parents=True)

    status, out, err = run_cli(capsys, "--tables", tmp_path / "tables", "--points", CASES / "unknown_corner.csv",
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err == f"check-lookup: error: point p_grid: unknown corner 'nocorner', {tmp_path / 'tables'} has tables for tt\n"
    assert out == ""


def test_missing_table_fails(tmp_path, capsys):
    (tmp_path / "tables" / "tt").mkdir(parents=True)

    status, out, err = run_cli(capsys, "--tables", tmp_path / "tables", "--points", CASES / "good.csv",
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err.startswith("check-lookup: error: table tt/sg13_lv_nmos not found")


def test_committed_points_lie_between_grid_lines():
    point_list = read_points(OFFGRID)
    grid = GRIDS["full"]

    assert set(point_list.tolerances) == set(COMPARED) | {AC_QUANTITY}
    assert point_list.ac_point.name == "n_ss_hot_pair"
    assert {(point.device, point.corner) for point in point_list.points} == {
        (device, corner) for device in ("sg13_lv_nmos", "sg13_lv_pmos") for corner in ("tt", "ss_hot", "ff_cold")}
    for point in point_list.points:
        for axis in ("vgs_v", "vds_v", "vsb_v"):
            assert np.min(np.abs(np.array(getattr(grid, axis)) - getattr(point, axis))) > 1e-3, (point.name, axis)
    lengths = {point.l_um for point in point_list.points}
    assert lengths - set(grid.l_um) == {0.14, 0.18, 0.25, 0.4, 0.6, 1.5, 2.5}


# ERRORS AND VERDICTS

def test_error_is_signed_and_relative_to_the_direct_value():
    assert relative_error_pct(1.03, 1.0) == pytest.approx(3.0, rel=1e-9)
    assert relative_error_pct(1.0, 1.03) == pytest.approx(-2.912621, rel=1e-6)
    assert relative_error_pct(-0.97, -1.0) == pytest.approx(3.0, rel=1e-9)
    assert relative_error_pct(1e-18, 0.0) == float("inf")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_takes_the_largest_magnitude_in_any_order(order):
    candidates = [comparison("a", 1.02, 1.0), comparison("b", 0.97, 1.0), comparison("c", 1.001, 1.0)]

    chosen = worst([candidates[index] for index in order])

    assert chosen.point == "b"
    assert chosen.error_pct == pytest.approx(-3.0, rel=1e-9)


def test_worst_of_nothing_is_none():
    assert worst([]) is None


@pytest.mark.parametrize("table, result", [
    (1.0201, "MISS"),
    (1.0199, "ok"),
    (0.9799, "MISS"),
    (0.9801, "ok"),
])
def test_tolerance_edge(table, result):
    results, stale, status = judge([comparison("a", table, 1.0, tolerance_pct=2.0)], set())

    assert results == [result]
    assert status == (1 if result == "MISS" else 0)


def verdict(listed, table_a=1.05, ac_table=1.0):
    lines = []
    comparisons = [comparison("a", table_a, 1.0), comparison("b", 1.0, 1.0, quantity="gm")]
    ac = comparison("b", ac_table, 1.0, quantity=AC_QUANTITY, tolerance_pct=3.0)
    status = report_results(comparisons, ac, listed, pending_name="pending", report=lines.append)
    return status, lines


def test_listed_miss_exits_0():
    status, lines = verdict({"a:id"})

    assert status == 0
    assert lines[1].split()[-2:] == ["listed", "miss"]
    assert lines[-1] == "check-lookup: open, 1 miss in 2 comparisons and the ac point, at 1 point, every one listed in pending"


def test_unlisted_miss_exits_1():
    status, lines = verdict(set())

    assert status == 1
    assert lines[1].split()[-1] == "MISS"
    assert lines[-1].startswith("check-lookup: fail, 1 miss ") and lines[-1].endswith("unlisted at a:id")


def test_point_listed_for_another_quantity_still_fails():
    status, lines = verdict({"a:gm"})

    assert status == 1
    assert lines[1].split()[-1] == "MISS"
    assert "check-lookup: stale pending row gemsize:check_lookup:a:gm: nothing misses at a:gm: remove it" in lines


def test_stale_listed_row_exits_1():
    status, lines = verdict({"a:id", "b:gm"})

    assert status == 1
    assert "check-lookup: stale pending row gemsize:check_lookup:b:gm: nothing misses at b:gm: remove it" in lines
    assert lines[-1].endswith("1 stale pending row")


def test_ac_miss_is_listed_under_its_point():
    status, lines = verdict({"a:id", f"b:{AC_QUANTITY}"}, ac_table=1.04)

    assert status == 0
    assert lines[-2].endswith("error +4.000 %, tolerance 3 %: listed miss")


def test_nothing_missing_passes():
    status, lines = verdict(set(), table_a=1.01)

    assert status == 0
    assert lines[-1] == "check-lookup: pass, 2 comparisons and the ac point within tolerance"


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# TOOL\ngemsize:check_lookup        the tool row\n\n"
                       "gemsize:check_lookup:n_tt_l15:cgg   the 1 to 2 um step\nvga:spec:gain_max  not measured\n")
    assert read_pending(pending) == {"n_tt_l15:cgg"}

    for key in ("gemsize:check_lookup:", "gemsize:check_lookup:n_tt_l15", "gemsize:check_lookup:n_tt_l15:vth"):
        pending.write_text(f"{key}   a row without its point and quantity\n")
        with pytest.raises(CheckError, match=rf"line 1: row {key} names no point and quantity"):
            read_pending(pending)


def test_missing_pending_file_fails(tmp_path, capsys):
    status, out, err = run_cli(capsys, "--points", CASES / "good.csv", "--pending", tmp_path / "absent")

    assert status == 2
    assert err.startswith("check-lookup: error: pending file ") and "absent not found" in err


# NGSPICE

def test_small_table_end_to_end(small_tables, tmp_path, capsys):
    pending = tmp_path / "pending"
    # The small grid's VGS step of 50 mV and VDS step of 0.3 V are too coarse for ID, gm and Cdd here.
    pending.write_text("".join(f"gemsize:check_lookup:n_between:{quantity}   between the small grid's lines\n"
                               for quantity in ("id", "gm", "cdd")))

    status, out, err = run_cli(capsys, "--tables", small_tables, "--points", CASES / "good.csv",
                               "--runs", tmp_path / "runs", "--pending", pending)

    assert err == ""
    assert status == 0
    rows = {}
    for line in out.splitlines():
        fields = line.split()
        if fields[1:2] == ["tt"]:
            rows[(fields[0], fields[3])] = fields
    for point in ("n_grid", "p_grid"):
        for quantity in COMPARED:
            row = rows[(point, quantity)]
            assert float(row[4]) == pytest.approx(float(row[5]), rel=1e-4)
            assert row[8] == "ok"
    assert abs(float(rows[("n_between", "id")][6])) > 1.0
    assert rows[("n_between", "id")][8:] == ["listed", "miss"]

    # PSP's op-var sum sits about 1.7 % under the AC drain capacitance at VGS = VDS = 0.6 V
    ac_line = [line for line in out.splitlines() if line.startswith("ac cdd at n_grid")]
    assert len(ac_line) == 1
    ac_error = float(ac_line[0].split("error ")[1].split(" %")[0])
    assert ac_error == pytest.approx(-1.7, rel=0.2)
    misses = sum(1 for fields in rows.values() if fields[8:] == ["listed", "miss"])
    assert out.splitlines()[-1].startswith(f"check-lookup: open, {misses} misses in 15 comparisons")


def test_point_outside_the_grid_fails(small_tables, tmp_path, capsys):
    status, out, err = run_cli(capsys, "--tables", small_tables, "--points", CASES / "outside_grid.csv",
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err.startswith("check-lookup: error: point n_between: vgs_v 1.25 is outside the table's 0 to 1.2")


def test_garbled_table_fails(small_tables, tmp_path, capsys):
    shutil.copytree(small_tables, tmp_path / "tables")
    (tmp_path / "tables" / "tt" / "sg13_lv_pmos.npz").write_bytes(b"PK\x03\x04 cut short")

    status, out, err = run_cli(capsys, "--tables", tmp_path / "tables", "--points", CASES / "good.csv",
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err.startswith("check-lookup: error: table ") and "is garbled or truncated" in err


def test_ngspice_error_fails(small_tables, tmp_path, capsys, monkeypatch):
    # A stand-in ngspice that fails as a broken model load does, ahead of the real one on PATH
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho 'Error: no such model sg13_lv_nmos'\nexit 1\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")

    status, out, err = run_cli(capsys, "--tables", small_tables, "--points", CASES / "good.csv",
                               "--runs", tmp_path / "runs")

    assert status == 2
    assert err.startswith("check-lookup: error: 3 of 3 ngspice runs failed")
    assert "check-lookup: pass" not in out and "check-lookup: fail" not in out
