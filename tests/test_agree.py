import dataclasses
import json

import pytest

from gemsize import agree as agree_module
from gemsize.agree import Agreement, AgreeError, bench_deck, block_of, compare, judge, read_pending
from gemsize.cli import main
from gemsize.sizing_file import read_sizing

SIMULATED = {"gain": 4.0, "bandwidth": 1.0, "current": 3.8, "noise": 1.5, "compression": 990.0}
INTERFACE = {"vincm": 0.9, "iref": 65e-6}


def verdicts(predicted):
    return {row["figure"]: row["verdict"] for row in compare(predicted, SIMULATED)}


# TOLERANCES

@pytest.mark.parametrize("ratio, verdict", [
    (1.1499, "ok"), (1.1501, "miss"), (0.8501, "ok"), (0.8499, "miss"),
])
def test_gain_is_held_within_15_percent_either_way(ratio, verdict):
    predicted = dict(SIMULATED, gain=SIMULATED["gain"] * ratio)

    assert verdicts(predicted) == {"gain": verdict, "bandwidth": "ok", "current": "printed", "noise": "printed",
                                   "compression": "ok"}


@pytest.mark.parametrize("ratio, verdict", [
    (1.0999, "ok"), (1.1001, "miss"), (0.9001, "ok"), (0.8999, "miss"),
])
def test_compression_is_held_within_10_percent_either_way(ratio, verdict):
    predicted = dict(SIMULATED, compression=SIMULATED["compression"] * ratio)

    assert verdicts(predicted)["compression"] == verdict
    assert verdicts(predicted)["gain"] == "ok"


@pytest.mark.parametrize("ratio, verdict", [
    (1.1999, "ok"), (1.2001, "miss"), (0.8001, "ok"), (0.7999, "miss"),
])
def test_bandwidth_is_held_within_20_percent_either_way(ratio, verdict):
    predicted = dict(SIMULATED, bandwidth=SIMULATED["bandwidth"] * ratio)

    assert verdicts(predicted)["bandwidth"] == verdict
    assert verdicts(predicted)["gain"] == "ok"


def test_error_is_taken_against_the_simulation():
    rows = {row["figure"]: row for row in compare(dict(SIMULATED, gain=5.0), SIMULATED)}

    assert rows["gain"]["error"] == pytest.approx(0.25)
    assert rows["gain"]["row"] == "gain_max"


def test_current_and_noise_are_printed_however_far_off():
    predicted = dict(SIMULATED, current=2 * SIMULATED["current"], noise=SIMULATED["noise"] / 3)

    assert verdicts(predicted) == {"gain": "ok", "bandwidth": "ok", "current": "printed", "noise": "printed",
                                   "compression": "ok"}


@pytest.mark.parametrize("figure, value", [("gain", float("nan")), ("bandwidth", float("inf")),
                                           ("compression", float("nan"))])
def test_non_finite_prediction_fails(figure, value):
    with pytest.raises(AgreeError, match=figure):
        compare(dict(SIMULATED, **{figure: value}), SIMULATED)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_simulated_gain_that_is_not_positive_fails(value):
    with pytest.raises(AgreeError, match="gain"):
        compare(SIMULATED, dict(SIMULATED, gain=value))


def test_missing_simulated_figure_fails():
    with pytest.raises(AgreeError, match="no bw_ghz"):
        agree_module.simulated_figures({"gain_max_db": 12.0}, {"vn_in_nv": 1.5, "idd_ma": 3.8}, {"op1db_mvppd": 990.0})
    with pytest.raises(AgreeError, match="no op1db_mvppd"):
        agree_module.simulated_figures({"gain_max_db": 12.0, "bw_ghz": 1.0}, {"vn_in_nv": 1.5, "idd_ma": 3.8}, {})


def test_simulated_gain_is_linear():
    figures = agree_module.simulated_figures({"gain_max_db": 20.0, "bw_ghz": 1.0}, {"vn_in_nv": 1.5, "idd_ma": 3.8},
                                             {"op1db_mvppd": 990.0})

    assert figures["gain"] == pytest.approx(10.0)
    assert figures["compression"] == 990.0


def test_predicted_compression_is_in_millivolts():
    prediction = {"gain": 4.0, "bw_hz": 1e9, "supply_a": 3.8e-3, "noise_v": 1.5e-9, "op1db_v": 0.99}

    assert agree_module.predicted_figures(prediction)["compression"] == pytest.approx(990.0)


# LISTED MISSES

def results_with(misses):
    """Compared rows at two corners, with the (figure, corner) pairs of misses missed by 20 %."""
    results = {}
    for corner in ("tt", "ss_hot"):
        predicted = dict(SIMULATED)
        for figure, missed_corner in misses:
            if missed_corner == corner:
                predicted[figure] = 1.2 * SIMULATED[figure]
        results[corner] = compare(predicted, SIMULATED)
    return results


def test_listed_compression_miss_does_not_fail():
    agreement = judge(results_with([("compression", "ss_hot")]), {("op1db", "ss_hot")})

    assert (agreement.listed, agreement.unlisted, agreement.misses, agreement.stale) == ([("op1db", "ss_hot")], [], [], [])
    assert agreement.status == 0


def test_unlisted_compression_miss_fails_but_is_no_gated_miss():
    agreement = judge(results_with([("compression", "tt")]), {("op1db", "ss_hot")})

    assert agreement.unlisted == [("op1db", "tt")]
    assert agreement.misses == []
    assert agreement.stale == ["gemsize:agree:op1db:ss_hot"]
    assert agreement.status == 1


def test_gain_miss_is_never_listed():
    agreement = judge(results_with([("gain", "tt")]), {("op1db", "tt")})

    assert agreement.misses == [("gain_max", "tt")]
    assert agreement.stale == ["gemsize:agree:op1db:tt"]


def test_pending_rows_are_read_under_the_prefix(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# AGREEMENT\n"
                       "gemsize:agree:op1db:ss_hot   predicted 664 against 990 mVppd\n"
                       "gemsize:check_lookup:n_tt:id  another tool's row\n"
                       "vga:spec:op1db                the block's row\n")

    assert read_pending(pending) == {("op1db", "ss_hot")}


@pytest.mark.parametrize("line", ["gemsize:agree:gain_max:tt  gain may not be listed",
                                  "gemsize:agree:op1db  no corner",
                                  "gemsize:agree:  nothing"])
def test_garbled_pending_row_fails(tmp_path, line):
    pending = tmp_path / "pending"
    pending.write_text(line + "\n")

    with pytest.raises(AgreeError, match="line 1"):
        read_pending(pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(AgreeError, match="not found"):
        read_pending(tmp_path / "pending")


# DECK AND BLOCK

def test_bench_deck_keeps_the_title_first_and_adds_the_corner(kit, vga_spec, repo, tmp_path):
    corner = next(corner for corner in vga_spec.binding_corners if corner.name == "ss_hot")
    deck = bench_deck(kit, corner, (repo / "benches" / "ac.sp").read_text(), tmp_path / "vga.spice", 300e-15,
                      INTERFACE)

    lines = deck.splitlines()
    assert lines[0] == (repo / "benches" / "ac.sp").read_text().splitlines()[0]
    assert f".lib {kit.model_folder / 'cornerMOSlv.lib'} mos_ss" in lines
    assert f".lib {kit.model_folder / 'cornerRES.lib'} res_wcs" in lines
    assert ".temp 125" in lines
    assert ".param vdd=1.2" in lines
    assert ".param cload=3e-13" in lines
    assert f".include {(tmp_path / 'vga.spice').resolve()}" in lines
    assert [line for line in lines if line.startswith((".param vincm", ".param iref"))] == [
        ".param vincm=0.9", ".param iref=6.5e-05"]


@pytest.mark.parametrize("old, new, message", [
    (".param vincm=0.85\n", "", r"sets \.param vincm 0 times"),
    (".param iref=18.6u\n", ".param iref=18.6u\n.param iref=70u\n", r"sets \.param iref 2 times"),
])
def test_bench_without_exactly_one_interface_parameter_fails(kit, vga_spec, repo, tmp_path, old, new, message):
    text = (repo / "benches" / "noise.sp").read_text()
    assert old in text

    with pytest.raises(AgreeError, match=message):
        bench_deck(kit, vga_spec.binding_corners[0], text.replace(old, new), tmp_path / "vga.spice", 300e-15, INTERFACE)


@pytest.mark.parametrize("text", ["", ".param vincm=0.85\nVdd vdd 0 1.2\n"])
def test_bench_without_title_line_fails(kit, vga_spec, text, tmp_path):
    with pytest.raises(AgreeError, match="title line"):
        bench_deck(kit, vga_spec.binding_corners[0], text, tmp_path / "vga.spice", 300e-15, INTERFACE)


def test_block_has_no_wiring_and_the_spec_load(first_cut, vga_spec):
    block = block_of(read_sizing(first_cut), vga_spec)

    assert (block.wiring_f, block.coupling_f) == (0.0, 0.0)
    assert block.cload_f == pytest.approx(300e-15)
    assert block.pair.w_um == 6.5 and block.tail.model == "sg13_lv_nmos"


def test_unequal_pair_devices_fail(first_cut, vga_spec):
    design = read_sizing(first_cut)
    unit = dict(design.unit, MB2=dataclasses.replace(design.unit["MB2"], w_um=9.75, ng=3))

    with pytest.raises(AgreeError, match="pair devices"):
        block_of(dataclasses.replace(design, unit=unit), vga_spec)


def test_sizing_of_another_spec_fails(first_cut, vga_spec, repo, tmp_path):
    data = json.loads(first_cut.read_text())
    data["spec"] = "specs/other.toml"
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(data))

    with pytest.raises(AgreeError, match="specs/other.toml"):
        agree_module.agree(vga_spec, sizing, repo / "tests" / "cases" / "tables", repo / "benches", tmp_path / "runs",
                           repo / "signoff" / "pending")


# REAL RUN

def test_first_cut_agrees_with_ngspice_on_the_full_tables(vga_spec, first_cut, repo, tmp_path):
    # The first cut has VINCM 0.9 V and a mirror of 2 um fingers, unlike the sized block.
    tables = repo / "build" / "tables"
    assert (tables / "built").is_file(), f"{tables} is not built: run make tables first"
    report = []

    pending = tmp_path / "pending"
    pending.write_text("")

    agreement = agree_module.agree(vga_spec, first_cut, tables, repo / "benches", tmp_path / "runs", pending,
                                   report=report.append)

    assert agreement == Agreement()
    assert ".param vincm=0.9" in (tmp_path / "runs" / "tt" / "ac" / "run.sp").read_text().splitlines()
    rows = [line.split() for line in report[1].splitlines()[1:]]
    assert [(row[0], row[1]) for row in rows if row[-1] == "ok"] == [
        (corner, figure) for corner in ("tt", "ss_hot", "ff_cold") for figure in ("gain", "bandwidth", "compression")]


# COMMAND

def test_command_prints_each_miss_and_exits_1(monkeypatch, capsys, repo):
    monkeypatch.setattr(agree_module, "agree",
                        lambda *args, **kwargs: Agreement(misses=[("gain_max", "tt"), ("bandwidth", "ff_cold")]))

    status = main(["agree", str(repo / "specs" / "vga.toml")])

    out = capsys.readouterr().out.splitlines()
    assert status == 1
    assert out == ["agree: miss gain_max tt", "agree: miss bandwidth ff_cold"]


def test_command_passes_with_no_miss(monkeypatch, capsys, repo):
    monkeypatch.setattr(agree_module, "agree", lambda *args, **kwargs: Agreement())

    assert main(["agree", str(repo / "specs" / "vga.toml")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "agree: pass"


def test_command_with_a_listed_miss_is_open_and_never_says_miss(monkeypatch, capsys, repo):
    monkeypatch.setattr(agree_module, "agree", lambda *args, **kwargs: Agreement(listed=[("op1db", "ss_hot")]))

    status = main(["agree", str(repo / "specs" / "vga.toml")])

    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines() == ["agree: listed op1db ss_hot, open in signoff/pending", "agree: open"]
    assert "agree: miss" not in out


@pytest.mark.parametrize("agreement, line", [
    (Agreement(unlisted=[("op1db", "tt")]), "agree: unlisted op1db tt: outside its tolerance and not in signoff/pending"),
    (Agreement(stale=["gemsize:agree:op1db:tt"]),
     "agree: stale pending row gemsize:agree:op1db:tt: nothing misses there, remove it"),
])
def test_command_with_an_unlisted_miss_or_a_stale_row_exits_1_and_never_says_miss(monkeypatch, capsys, repo,
                                                                                    agreement, line):
    monkeypatch.setattr(agree_module, "agree", lambda *args, **kwargs: agreement)

    status = main(["agree", str(repo / "specs" / "vga.toml")])

    out = capsys.readouterr().out
    assert status == 1
    assert out.splitlines() == [line]
    assert "agree: miss" not in out


@pytest.mark.parametrize("failure", [AgreeError("no run"), KeyError("gain"), ZeroDivisionError("division by zero")])
def test_command_that_cannot_run_exits_2_and_never_says_miss(monkeypatch, capsys, repo, failure):
    def crash(*args, **kwargs):
        raise failure

    monkeypatch.setattr(agree_module, "agree", crash)

    status = main(["agree", str(repo / "specs" / "vga.toml")])

    captured = capsys.readouterr()
    assert status == 2
    assert captured.err.startswith("agree: error: ")
    assert "agree: miss" not in captured.out + captured.err


def test_missing_sizing_exits_2(capsys, repo, tmp_path):
    status = main(["agree", str(repo / "specs" / "vga.toml"), "--sizing", str(tmp_path / "none.json")])

    assert status == 2
    assert "not found" in capsys.readouterr().err
