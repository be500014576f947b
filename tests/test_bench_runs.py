from pathlib import Path

import pytest

from gemsize import bench_runs
from gemsize.bench_runs import (BenchRunError, Job, Run, Verdict, distinct, judge, rails_figures, read_netlist,
                                read_pending, run_job, run_jobs, time_table, verdict_lines)

CASES = Path(__file__).parent / "cases" / "netlists"
PREFIX = "gemsize:rc:"
ROWS = ("gain_max", "supply_current", "bandwidth")


def corners_of(spec, names=("tt", "ss_hot", "ff_cold")):
    return tuple(spec.corner(name) for name in names)


# SUPPLY CURRENT OF THE RAILS DECK

@pytest.mark.parametrize("log, value", [
    ("Circuit: vga testbench\nidd_ma = 3.931484e+00\n", 3.931484),
    ("  idd_ma  =  -1.5e-03  \n", -1.5e-3),
])
def test_supply_current_is_read_from_the_log(tmp_path, log, value):
    (tmp_path / "run.log").write_text(log)

    assert rails_figures(tmp_path) == {"idd_ma": pytest.approx(value, rel=1e-12)}


@pytest.mark.parametrize("files, message", [
    ({"run.log": "op done\n"}, r"0 lines `idd_ma = VALUE` in run.log and run.out, expected one"),
    ({}, r"0 lines `idd_ma = VALUE`"),
    ({"run.log": "idd_ma = 3.9\n", "run.out": "idd_ma = 3.9\n"}, r"2 lines `idd_ma = VALUE`"),
    ({"run.log": "idd_ma = 3.9\nidd_ma = 4.0\n"}, r"2 lines `idd_ma = VALUE`"),
    ({"run.log": "idd_ma = three\n"}, r"run.log: idd_ma 'three' is not a number"),
    ({"run.out": "idd_ma = nan\n"}, r"run.out: idd_ma 'nan' is not a number"),
])
def test_missing_or_garbled_supply_current_fails(tmp_path, files, message):
    for name, text in files.items():
        (tmp_path / name).write_text(text)

    with pytest.raises(BenchRunError, match=message):
        rails_figures(tmp_path)


# NETLISTS

@pytest.mark.parametrize("case, kind", [("rc.spice", "rc"), ("merged.spice", "merged"), ("fingers.spice", "fingers")])
def test_each_stand_in_is_of_its_kind(kit, case, kind):
    assert read_netlist(CASES / case, kit, kind).mos


@pytest.mark.parametrize("case, kind, message", [
    ("merged.spice", "rc", r"holds no resistor under 1e\+06 ohm, so it is no resistive extraction"),
    ("rc.spice", "merged", r"rc\.spice line 19: Rw0 of 25.5 ohm, where .* must be a capacitance-only netlist"),
    ("rc.spice", "fingers", r"Rw0 of 25.5 ohm"),
    ("fingers.spice", "merged", r"holds no MOS of more than one finger, so its fingers are not merged"),
    ("merged.spice", "fingers", r"X6 has ng 2, where Magic writes one instance per finger"),
    ("absent.spice", "merged", r"extracted netlist .*absent\.spice not found"),
    ("garbled.spice", "fingers", r"garbled\.spice line 10: w 'three' is not a SPICE number"),
])
def test_netlist_of_another_kind_or_unreadable_fails(kit, case, kind, message):
    with pytest.raises(BenchRunError, match=message):
        read_netlist(CASES / case, kit, kind)


def test_one_file_given_twice_fails(tmp_path):
    with pytest.raises(BenchRunError, match=r"--merged .*rc\.spice is the file of --netlist too"):
        distinct({"--netlist": CASES / "rc.spice", "--merged": CASES / ".." / "netlists" / "rc.spice"})


# RUNS

def test_wall_time_is_taken_around_ngspice_alone(kit, vga_spec, repo, tmp_path, monkeypatch):
    clock = iter([100.0, 102.5])
    monkeypatch.setattr(bench_runs.time, "monotonic", lambda: next(clock))

    def run_deck(kit, deck, folder, name, outputs):
        Path(folder).mkdir(parents=True)
        (Path(folder) / "run.log").write_text("idd_ma = 3.5\n")

    monkeypatch.setattr(bench_runs, "run_deck", run_deck)
    job = Job("rc", vga_spec.corner("tt"), "rails", CASES / "rc.spice", tmp_path / "tt" / "rails")

    run = run_job(kit, job, (repo / "benches" / "ac.sp").read_text(), 300e-15, {"vincm": 0.85, "iref": 18.6e-6})

    assert run.seconds == pytest.approx(2.5, rel=1e-12)
    assert run.figures == {"idd_ma": 3.5}


def test_missing_bench_fails_before_any_run(kit, vga_spec, tmp_path, monkeypatch):
    monkeypatch.setattr(bench_runs, "run_job", lambda *args: pytest.fail("ran"))
    job = Job("rc", vga_spec.corner("tt"), "rails", CASES / "rc.spice", tmp_path / "run")

    with pytest.raises(BenchRunError, match=r"bench .*rails\.sp not found"):
        run_jobs(kit, [job], tmp_path, 300e-15, {})


def test_time_table_prints_each_run_and_each_netlist_in_all(vga_spec):
    corners = corners_of(vga_spec, ("tt", "ss_hot"))
    seconds = {("merged", "tt", "ac"): 10.0, ("merged", "ss_hot", "ac"): 12.25,
               ("rc", "tt", "ac"): 181.0, ("rc", "ss_hot", "ac"): 213.5}
    runs = {key: Run(None, {}, value) for key, value in seconds.items()}

    lines = time_table(runs, corners, [("merged", "ac"), ("rc", "ac")]).splitlines()

    assert [line.split() for line in lines[2:4]] == [["tt", "10.0", "181.0"], ["ss_hot", "12.2", "213.5"]]
    assert lines[4:] == ["runs on the merged netlist: 22 s in all", "runs on the rc netlist: 394 s in all"]


# PENDING ROWS

def test_pending_rows_are_read_under_the_prefix(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# RESISTIVE RUNS\n"
                       "gemsize:rc:gain_max:tt        11.62 dB on the RC netlist\n"
                       "gemsize:compare:bw_ghz:tt     another tool's row\n"
                       "vga:spec:bandwidth            signoff's row\n")

    assert read_pending(pending, PREFIX, ROWS) == {("gain_max", "tt")}


@pytest.mark.parametrize("line", ["gemsize:rc:gain:tt reason", "gemsize:rc:gain_max reason",
                                  "gemsize:rc:gain_max:tt:old reason", "gemsize:rc: reason"])
def test_garbled_pending_row_fails(tmp_path, line):
    pending = tmp_path / "pending"
    pending.write_text(line + "\n")

    with pytest.raises(BenchRunError, match=r"pending line 1: row gemsize:rc:\S* names no NAME:CORNER"):
        read_pending(pending, PREFIX, ROWS)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(BenchRunError, match=r"pending file .*pending not found"):
        read_pending(tmp_path / "pending", PREFIX, ROWS)


def test_misses_are_sorted_into_listed_unlisted_and_stale(vga_spec):
    missed = [("gain_max", "tt", "11.620 dB"), ("bandwidth", "ss_hot", "0.9060 GHz")]
    listed = {("gain_max", "tt"), ("bandwidth", "tt"), ("supply_current", "ss_hot_rlow")}

    verdict = judge(missed, listed, corners_of(vga_spec), PREFIX)

    assert verdict.listed == [("gain_max", "tt", "11.620 dB")]
    assert verdict.misses == [("bandwidth", "ss_hot", "0.9060 GHz")]
    assert verdict.stale == ["gemsize:rc:bandwidth:tt"]
    assert verdict.unjudged == ["gemsize:rc:supply_current:ss_hot_rlow"]
    assert verdict.status == 1


@pytest.mark.parametrize("verdict, lines, status", [
    (Verdict(), ["rc: pass"], 0),
    (Verdict(listed=[("gain_max", "tt", "11.620 dB")]),
     ["rc: listed gain_max tt 11.620 dB, open in signoff/pending", "rc: open"], 0),
    (Verdict(misses=[("gain_max", "tt", "11.620 dB")]), ["rc: miss gain_max tt 11.620 dB"], 1),
    (Verdict(stale=["gemsize:rc:gain_max:tt"]),
     ["rc: stale pending row gemsize:rc:gain_max:tt: nothing misses there, remove it"], 1),
    (Verdict(unjudged=["gemsize:rc:gain_max:ss_hot"]),
     ["rc: pending row gemsize:rc:gain_max:ss_hot not judged: its corner was not run", "rc: pass"], 0),
])
def test_verdict_lines_and_status(verdict, lines, status):
    assert verdict_lines("rc", verdict, "signoff/pending") == lines
    assert verdict.status == status


def test_miss_without_figure_has_no_trailing_space():
    verdict = Verdict(misses=[("bw_ghz", "tt", "")], listed=[("idd_ma", "ss_hot", "")])

    assert verdict_lines("compare", verdict, "signoff/pending") == [
        "compare: listed idd_ma ss_hot, open in signoff/pending", "compare: miss bw_ghz tt"]


# SETTING

def test_setting_runs_the_binding_corners_unless_named(monkeypatch, repo, vga_spec):
    monkeypatch.chdir(repo)
    corners, design, kit = bench_runs.run_setting(vga_spec, repo / "tests" / "cases" / "sizing" / "first_cut.json")
    assert [corner.name for corner in corners] == [corner.name for corner in vga_spec.binding_corners]
    assert design.iref_a == pytest.approx(65e-6, rel=1e-9)
    assert kit.name == "ihp-sg13g2"
    named, _, _ = bench_runs.run_setting(vga_spec, repo / "tests" / "cases" / "sizing" / "first_cut.json", ("ss_hot",))
    assert [corner.name for corner in named] == ["ss_hot"]


def test_setting_refuses_a_sizing_of_another_spec(monkeypatch, repo, spec_cases):
    from gemsize.spec import read_spec

    monkeypatch.chdir(repo)
    other = read_spec(spec_cases / "basic.toml")
    with pytest.raises(BenchRunError, match=r"first_cut\.json was made from specs/vga\.toml, not from .*basic\.toml$"):
        bench_runs.run_setting(other, repo / "tests" / "cases" / "sizing" / "first_cut.json")


# OPTIONS

def test_options_follow_the_title_line():
    deck = "vga testbench: title\n.param vdd=1.2\n.end\n"
    assert bench_runs.with_options(deck, (".option klu",)) == "vga testbench: title\n.option klu\n.param vdd=1.2\n.end\n"
    assert bench_runs.with_options(deck, ()) == deck


def test_rows_of_a_figure_not_run_are_neither_stale_nor_judged(vga_spec):
    listed = {("gain_max", "tt"), ("supply_current", "tt")}
    verdict = judge([], listed, vga_spec.binding_corners, "gemsize:rc:", judged={"supply_current"})
    assert verdict.unrun == ["gemsize:rc:gain_max:tt"]
    assert verdict.stale == ["gemsize:rc:supply_current:tt"]
    assert verdict.status == 1
