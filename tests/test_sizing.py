import csv
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import pytest

from gemsize.sizing import (PREDICTION_COLUMNS, admissible, best_candidate, evaluate,
                            load_corner_tables, rank, read_targets, size, size_candidate, smallest_margin,
                            spread_margin)
from gemsize.spec import SpecError, read_spec
from gemsize.tables import TableError
from gemsize.unit import UNIT_DEVICES, read_sizing

SIGNOFF_LIMITS = 'limits = "../../../signoff/vga.limits.toml"'
CANDIDATE = dict(pair_l_um=0.13, pair_fingers=2, load_w_um=4.0, tail_l_um=0.5)
BINDING = ("tt", "ss_hot", "ff_cold")
CURRENT_CASES = {"current_just_enough": 2.978, "current_short": 2.948}


@pytest.fixture(scope="module")
def cases(repo):
    return repo / "tests" / "cases" / "sizing"


@pytest.fixture(scope="module")
def spec(cases):
    return read_spec(cases / "small.toml")


@pytest.fixture(scope="module")
def corner_tables(spec, table_cases):
    return load_corner_tables(spec, table_cases)


@pytest.fixture(scope="module")
def sized_block(spec, corner_tables):
    return size_candidate(spec, spec.sizing(), read_targets(spec), corner_tables, **CANDIDATE)


@pytest.fixture(scope="module")
def size_runs(repo, tmp_path_factory):
    # Both runs go at once, because each leaves cores idle between its waves of candidates.
    started = {}
    for name in CURRENT_CASES:
        out = tmp_path_factory.mktemp(name)
        command = [sys.executable, "-m", "gemsize.cli", "size", f"tests/cases/sizing/{name}.toml",
                   "--tables", "tests/cases/tables", "--out", str(out)]
        started[name] = (out, subprocess.Popen(command, cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                               text=True))
    runs = {}
    for name, (out, process) in started.items():
        stdout, stderr = process.communicate()
        runs[name] = SimpleNamespace(out=out, code=process.returncode, stdout=stdout, stderr=stderr)
    return runs


def spec_copy(cases, tmp_path, limits_text):
    (tmp_path / "limits.toml").write_text(limits_text)
    text = (cases / "small.toml").read_text()
    assert SIGNOFF_LIMITS in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(SIGNOFF_LIMITS, 'limits = "limits.toml"'))
    return read_spec(path)


def limits_rows(text):
    """Split a limits file into its head and its [[spec]] entries."""
    head, *rows = text.split("\n[[spec]]\n")
    return head, rows


def limits_without(text, name):
    head, rows = limits_rows(text)
    kept = [row for row in rows if not row.startswith(f'name = "{name}"\n')]
    assert len(kept) == len(rows) - 1
    return "\n[[spec]]\n".join([head] + kept)


# LOAD

def test_doubled_cload_raises_the_needed_gm_and_lowers_the_bandwidth(repo, cases, tmp_path, spec, corner_tables,
                                                                    sized_block, kit):
    limits = (repo / "signoff" / "vga.limits.toml").read_text()
    assert 'cload = "300f"' in limits
    doubled = spec_copy(cases, tmp_path, limits.replace('cload = "300f"', 'cload = "600f"'))
    assert doubled.cload_f == pytest.approx(600e-15)
    pelgrom, resistor = kit.mismatch("sg13_lv_nmos"), kit.resistor_mismatch("rppd")

    light = evaluate(read_targets(spec), corner_tables, sized_block, pelgrom, resistor)
    heavy = evaluate(read_targets(doubled), corner_tables, replace(sized_block, cload_f=doubled.cload_f), pelgrom, resistor)

    assert list(light["predictions"]) == list(heavy["predictions"]) == list(BINDING)
    for corner in BINDING:
        assert heavy["predictions"][corner]["gm_needed_s"] > light["predictions"][corner]["gm_needed_s"]
        assert heavy["predictions"][corner]["bw_hz"] < light["predictions"][corner]["bw_hz"]


# CURRENT LIMIT

def test_current_cases_change_only_the_current_limit(repo, cases):
    signoff = (repo / "signoff" / "vga.limits.toml").read_text().splitlines()
    for name, limit in CURRENT_CASES.items():
        lines = (cases / f"{name}.limits.toml").read_text().splitlines()
        changed = [(old, new) for old, new in zip(signoff, lines) if old != new]
        assert len(lines) == len(signoff)
        assert changed == [("max = 4.0", f"max = {limit}")]
        assert read_targets(read_spec(cases / f"{name}.toml")).supply_a == pytest.approx(limit * 1e-3, rel=1e-12)
    assert CURRENT_CASES["current_short"] == round(0.99 * CURRENT_CASES["current_just_enough"], 3)


def test_current_just_short_gives_no_design(size_runs):
    run = size_runs["current_short"]

    assert run.code == 1
    assert "Traceback" not in run.stderr
    assert [line for line in run.stderr.splitlines() if line.startswith("gemsize size: no design: ")]
    assert not (run.out / "sizing.json").exists()
    assert list(run.out.iterdir()) == []


def test_current_just_enough_gives_a_design_within_it(size_runs):
    run = size_runs["current_just_enough"]
    limit_ma = CURRENT_CASES["current_just_enough"]

    assert run.code == 0, run.stderr
    data = json.loads((run.out / "sizing.json").read_text())
    with open(run.out / "predictions.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))

    assert list(data["corners"]) == list(BINDING)
    for prediction in data["corners"].values():
        assert prediction["supply_a"] <= limit_ma * 1e-3
    assert [row["corner"] for row in rows] == list(BINDING)
    for row in rows:
        assert float(row["idd_ma"]) <= limit_ma


# OUTPUTS

def test_sizing_file_lists_every_device_and_reads_back(size_runs):
    path = size_runs["current_just_enough"].out / "sizing.json"
    data = json.loads(path.read_text())

    assert list(data["unit"]) == list(UNIT_DEVICES)
    assert list(data["bias"]) == ["MREF"]
    assert list(data["inverter"]) == ["MN", "MP"]
    assert data["load"]["model"] == "rppd"
    design = read_sizing(path)
    assert list(design.unit) == list(UNIT_DEVICES)
    assert design.load.model == "rppd"


def test_predictions_hold_one_line_per_binding_corner(size_runs):
    with open(size_runs["current_just_enough"].out / "predictions.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)

    assert reader.fieldnames == ["corner"] + [column for _, column, _, _, _ in PREDICTION_COLUMNS]
    assert [row["corner"] for row in rows] == list(BINDING)
    for row in rows:
        assert all(math.isfinite(float(row[name])) for name in reader.fieldnames[1:])


def test_netlist_names_its_generator(size_runs):
    text = (size_runs["current_just_enough"].out / "vga.spice").read_text()

    assert text.startswith("* vga: written by gemsize from ")


# WORST, LEAST AND GREATEST

@pytest.mark.parametrize("margins", [
    {"tt": {"gain_max": 0.10, "bandwidth": -0.05}, "ss_hot": {"gain_max": 0.02, "bandwidth": -0.15}},
    {"ss_hot": {"bandwidth": -0.15, "gain_max": 0.02}, "tt": {"bandwidth": -0.05, "gain_max": 0.10}},
])
def test_smallest_margin_is_found_in_any_order(margins):
    assert smallest_margin(margins) == ("bandwidth", "ss_hot", -0.15)


def test_smallest_margin_tie_goes_to_the_first():
    assert smallest_margin({"tt": {"noise": 0.1, "op1db": 0.1}, "ff_cold": {"noise": 0.1}}) == ("noise", "tt", 0.1)


@pytest.mark.parametrize("margins", [{}, {"tt": {}}])
def test_smallest_margin_of_nothing_fails(margins):
    with pytest.raises(ValueError, match=r"^no margins to compare$"):
        smallest_margin(margins)


def candidate(name, gain, bandwidth, gain_ss_hot=None):
    gain_ss_hot = gain if gain_ss_hot is None else gain_ss_hot
    return {"name": name, "margins": {"tt": {"gain_max": gain, "bandwidth": bandwidth},
                                      "ss_hot": {"gain_max": gain_ss_hot, "bandwidth": bandwidth + 0.05}}}


@pytest.mark.parametrize("order", [1, -1])
def test_best_candidate_has_the_largest_smallest_margin(order):
    candidates = [candidate("narrow", 0.1, -0.20), candidate("wide", 0.1, -0.10), candidate("middle", 0.1, -0.15)]

    assert best_candidate(candidates[::order])["name"] == "wide"


@pytest.mark.parametrize("order", [1, -1])
def test_gain_miss_ranks_below_a_gain_hold_with_a_smaller_margin(order):
    holding = candidate("holding", 0.01, -0.30)
    missing = candidate("missing", -0.01, 0.20)

    assert smallest_margin(missing["margins"])[2] > smallest_margin(holding["margins"])[2]
    assert rank(missing) < rank(holding)
    assert best_candidate([holding, missing][::order])["name"] == "holding"


@pytest.mark.parametrize("order", [1, -1])
def test_gain_row_counts_as_held_from_exactly_zero(order):
    at_limit = candidate("at_limit", 0.0, -0.30)
    just_past = candidate("just_past", -1e-9, 0.20)

    assert best_candidate([at_limit, just_past][::order])["name"] == "at_limit"


@pytest.mark.parametrize("order", [1, -1])
def test_gain_miss_at_one_corner_is_a_miss(order):
    # Each misses the gain row at one corner only, tt or ss_hot.
    missing_tt = candidate("missing_tt", -0.01, 0.20, gain_ss_hot=0.3)
    missing_ss_hot = candidate("missing_ss_hot", 0.3, 0.20, gain_ss_hot=-0.01)
    holding = candidate("holding", 0.01, -0.30)

    assert best_candidate([missing_tt, holding, missing_ss_hot][::order])["name"] == "holding"


def test_best_candidate_tie_goes_to_the_first():
    assert best_candidate([candidate("first", 0.1, -0.1), candidate("second", 0.1, -0.1)])["name"] == "first"
    with pytest.raises(ValueError, match=r"^no candidates to compare$"):
        best_candidate([])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_margin_takes_the_greatest_spread_of_its_corners(order):
    # ff_cold spreads most, but the row does not run there.
    values = [("tt", 0.03), ("ss_hot", 0.04), ("ff_cold", 0.09)][::order]
    candidate = {"predictions": {corner: {"gain_spread_db": value} for corner, value in values}}
    targets = SimpleNamespace(gain_spread_db=0.05, row_corners={"gain_spread": ("tt", "ss_hot")[::order]})

    assert spread_margin(candidate, targets) == pytest.approx(1 - 0.04 / 0.05)


@pytest.mark.parametrize("spread, holds", [(0.05, True), (0.05 * (1 + 1e-9), False)])
def test_spread_margin_turns_negative_just_past_the_limit(spread, holds):
    candidate = {"predictions": {"tt": {"gain_spread_db": spread}}}
    targets = SimpleNamespace(gain_spread_db=0.05, row_corners={"gain_spread": ("tt",)})

    assert (spread_margin(candidate, targets) >= 0) == holds


def test_spread_margin_without_the_row_is_none():
    targets = SimpleNamespace(gain_spread_db=None, row_corners={})

    assert spread_margin({"predictions": {"tt": {"gain_spread_db": 1.0}}}, targets) is None


def test_gain_spread_row_runs_at_tt(spec):
    assert read_targets(spec).row_corners["gain_spread"] == ("tt",)


ADMISSIBLE_DESIGN = SimpleNamespace(pair_vds_margin_v=0.02, bandwidth_shortfall=0.3)
ADMISSIBLE_TARGETS = SimpleNamespace(supply_a=4e-3, bw_hz=1e9)


def bounded(**changes):
    prediction = {"supply_a": 4e-3, "pair_headroom_v": 0.02, "bw_hz": 1e9 * (1 - 0.3)}
    return {"predictions": {"tt": dict(prediction), "ss_hot": dict(prediction, **changes)}}


def test_candidate_at_every_bound_is_admissible():
    assert admissible(bounded(), ADMISSIBLE_DESIGN, ADMISSIBLE_TARGETS) is None


@pytest.mark.parametrize("change, reason", [
    (dict(supply_a=4e-3 * (1 + 1e-9)), r"^draws 4\.000 mA at ss_hot, over the 4 mA limit$"),
    (dict(pair_headroom_v=0.02 - 1e-9), r"^leaves the pair 20 mV above VDSAT at ss_hot$"),
    (dict(bw_hz=1e9 * (1 - 0.3) * (1 - 1e-9)), r"^reaches 0\.700 GHz at ss_hot, more than 30% under the bandwidth row$"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_candidate_just_past_a_bound_is_refused_naming_its_corner(change, reason, order):
    candidate = bounded(**change)
    candidate["predictions"] = dict(list(candidate["predictions"].items())[::order])

    assert re.match(reason, admissible(candidate, ADMISSIBLE_DESIGN, ADMISSIBLE_TARGETS) or "")


def test_corner_order_does_not_change_the_block(spec, corner_tables, sized_block):
    block = size_candidate(spec, spec.sizing(), read_targets(spec), corner_tables[::-1], **CANDIDATE)

    assert block == sized_block


# MISSING AND GARBLED INPUTS

def table_copy(table_cases, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(table_cases, folder)
    return folder


def test_tables_without_rppd_fail(spec, table_cases, tmp_path):
    folder = table_copy(table_cases, tmp_path)
    for path in folder.glob("*/rppd.*"):
        path.unlink()

    with pytest.raises(TableError, match=r"\brppd\b.* not found at .*tt/rppd\.npz \(run gemsize tables\)$"):
        load_corner_tables(spec, folder)


def test_garbled_rppd_table_fails(spec, table_cases, tmp_path):
    folder = table_copy(table_cases, tmp_path)
    (folder / "ss_hot" / "rppd.npz").write_bytes(b"PK\x03\x04 this is no table")

    with pytest.raises(TableError, match=r"^table .*ss_hot/rppd\.npz is garbled or truncated: "):
        load_corner_tables(spec, folder)


@pytest.mark.parametrize("corner, key, value, message", [
    ("tt", "finger_um", 3.0, r"holds 2 fingers of 3\.0 um, and the spec draws 2 of 3\.25 um$"),
    ("ss_hot", "fingers", 4, r"holds 4 fingers of 3\.25 um, and the spec draws 2 of 3\.25 um$"),
    ("ff_cold", "finger_um", 3.5, r"holds 2 fingers of 3\.5 um, and the spec draws 2 of 3\.25 um$"),
])
def test_table_of_other_fingers_fails(spec, table_cases, tmp_path, corner, key, value, message):
    folder = table_copy(table_cases, tmp_path)
    json_path = folder / corner / "sg13_lv_nmos.json"
    meta = json.loads(json_path.read_text())
    meta[key] = value
    json_path.write_text(json.dumps(meta))

    with pytest.raises(TableError, match=rf"^table .*{corner}/sg13_lv_nmos\.npz {message}"):
        load_corner_tables(spec, folder)


def test_spec_without_design_sections_fails(cases, table_cases):
    spec = read_spec(cases / "no_design_sections.toml")
    message = r"^spec file .*no_design_sections\.toml has no \[interface\], \[lengths\] and \[margins\], so it cannot be sized$"

    with pytest.raises(SpecError, match=message):
        spec.sizing()
    with pytest.raises(SpecError, match=message):
        size(spec, table_cases, jobs=1, report=lambda line: None)


def rewrite_bandwidth(text, change):
    head, rows = limits_rows(text)
    index = next(index for index, row in enumerate(rows) if row.startswith('name = "bandwidth"\n'))
    rows[index] = change(rows[index])
    return "\n[[spec]]\n".join([head] + rows)


@pytest.mark.parametrize("change, message", [
    (lambda text: limits_without(text, "bandwidth"),
     r"^limits file .*limits\.toml has no row bandwidth \(ac\.bw_ghz\), which the sizer aims at$"),
    (lambda text: rewrite_bandwidth(text, lambda row: row.replace("min = 1.0\n", "max = 1.0\n")),
     r"^limits file .*limits\.toml: row bandwidth has no min, which the sizer needs$"),
    (lambda text: rewrite_bandwidth(text, lambda row: row.replace('figure = "ac.bw_ghz"', 'figure = "ac.gain_max_db"')),
     r"^limits file .*limits\.toml: row bandwidth reads ac\.gain_max_db, and the sizer aims it at ac\.bw_ghz$"),
])
def test_limits_without_a_usable_bandwidth_row_fail(repo, cases, tmp_path, change, message):
    limits = (repo / "signoff" / "vga.limits.toml").read_text()
    damaged = spec_copy(cases, tmp_path, change(limits))

    with pytest.raises(SpecError, match=message):
        read_targets(damaged)
