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

import gemsize.sizing
from gemsize.corner_tables import load_corner_tables
from gemsize.predict import UNITS, current_sigma, mismatch, predict_corner, solve_bias
from gemsize.sizing import (BUDGET_TOLERANCE, IREF_STEP_A, PREDICTION_COLUMNS, NoDesign, admissible, best_candidate,
                            crossed_predictions, evaluate, layout_budget, mirror_area_um2, rank, read_targets, size,
                            size_candidate, smallest_margin, spread_margin, stretch_table)
from gemsize.sizing_file import UNIT_DEVICES, MosSize, read_sizing
from gemsize.spec import SpecError, read_spec
from gemsize.table_files import TableError

SIGNOFF_LIMITS = 'limits = "../../../signoff/vga.limits.toml"'
CANDIDATE = dict(pair_l_um=0.13, pair_fingers=2, load_w_um=4.0, tail_l_um=2.0)
BINDING = ("tt", "ss_hot", "ff_cold")
CROSSED = ("ss_hot_rlow", "ff_cold_rhigh")
CURRENT_CASES = {"current_just_enough": 2.84, "current_short": 2.812}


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
def coefficients(kit):
    return kit.mismatch("sg13_lv_nmos"), kit.resistor_mismatch("rppd")


@pytest.fixture(scope="module")
def sized_block(spec, corner_tables, coefficients):
    return size_candidate(spec, spec.sizing(), read_targets(spec), corner_tables, coefficients=coefficients,
                          **CANDIDATE)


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


def spec_copy(cases, tmp_path, limits_text, changes=()):
    (tmp_path / "limits.toml").write_text(limits_text)
    text = (cases / "small.toml").read_text()
    for old, new in [(SIGNOFF_LIMITS, 'limits = "limits.toml"'), *changes]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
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
    assert list(data["stretch"]) == ["gain_max_rspread", "bandwidth_rspread"]
    assert list(data["layout_budget"]) == ["tt", "ss_hot"]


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


ADMISSIBLE_DESIGN = SimpleNamespace(pair_vds_margin_v=0.02, bandwidth_shortfall=0.3, mirror_area_share=0.4)
ADMISSIBLE_TARGETS = SimpleNamespace(supply_a=4e-3, bw_hz=1e9, area_um2=20000.0)


def mirror(ref_l_um=4.0):
    # 31 tails of 256 um2 and MREF of 64 um2 fill the 8000 um2 share at ref_l_um = 4
    return SimpleNamespace(tail=MosSize("sg13_lv_nmos", 64.0, 4.0, 16), ref=MosSize("sg13_lv_nmos", 16.0, ref_l_um, 4))


def bounded(block=None, **changes):
    prediction = {"supply_a": 4e-3, "pair_headroom_v": 0.02, "bw_hz": 1e9 * (1 - 0.3)}
    return {"block": block or mirror(), "predictions": {"tt": dict(prediction), "ss_hot": dict(prediction, **changes)}}


def test_candidate_at_every_bound_is_admissible():
    assert mirror_area_um2(mirror()) == 8000.0
    assert admissible(bounded(), ADMISSIBLE_DESIGN, ADMISSIBLE_TARGETS) is None


def test_mirror_just_past_its_area_share_is_refused():
    block = mirror(ref_l_um=4.0 * (1 + 1e-9))

    assert mirror_area_um2(block) > 8000.0
    assert admissible(bounded(block), ADMISSIBLE_DESIGN, ADMISSIBLE_TARGETS) == (
        "gives the tails and MREF 8000 um2 of gate area, over 40% of the 20000 um2 area row")


def test_mirror_area_is_not_checked_without_an_area_row():
    targets = SimpleNamespace(supply_a=4e-3, bw_hz=1e9, area_um2=None)

    assert admissible(bounded(mirror(ref_l_um=400.0)), ADMISSIBLE_DESIGN, targets) is None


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


def test_corner_order_does_not_change_the_block(spec, corner_tables, coefficients, sized_block):
    block = size_candidate(spec, spec.sizing(), read_targets(spec), corner_tables[::-1], coefficients=coefficients,
                           **CANDIDATE)

    assert block == sized_block


# SETTLING, BUDGET AND MIRROR

def test_candidate_that_needs_a_second_pass_does_not_settle_in_one(monkeypatch, spec, corner_tables, coefficients,
                                                                   sized_block):
    arguments = (spec, spec.sizing(), read_targets(spec), corner_tables)
    monkeypatch.setattr(gemsize.sizing, "SETTLE_PASSES", 1)

    with pytest.raises(NoDesign, match=r"^the tail, switch and load did not settle in 1 passes$"):
        size_candidate(*arguments, coefficients=coefficients, **CANDIDATE)

    monkeypatch.undo()
    assert size_candidate(*arguments, coefficients=coefficients, **CANDIDATE) == sized_block


def test_highest_corner_spends_the_budget_less_the_iref_rounding(spec, corner_tables, sized_block):
    budget = read_targets(spec).supply_a * (1 - spec.sizing().current_margin)
    supplies = []
    for tables in corner_tables:
        tail = solve_bias(sized_block, tables).i_tail_a
        supplies.append((sized_block.iref_a + UNITS * tail, tail))
    highest, tail = max(supplies)
    rounding = IREF_STEP_A * (1 + UNITS * tail / sized_block.iref_a)

    assert sized_block.iref_a / IREF_STEP_A == pytest.approx(round(sized_block.iref_a / IREF_STEP_A), rel=0, abs=1e-6)
    assert highest <= budget
    assert highest >= budget * (1 - BUDGET_TOLERANCE) - rounding


def test_iref_range_that_cannot_hold_the_solved_iref_gives_no_design(repo, cases, tmp_path, corner_tables,
                                                                    coefficients):
    limits = (repo / "signoff" / "vga.limits.toml").read_text()
    narrow = spec_copy(cases, tmp_path, limits, [("iref_ua = [10, 65]", "iref_ua = [1, 2]")])
    assert narrow.sizing().iref_range_a == pytest.approx((1e-6, 2e-6), rel=1e-12)

    with pytest.raises(NoDesign, match=r"^no whole MREF keeps IREF inside 1 to 2 uA$"):
        size_candidate(narrow, narrow.sizing(), read_targets(narrow), corner_tables, coefficients=coefficients,
                       **CANDIDATE)


@pytest.mark.parametrize("iref_ua, reserve, bound", [("[10, 65]", "0.25", "range"), ("[1, 65]", "0.5", "goal")])
def test_mref_is_the_fewest_fingers_that_hold_the_spread_goal(repo, cases, tmp_path, corner_tables, coefficients,
                                                              iref_ua, reserve, bound):
    # With IREF down to 1 uA and a quarter of the row kept, one finger holds the goal on the small
    # tables, so the goal's case keeps half of the row, which takes three.
    limits = (repo / "signoff" / "vga.limits.toml").read_text()
    spec = spec_copy(cases, tmp_path, limits, [("iref_ua = [10, 65]", f"iref_ua = {iref_ua}"),
                                               ("spread_reserve = 0.25", f"spread_reserve = {reserve}")])
    targets, design = read_targets(spec), spec.sizing()
    pelgrom, resistor = coefficients
    block = size_candidate(spec, design, targets, corner_tables, coefficients=coefficients, **CANDIDATE)
    ref = block.ref
    goal = 10 ** (targets.gain_spread_db * (1 - design.spread_margin) / 20) - 1

    def squared_spread(tables, bias, shares, fingers):
        # MREF's share with the other groups held, as the sizer weighs a finger count
        others = sum((10 ** (value / 20) - 1) ** 2 for group, value in shares["spread_terms_db"].items()
                     if group != "mref")
        mos = MosSize(ref.model, round(fingers * spec.finger_um, 6), ref.l_um, fingers)
        point = {"vgs_v": bias.vgs_ref_v, "vds_v": bias.vgs_ref_v}
        reach = shares["current_sensitivity"] * shares["tail_follow"]
        return (reach * current_sigma(mos, tables, point, pelgrom)) ** 2 + others

    spread_tables = [tables for tables in corner_tables if tables.corner.name in targets.row_corners["gain_spread"]]
    assert spread_tables
    fewer_leaves_range = block.iref_a * (ref.ng - 1) / ref.ng < design.iref_range_a[0]
    for tables in spread_tables:
        bias = solve_bias(block, tables)
        shares = mismatch(block, tables, bias, pelgrom, resistor)
        fewer_breaks_goal = squared_spread(tables, bias, shares, ref.ng - 1) > goal ** 2

        assert shares["gain_spread_db"] <= targets.gain_spread_db * (1 - design.spread_margin)
        assert squared_spread(tables, bias, shares, ref.ng) <= goal ** 2
        assert (fewer_leaves_range, fewer_breaks_goal) == (bound == "range", bound == "goal")


def test_mref_chosen_at_the_top_of_the_iref_range_keeps_iref_inside_it(repo, cases, tmp_path, coefficients,
                                                                     table_cases):
    # At 2.928 mA, MREF starts at 12 fingers and 260 uA. Three fingers would take IREF above 65 uA
    # once the freed current is spread over the units, so MREF ends at two with IREF at 47.1 uA.
    limits = (repo / "signoff" / "vga.limits.toml").read_text()
    assert limits.count("max = 4.0\n") == 1
    tight = spec_copy(cases, tmp_path, limits.replace("max = 4.0\n", "max = 2.928\n"))
    low, high = tight.sizing().iref_range_a

    block = size_candidate(tight, tight.sizing(), read_targets(tight), load_corner_tables(tight, table_cases),
                           coefficients=coefficients, pair_l_um=0.13, pair_fingers=2, load_w_um=1.0, tail_l_um=0.5)

    assert low <= block.iref_a <= high


# STRETCH ROWS AND LAYOUT BUDGET

def test_crossed_corners_without_tables_give_the_error_text(spec, table_cases, sized_block):
    crossed = crossed_predictions(spec, table_cases, sized_block, read_targets(spec))

    assert list(crossed) == ["gain_max_rspread", "bandwidth_rspread"]
    for row in crossed.values():
        assert list(row) == list(CROSSED)
        for corner, value in row.items():
            assert re.match(rf"^table {corner}/sg13_lv_nmos not found at .*{corner}/sg13_lv_nmos\.npz "
                            r"\(run gemsize tables\)$", value)
    lines = stretch_table(spec, crossed).splitlines()[1:]
    assert len(lines) == 4
    assert all(re.match(r"^\w+_rspread +(ss_hot_rlow|ff_cold_rhigh) +not predicted: table ", line) for line in lines)


def test_crossed_corners_of_the_full_tables_are_predicted(repo, spec, sized_block):
    tables = repo / "build" / "tables"
    assert (tables / "built").is_file(), f"{tables} is not built: run make tables first"
    targets = read_targets(spec)

    crossed = crossed_predictions(spec, tables, sized_block, targets)

    for corner in CROSSED:
        prediction = predict_corner(sized_block, load_corner_tables(spec, tables, [corner])[0], targets.op1db_v)
        assert crossed["gain_max_rspread"][corner] == pytest.approx(prediction["gain_db"], rel=1e-12)
        assert crossed["bandwidth_rspread"][corner] == pytest.approx(prediction["bw_hz"] * 1e-9, rel=1e-12)
        assert math.isfinite(crossed["gain_max_rspread"][corner]) and crossed["gain_max_rspread"][corner] > 0
        assert math.isfinite(crossed["bandwidth_rspread"][corner]) and crossed["bandwidth_rspread"][corner] > 0
    assert "not predicted" not in stretch_table(spec, crossed)


def budget_prediction(r_out_ohm, bare_f):
    # 50 fF of wiring on top of the bare output
    terms = {"on_drains": bare_f / 2, "cload": bare_f / 2, "wiring": 50e-15}
    return {"r_out_ohm": r_out_ohm, "cout_f": bare_f + 50e-15, "cout_terms_f": terms}


@pytest.mark.parametrize("order", [1, -1])
def test_layout_budget_by_hand(order):
    # tt: 1 kohm and 400 fF bare. ss_hot: 500 ohm and exactly the 318.31 fF that reaches 1 GHz.
    at_row_f = 1 / (2 * math.pi * 500 * 1e9)
    predictions = [("tt", budget_prediction(1000.0, 400e-15)), ("ss_hot", budget_prediction(500.0, at_row_f)),
                   ("ff_cold", budget_prediction(100.0, 400e-15))]
    candidate = {"predictions": dict(predictions[::order])}

    budget = layout_budget(candidate, SimpleNamespace(bw_hz=1e9))

    assert list(budget) == ["tt", "ss_hot"]
    tt, ss_hot = budget["tt"], budget["ss_hot"]
    assert tt["bare_cout_f"] == pytest.approx(400e-15, rel=1e-12)
    assert tt["bare_bw_hz"] == pytest.approx(397.887e6, rel=1e-6)
    assert tt["loss_per_step"] == pytest.approx(10 / 410, rel=1e-12)
    assert tt["wiring_room_f"] == pytest.approx(159.155e-15 - 400e-15, rel=1e-5)
    assert ss_hot["bare_cout_f"] == pytest.approx(318.310e-15, rel=1e-6)
    assert ss_hot["bare_bw_hz"] == pytest.approx(1e9, rel=1e-12)
    assert ss_hot["loss_per_step"] == pytest.approx(10 / 328.310, rel=1e-6)
    assert ss_hot["wiring_room_f"] == pytest.approx(0.0, abs=1e-27)


def test_layout_budget_skips_a_corner_that_was_not_predicted():
    budget = layout_budget({"predictions": {"tt": budget_prediction(1000.0, 100e-15)}}, SimpleNamespace(bw_hz=1e9))

    assert list(budget) == ["tt"]
    assert budget["tt"]["wiring_room_f"] == pytest.approx(59.155e-15, rel=1e-5)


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
