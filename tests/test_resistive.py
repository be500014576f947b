import re
from pathlib import Path

import numpy as np
import pytest

from gemsize import resistive as resistive_module
from gemsize.agree import bench_deck
from gemsize.bench_runs import Run
from gemsize.cli import main
from gemsize.post import codes_figures
from gemsize.resistive import LIMITS, figure_table, jobs_of, misses
from gemsize.spec import Row
from gemsize.spice import run_deck
from gemsize.table_files import open_raw

CASES = Path(__file__).parent / "cases" / "netlists"
BINDING = ("tt", "ss_hot", "ff_cold")


def rows_of(spec):
    return {limit.row: spec.row(limit.row, limit.figure) for limit in LIMITS}


def rc_runs(corner="tt", gain=12.5, idd=3.9, bw=1.05):
    return {("rc", corner, "ac"): Run(None, {"gain_max_db": gain, "bw_ghz": bw}, 1.0),
            ("rc", corner, "rails"): Run(None, {"idd_ma": idd}, 1.0)}


# ROWS

@pytest.mark.parametrize("figures, found", [
    ({"gain": 11.999}, [("gain_max", "tt", "11.999 dB")]),
    ({"gain": 12.001}, []),
    ({"bw": 0.9999}, [("bandwidth", "tt", "0.9999 GHz")]),
    ({"bw": 1.0001}, []),
    ({"idd": 4.0001}, [("supply_current", "tt", "4.0001 mA")]),
    ({"idd": 3.9999}, []),
    ({"gain": 11.5, "idd": 4.1, "bw": 0.9}, [("gain_max", "tt", "11.500 dB"), ("supply_current", "tt", "4.1000 mA"),
                                            ("bandwidth", "tt", "0.9000 GHz")]),
])
def test_each_row_is_missed_just_past_its_limit(vga_spec, figures, found):
    assert misses(rc_runs(**figures), (vga_spec.corner("tt"),), rows_of(vga_spec)) == found


def test_supply_current_row_reads_codes_and_is_judged_on_the_rails_deck(vga_spec):
    (limit,) = [limit for limit in LIMITS if limit.row == "supply_current"]

    assert (vga_spec.row("supply_current", "codes.idd_ma").max, limit.bench, limit.name) == (4.0, "rails", "idd_ma")


def test_corner_that_a_row_does_not_name_is_not_judged(vga_spec):
    rows = rows_of(vga_spec) | {"gain_max": Row("gain_max", "ac.gain_max_db", 12, None, False, ("tt",), {})}

    found = misses(rc_runs("ss_hot", gain=11.0), (vga_spec.corner("ss_hot"),), rows)

    assert found == []


@pytest.mark.parametrize("merged, rc", [(12.7, 11.6), (11.6, 12.7)])
def test_table_puts_each_netlist_in_its_column(vga_spec, merged, rc):
    runs = {(netlist, "tt", bench): Run(None, values, 1.0)
            for netlist, gain in (("merged", merged), ("rc", rc))
            for bench, values in (("ac", {"gain_max_db": gain, "bw_ghz": gain / 10}), ("rails", {"idd_ma": gain / 3}))}

    lines = figure_table(runs, (vga_spec.corner("tt"),)).splitlines()

    assert lines[0].split() == ["corner", "gain_max_db", "merged", "gain_max_db", "rc", "idd_ma", "merged", "idd_ma",
                                "rc", "bw_ghz", "merged", "bw_ghz", "rc"]
    assert lines[2].split() == ["tt", f"{merged:.3f}", f"{rc:.3f}", f"{merged / 3:.4f}", f"{rc / 3:.4f}",
                                f"{merged / 10:.4f}", f"{rc / 10:.4f}"]


def test_rails_of_the_rc_netlist_go_where_gemsize_drops_reads_them(vga_spec, tmp_path):
    corners = tuple(vga_spec.corner(name) for name in BINDING)
    paths = {"rc": CASES / "rc.spice", "merged": CASES / "merged.spice"}

    jobs = jobs_of(corners, paths, tmp_path)

    folders = {(job.netlist, job.corner.name, job.bench): job.folder for job in jobs}
    assert len(jobs) == len(set(folders.values())) == 12
    assert folders[("rc", "ss_hot", "rails")] == tmp_path / "ss_hot" / "rails"
    assert folders[("merged", "ss_hot", "rails")] == tmp_path / "merged" / "ss_hot" / "rails"
    assert [(job.netlist, job.bench) for job in jobs[:3]] == [("rc", "ac")] * 3
    assert all(job.path == paths[job.netlist] for job in jobs)


# COMMAND

def fake_runs(calls, figures):
    """Return a stand-in for run_jobs that gives each netlist and bench the same figures at every corner."""
    def run_jobs(kit, jobs, benches, cload_f, interface, workers=None):
        calls.append({"jobs": jobs, "benches": benches, "cload_f": cload_f, "interface": interface})
        return {(job.netlist, job.corner.name, job.bench): Run(job, figures[job.netlist][job.bench], 2.0)
                for job in jobs}

    return run_jobs


MET = {"ac": {"gain_max_db": 12.5, "bw_ghz": 1.05}, "rails": {"idd_ma": 3.9}}
GAIN_MISSED = {"ac": {"gain_max_db": 11.6, "bw_ghz": 1.05}, "rails": {"idd_ma": 3.9}}


def command(tmp_path, pending_text="", corners="tt", netlist=CASES / "rc.spice", merged=CASES / "merged.spice"):
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    arguments = ["rc", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--netlist", str(netlist),
                 "--merged", str(merged), "--runs", str(tmp_path / "runs"), "--pending", str(pending)]
    return main(arguments + (["--corners", corners] if corners else []))


@pytest.mark.parametrize("pending_text, status, last", [
    ("", 1, "rc: miss gain_max tt 11.600 dB"),
    ("gemsize:rc:gain_max:tt  11.6 dB on the RC netlist\n", 0, "rc: open"),
    ("gemsize:rc:gain_max:ss_hot  not run here\n", 1, "rc: miss gain_max tt 11.600 dB"),
])
def test_command_fails_on_an_unlisted_miss(monkeypatch, repo, tmp_path, capsys, pending_text, status, last):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(resistive_module, "run_jobs", fake_runs([], {"rc": GAIN_MISSED, "merged": MET}))

    assert command(tmp_path, pending_text) == status
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == last
    assert not any(line.startswith("rc: miss") for line in out[:-1])


def test_command_passes_and_says_how_the_current_is_judged(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)
    calls = []
    monkeypatch.setattr(resistive_module, "run_jobs", fake_runs(calls, {"rc": MET, "merged": GAIN_MISSED}))

    assert command(tmp_path, corners="") == 0

    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "rc: pass"
    assert ("rc: supply_current (codes.idd_ma, max 4 mA) is judged on the RC netlist at tt, ss_hot, ff_cold, with "
            "the rails deck's idd_ma at code 31 in place of the codes bench") in out
    assert "runs on the rc netlist: 12 s in all" in out
    (call,) = calls
    assert {job.corner.name for job in call["jobs"]} == set(BINDING)
    assert call["interface"] == {"vincm": 0.9, "iref": 65e-6}
    assert call["cload_f"] == pytest.approx(300e-15, rel=1e-12)


def test_stale_pending_row_fails(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(resistive_module, "run_jobs", fake_runs([], {"rc": MET, "merged": MET}))

    assert command(tmp_path, "gemsize:rc:bandwidth:tt  0.94 GHz\n") == 1
    assert capsys.readouterr().out.splitlines()[-1] == ("rc: stale pending row gemsize:rc:bandwidth:tt: nothing misses "
                                                        "there, remove it")


def test_rails_alone_runs_no_ac_and_leaves_the_ac_rows_unjudged(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)
    calls = []
    monkeypatch.setattr(resistive_module, "run_jobs", fake_runs(calls, {"rc": MET, "merged": MET}))
    pending = "gemsize:rc:gain_max:tt  11.6 dB on the RC netlist\n"

    assert main(["rc", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--netlist",
                 str(CASES / "rc.spice"), "--merged", str(CASES / "merged.spice"), "--runs", str(tmp_path / "runs"),
                 "--pending", str(write_pending(tmp_path, pending)), "--corners", "tt", "--only", "rails"]) == 0

    (call,) = calls
    assert {job.bench for job in call["jobs"]} == {"rails"}
    out = capsys.readouterr().out.splitlines()
    assert not any("gain_max_db" in line or "stale" in line for line in out)
    assert "rc: pending row gemsize:rc:gain_max:tt not judged: its bench was not run" in out


def test_rails_alone_still_judges_the_current(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(resistive_module, "run_jobs", fake_runs([], {"rc": {"rails": {"idd_ma": 4.1}},
                                                                     "merged": MET}))

    assert main(["rc", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--netlist",
                 str(CASES / "rc.spice"), "--merged", str(CASES / "merged.spice"), "--runs", str(tmp_path / "runs"),
                 "--pending", str(write_pending(tmp_path, "")), "--corners", "tt", "--only", "rails"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rc: miss supply_current tt 4.1000 mA"


def test_only_an_unknown_bench_exits_2(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)
    assert main(["rc", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--netlist",
                 str(CASES / "rc.spice"), "--merged", str(CASES / "merged.spice"), "--runs", str(tmp_path / "runs"),
                 "--pending", str(write_pending(tmp_path, "")), "--only", "codes"]) == 2
    assert re.search(r"rc: error: --only codes: must be one of rails, ac", capsys.readouterr().err)


def write_pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("options, message", [
    ({"netlist": CASES / "absent.spice"}, r"rc: error: extracted netlist .*absent\.spice not found"),
    ({"netlist": CASES / "garbled.spice"}, r"rc: error: .*garbled\.spice line 10: w 'three' is not a SPICE number"),
    ({"merged": CASES / "garbled.spice"}, r"rc: error: .*garbled\.spice line 10: w 'three'"),
    ({"netlist": CASES / "fingers.spice"}, r"rc: error: netlist .*fingers\.spice holds no resistor under"),
    ({"merged": CASES / "rc.spice"}, r"rc: error: --merged .*rc\.spice is the file of --netlist too"),
    ({"pending_text": "gemsize:rc:noise:tt\n"}, r"rc: error: .*pending line 1: row gemsize:rc:noise:tt names no"),
    ({"corners": "tt,nocorner"}, r"rc: error: limits file .* has no corner 'nocorner'"),
])
def test_command_that_cannot_run_exits_2_before_any_run(monkeypatch, repo, tmp_path, capsys, options, message):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(resistive_module, "run_jobs", lambda *args: pytest.fail("ran"))

    assert command(tmp_path, **options) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert re.match(message, captured.err)
    assert not (tmp_path / "runs").exists()


def test_missing_pending_file_exits_2(monkeypatch, repo, tmp_path, capsys):
    monkeypatch.chdir(repo)

    status = main(["rc", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--netlist",
                   str(CASES / "rc.spice"), "--merged", str(CASES / "merged.spice"), "--runs", str(tmp_path / "runs"),
                   "--pending", str(tmp_path / "pending")])

    assert status == 2
    assert capsys.readouterr().err == f"rc: error: pending file {tmp_path / 'pending'} not found\n"


# NGSPICE

def test_stand_ins_run_in_ngspice(repo, kit, vga_spec, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(repo)

    # One unit gains about 6.5 dB with a bandwidth of 60 MHz, under both rows.
    status = command(tmp_path, "gemsize:rc:gain_max:tt  stand-in\ngemsize:rc:bandwidth:tt  stand-in\n")

    out = capsys.readouterr().out.splitlines()
    assert status == 0 and out[-1] == "rc: open"
    rails = tmp_path / "runs" / "tt" / "rails"
    assert (rails / "rails.raw").is_file()
    assert (tmp_path / "runs" / "merged" / "tt" / "rails" / "rails.raw").is_file()
    row = next(line for line in out if line.startswith("tt "))
    idd_ma = float(row.split()[4])

    # The printed current (to 0.1 uA) is VDD's, read again from the raw file, and the codes bench on the
    # same netlist gives it at code 31 from its own operating points.
    raw = open_raw(rails / "rails.raw")
    assert -1000 * np.real(raw.get_trace("i(vdd)").get_wave()[0]) == pytest.approx(idd_ma, abs=5e-5)
    deck = bench_deck(kit, vga_spec.corner("tt"), (repo / "benches" / "codes.sp").read_text(), CASES / "rc.spice",
                      vga_spec.cload_f, {"vincm": 0.9, "iref": 65e-6})
    codes = run_deck(kit, deck, tmp_path / "codes", "run", outputs=("codes.txt",))
    currents = [value for name, value in codes_figures(codes) if name == "idd_ma"]
    assert currents[31] == pytest.approx(idd_ma, abs=5e-5)


def test_only_the_rc_runs_take_the_klu_solver(vga_spec, tmp_path):
    paths = {"rc": tmp_path / "rc.spice", "merged": tmp_path / "merged.spice"}
    jobs = jobs_of(vga_spec.binding_corners, paths, tmp_path)
    assert {job.options for job in jobs if job.netlist == "rc"} == {(".option klu",)}
    assert {job.options for job in jobs if job.netlist == "merged"} == {()}
