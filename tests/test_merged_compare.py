import math
import re
from pathlib import Path

import numpy as np
import pytest

from gemsize import merged_compare as compare_module
from gemsize.bench_runs import Run, read_netlist
from gemsize.cli import main
from gemsize.merged import merge_fingers
from gemsize.merged_compare import TOLERANCES, CompareError, compare, fringe_copy, fringes, gate_fringe, jobs_of
from gemsize.postlayout import Mos, read_extracted
from gemsize.spice import run_deck
from gemsize.table_files import open_raw

CASES = Path(__file__).parent / "cases"
NETLISTS = CASES / "netlists"
BINDING = ("tt", "ss_hot", "ff_cold")

# cfrw = 2e-16 / ng farads for a 1 um wide channel, on a finger of 3.25 um less dwq's 10 nm
FINGER_F = 2e-16 * 3.24
PAIR = ("OUTP", "INP")


def device(ng, w_um):
    return Mos("X0", "outp", "inp", "sa", "vss", "sg13_lv_nmos", w_um * 1e-6, ng, 1.0)


def netlists(kit, merged=NETLISTS / "merged.spice", fingers=NETLISTS / "fingers.spice"):
    return read_netlist(merged, kit, "merged"), read_netlist(fingers, kit, "fingers")


def by_pair(found):
    return {(fringe.output, fringe.input): fringe for fringe in found}


# GATE FRINGE

@pytest.mark.parametrize("corner", BINDING)
def test_fringe_of_a_side_follows_the_card(kit, vga_spec, corner):
    model = gate_fringe(kit, vga_spec.corner(corner), "sg13_lv_nmos")

    assert model.cfrw.strip("' ") == "2e-16 / ng"
    assert model.side_f(device(1, 3.25)) == pytest.approx(FINGER_F, rel=1e-9)
    assert model.side_f(device(2, 6.5)) == pytest.approx(FINGER_F, rel=1e-9)
    assert model.side_f(device(4, 13.0)) == pytest.approx(FINGER_F, rel=1e-9)


def test_stand_ins_differ_by_one_finger_of_fringe_on_each_output_and_input(kit, vga_spec):
    found = by_pair(fringes(*netlists(kit), kit, vga_spec.corner("tt")))

    assert list(found) == [("OUTP", "INP"), ("OUTP", "INN"), ("OUTN", "INP"), ("OUTN", "INN")]
    for fringe in found.values():
        assert (fringe.merged_instances, fringe.finger_instances) == (1, 2)
        assert fringe.merged_f == pytest.approx(FINGER_F, rel=1e-9)
        assert fringe.fingers_f == pytest.approx(2 * FINGER_F, rel=1e-9)
        assert fringe.added_f == pytest.approx(FINGER_F, rel=1e-9)


@pytest.mark.parametrize("fingers, wide", [(("X6", "X7"), ("OUTN", "INP")), (("X10", "X11"), ("OUTP", "INP"))])
def test_each_output_and_input_gets_the_fringe_of_its_own_devices(kit, vga_spec, tmp_path, fingers, wide):
    # Two more fingers of one pair device make it a four-finger device: four lone fingers carry four
    # times FINGER_F and the ng = 4 instance one, so three go back on its output and input.
    lines = (NETLISTS / "fingers.spice").read_text().splitlines()
    extra = [line.replace(line.split()[0], line.split()[0] + "0", 1) for line in lines
             if line.split()[:1] and line.split()[0] in fingers]
    end = lines.index(".ends vga")
    (tmp_path / "fingers.spice").write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    merge_fingers(tmp_path / "fingers.spice", tmp_path / "merged.spice", kit)

    found = by_pair(fringes(*netlists(kit, tmp_path / "merged.spice", tmp_path / "fingers.spice"), kit,
                            vga_spec.corner("tt")))

    for pair, fringe in found.items():
        expected = 3 * FINGER_F if pair == wide else FINGER_F
        assert fringe.added_f == pytest.approx(expected, rel=1e-9), pair
    assert found[wide].finger_instances == 4


def test_netlists_of_different_layouts_fail(kit, vga_spec):
    with pytest.raises(CompareError, match="2 fingers from OUTN to INN in the merged netlist against 1 in the "
                                           "per-finger one, so they are not of one layout"):
        fringes(*netlists(kit, fingers=NETLISTS / "fewer_fingers.spice"), kit, vga_spec.corner("tt"))


# A pair device at tt as sized: gate at VINCM, source 0.28 V and drain 0.70 V above the grounded bulk.
ADMITTANCE_HZ = 100e6


def test_fringe_holds_against_a_drain_admittance_run(kit, vga_spec, tmp_path):
    corner = vga_spec.corner("tt")
    lines = (CASES / "fringe" / "drain.sp").read_text().splitlines()
    deck = "\n".join([lines[0], *kit.corner_header(corner), *lines[1:]]) + "\n"
    raw = open_raw(run_deck(kit, deck, tmp_path, "drain"))

    def capacitance(source):
        return float(np.imag(raw.get_trace(f"i({source})").get_wave()[0])) / (2 * math.pi * ADMITTANCE_HZ)

    model = gate_fringe(kit, corner, "sg13_lv_nmos")
    hand = 2 * model.side_f(device(1, 3.25)) - model.side_f(device(2, 6.5))

    # ngspice's source current flows out of the + node, so the drain takes the negative of its source's
    # current, and the gate's source takes j w Cgd from the driven drain. Besides the fringe, the two
    # writings differ by about 0.009 fF between drain and source (1.3 % of the step), so the drain
    # capacitance is held within 3 %. The gate sees the fringe alone.
    assert capacitance("vd2") - capacitance("vd1") == pytest.approx(hand, rel=0.03)
    assert capacitance("vg1") - capacitance("vg2") == pytest.approx(hand, rel=0.003)


# FRINGE COPY

def test_copy_adds_four_capacitors_before_ends(kit, vga_spec, tmp_path):
    merged, fingers = netlists(kit)
    found = fringes(merged, fingers, kit, vga_spec.corner("tt"))

    copy = fringe_copy(merged, found, tmp_path / "copy.spice")

    original = (NETLISTS / "merged.spice").read_text().splitlines()
    lines = copy.read_text().splitlines()
    assert lines[:-5] == original[:-1] and lines[-1] == original[-1] == ".ends vga"
    assert [line.split()[:3] for line in lines[-5:-1]] == [["Cfringe_outp_inp", "OUTP", "INP"],
                                                           ["Cfringe_outp_inn", "OUTP", "INN"],
                                                           ["Cfringe_outn_inp", "OUTN", "INP"],
                                                           ["Cfringe_outn_inn", "OUTN", "INN"]]
    added = read_extracted(copy, kit).capacitors[-4:]
    assert [capacitor.value for capacitor in added] == [pytest.approx(FINGER_F, rel=1e-5)] * 4


def test_copy_refuses_a_name_it_would_write_twice(kit, vga_spec, tmp_path):
    merged, fingers = netlists(kit)
    found = fringes(merged, fingers, kit, vga_spec.corner("tt"))
    twice = read_netlist(fringe_copy(merged, found, tmp_path / "copy.spice"), kit, "merged")

    with pytest.raises(CompareError, match=r"has an element Cfringe_outp_inp already"):
        fringe_copy(twice, found, tmp_path / "again.spice")


# TOLERANCES

TOLERANCE = {tolerance.name: tolerance for tolerance in TOLERANCES}


@pytest.mark.parametrize("name, values, verdict", [
    ("idd_ma", {"merged": 3.9339, "fingers": 3.9310}, "ok"),
    ("idd_ma", {"merged": 3.9341, "fingers": 3.9310}, "miss"),
    ("idd_ma", {"merged": 3.9310, "fingers": 3.9339}, "ok"),
    ("idd_ma", {"merged": 3.9310, "fingers": 3.9341}, "miss"),
    ("gain_max_db", {"merged": 12.6949, "fingers": 12.685}, "ok"),
    ("gain_max_db", {"merged": 12.6951, "fingers": 12.685}, "miss"),
    ("gain_max_db", {"merged": 12.685, "fingers": 12.6949}, "ok"),
    ("gain_max_db", {"merged": 12.685, "fingers": 12.6951}, "miss"),
    ("bw_ghz", {"merged": 1.2, "fringe": 1.0049, "fingers": 1.0}, "ok"),
    ("bw_ghz", {"merged": 1.0, "fringe": 1.0051, "fingers": 1.0}, "miss"),
    ("bw_ghz", {"merged": 1.2, "fringe": 0.9951, "fingers": 1.0}, "ok"),
    ("bw_ghz", {"merged": 1.0, "fringe": 0.9949, "fingers": 1.0}, "miss"),
])
def test_each_figure_is_held_just_past_its_tolerance_either_way(name, values, verdict):
    assert compare(values, TOLERANCE[name])[1] == verdict


def test_differences_are_printed_in_their_units():
    assert compare({"merged": 3.9340, "fingers": 3.9310}, TOLERANCE["idd_ma"])[0] == pytest.approx(3.0, rel=1e-6)
    assert compare({"merged": 1.0, "fringe": 0.99, "fingers": 1.0}, TOLERANCE["bw_ghz"])[0] == pytest.approx(-1.0)


def test_bandwidth_of_no_run_fails():
    with pytest.raises(CompareError, match="bw_ghz 0.0 on the per-finger netlist is not positive"):
        compare({"merged": 1.0, "fringe": 1.0, "fingers": 0.0}, TOLERANCE["bw_ghz"])


def test_each_netlist_runs_in_its_own_folders(vga_spec, tmp_path):
    corners = tuple(vga_spec.corner(name) for name in BINDING)
    copies = {name: tmp_path / f"vga_{name}.spice" for name in BINDING}
    paths = {"merged": NETLISTS / "merged.spice", "fingers": NETLISTS / "fingers.spice"}

    jobs = jobs_of(corners, paths, copies, tmp_path)

    assert len(jobs) == len({job.folder for job in jobs}) == 15
    assert [(job.netlist, job.bench) for job in jobs[:3]] == [("fingers", "ac")] * 3
    for job in jobs:
        assert job.folder == tmp_path / job.netlist / job.corner.name / job.bench
        assert job.path == (copies[job.corner.name] if job.netlist == "fringe" else paths[job.netlist])


# COMMAND

SAME = {"ac": {"gain_max_db": 12.685, "bw_ghz": 0.988}, "rails": {"idd_ma": 3.9315}}


def fake_runs(figures):
    def run_jobs(kit, jobs, benches, cload_f, interface, workers=None):
        return {(job.netlist, job.corner.name, job.bench): Run(job, figures.get(job.netlist, SAME)[job.bench], 1.5)
                for job in jobs}

    return run_jobs


def command(tmp_path, pending_text="", merged=NETLISTS / "merged.spice", fingers=NETLISTS / "fingers.spice"):
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    return main(["compare-merged", "specs/vga.toml", "--sizing", "tests/cases/sizing/first_cut.json", "--merged",
                 str(merged), "--fingers", str(fingers), "--runs", str(tmp_path / "runs"), "--pending", str(pending),
                 "--corners", "tt"])


WIDE = {"fringe": {"ac": {"gain_max_db": 12.685, "bw_ghz": 0.994}}}


@pytest.mark.parametrize("figures, pending_text, status, last", [
    ({}, "", 0, "compare: pass"),
    (WIDE, "", 1, "compare: miss bw_ghz tt"),
    (WIDE, "gemsize:compare:bw_ghz:tt  0.6 % on the stand-in\n", 0, "compare: open"),
    ({}, "gemsize:compare:bw_ghz:tt  0.6 % on the stand-in\n", 1,
     "compare: stale pending row gemsize:compare:bw_ghz:tt: nothing misses there, remove it"),
    ({"merged": {"ac": SAME["ac"], "rails": {"idd_ma": 3.9350}}}, "", 1, "compare: miss idd_ma tt"),
])
def test_command_verdict(monkeypatch, repo, tmp_path, capsys, figures, pending_text, status, last):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(compare_module, "run_jobs", fake_runs(figures))

    assert command(tmp_path, pending_text) == status
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == last
    assert "OUTP  INP          1        2     0.648" in out


@pytest.mark.parametrize("options, message", [
    ({"fingers": NETLISTS / "absent.spice"}, r"compare: error: extracted netlist .*absent\.spice not found"),
    ({"fingers": NETLISTS / "garbled.spice"}, r"compare: error: .*garbled\.spice line 10: w 'three' is not a SPICE"),
    ({"merged": NETLISTS / "garbled.spice"}, r"compare: error: .*garbled\.spice line 10: w 'three'"),
    ({"fingers": NETLISTS / "fewer_fingers.spice"}, r"compare: error: 2 fingers from OUTN to INN"),
    ({"fingers": NETLISTS / "merged.spice"}, r"compare: error: --fingers .*merged\.spice is the file of --merged"),
    ({"fingers": NETLISTS / "rc.spice"}, r"compare: error: .*rc\.spice line 19: Rw0 of 25.5 ohm"),
    ({"pending_text": "gemsize:compare:bandwidth:tt\n"}, r"compare: error: .*pending line 1: row gemsize:compare:"),
])
def test_command_that_cannot_run_exits_2_before_any_run(monkeypatch, repo, tmp_path, capsys, options, message):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(compare_module, "run_jobs", lambda *args: pytest.fail("ran"))

    assert command(tmp_path, **options) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1
    assert re.match(message, captured.err)


# NGSPICE

def test_stand_ins_run_in_ngspice(repo, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(repo)

    status = command(tmp_path)

    out = capsys.readouterr().out.splitlines()
    assert status == 0 and out[-1] == "compare: pass"
    assert (tmp_path / "runs" / "fringe" / "vga_tt.spice").is_file()
    assert (tmp_path / "runs" / "fingers" / "tt" / "rails" / "rails.raw").is_file()
    bandwidth = next(line for line in out if line.startswith("tt ") and "bw_ghz" in line).split()
    merged, fringe, fingers = (float(value) for value in bandwidth[2:5])
    # On the stand-in the fringe lowers the bandwidth by 0.3 %, which the copy takes back.
    assert fringe < merged and abs(fringe - fingers) < abs(merged - fingers)
