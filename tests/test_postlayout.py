import math
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from gemsize import postlayout as postlayout_module
from gemsize.agree import bench_deck
from gemsize.cli import main
from gemsize.postlayout import (PostlayoutError, coupling_table, couplings, evaluate, overlap, postlayout,
                                read_extracted, turned_misses, write_copies)
from gemsize.spec import Row
from gemsize.spice import run_deck

CASES = Path(__file__).parent / "cases" / "postlayout"
BINDING = ("tt", "ss_hot", "ff_cold")

# One 3.25 um finger at tt: 3.9 EPSO (3.25 um + 10 nm) 9 nm / 2.2404 nm. The ss and ff sections scale
# toxovo by 1.04 and 0.96.
FINGER_TT_F = 0.452218e-15
FINGER_F = {"tt": FINGER_TT_F, "ss_hot": FINGER_TT_F / 1.04, "ff_cold": FINGER_TT_F / 0.96}


def corners_of(spec, names=BINDING):
    return [spec.corner(name) for name in names]


def by_output(found):
    return {coupling.output: coupling for coupling in found}


# MODEL OVERLAP

@pytest.mark.parametrize("corner", BINDING)
def test_overlap_of_one_finger_follows_the_card(kit, vga_spec, corner):
    model = overlap(kit, vga_spec.corner(corner), "sg13_lv_nmos")
    finger = read_extracted(CASES / "unequal.spice", kit).mos[0]

    assert model.width_offset_m == pytest.approx(10e-9)
    assert model.removed_f(finger) == pytest.approx(FINGER_F[corner], rel=1e-5)


def test_overlap_counts_every_finger_of_a_device(kit, vga_spec):
    two_fingers = read_extracted(CASES / "unequal.spice", kit).mos[3]
    model = overlap(kit, vga_spec.corner("tt"), "sg13_lv_nmos")

    assert (two_fingers.ng, two_fingers.w_m) == (2, pytest.approx(6.5e-6))
    assert model.removed_f(two_fingers) == pytest.approx(2 * FINGER_TT_F, rel=1e-5)


@pytest.mark.parametrize("text, names, value", [
    ("'2.9423e-08 -((1-pre_layout)*9e-09 )'", {"pre_layout": 0.0}, 2.0423e-08),
    ("'2.9423e-08 -((1-pre_layout)*9e-09 )'", {"pre_layout": 1.0}, 2.9423e-08),
    ("'2.2404e-09*sg13g2_lv_nmos_toxovo'", {"sg13g2_lv_nmos_toxovo": 1.04}, 2.330016e-09),
    ("-1e-08", {}, -1e-08),
])
def test_card_expressions_are_evaluated(text, names, value):
    assert evaluate(text, names, "lov") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("'2.2404e-09*sg13g2_lv_nmos_toxovo'", "names sg13g2_lv_nmos_toxovo, which has no value"),
    ("'(ng<3 ? 4e-08 : 0)'", "cannot evaluate"),
    ("'pow(2, 3)'", "no plain arithmetic"),
    ("'1/0'", "cannot evaluate"),
])
def test_card_expression_that_cannot_be_evaluated_fails(text, message):
    with pytest.raises(PostlayoutError, match=message):
        evaluate(text, {}, "lov")


# EXTRACTED NETLIST

@pytest.mark.parametrize("case, more, fewer", [("unequal.spice", "OUTP", "OUTN"),
                                               ("unequal_swapped.spice", "OUTN", "OUTP")])
def test_each_output_gets_its_own_devices_and_coupling(kit, vga_spec, case, more, fewer):
    found = by_output(couplings(read_extracted(CASES / case, kit), kit, corners_of(vga_spec)))

    assert (found[more].devices, found[fewer].devices) == (3, 1)
    for corner in BINDING:
        assert found[more].removed_f[corner] == pytest.approx(3 * FINGER_F[corner], rel=1e-5)
        assert found[fewer].removed_f[corner] == pytest.approx(2 * FINGER_F[corner], rel=1e-5)
    assert found[more].extracted_f == pytest.approx(0.5e-15)
    assert found[fewer].extracted_f == pytest.approx(0.1e-15)


def test_coupling_table_prints_femtofarads(kit, vga_spec):
    corners = corners_of(vga_spec, ("tt",))
    table = coupling_table(couplings(read_extracted(CASES / "unequal.spice", kit), kit, corners), corners)

    rows = [line.split() for line in table.splitlines()[2:]]
    assert rows == [["OUTP", "3", "1.357", "0.500"], ["OUTN", "1", "0.904", "0.100"]]


@pytest.mark.parametrize("case, message", [
    ("absent.spice", r"extracted netlist .*absent\.spice not found"),
    ("garbled.spice", r"garbled\.spice line 6: X3 names model sg13_lv_nm, which is no device of kit ihp-sg13g2"),
    ("garbled_value.spice", r"line 16: value 'one' is not a SPICE number"),
    ("ghost_capacitor.spice", r"line 23: capacitor Cw8 is on net ghost, which no port or device"),
    ("no_pre_layout.spice", r"line 5: MOS X2 lacks pre_layout=0"),
    ("pre_layout_one.spice", r"line 5: MOS X2 lacks pre_layout=0"),
    ("unknown_model.spice", r"line 13: X10 names model nomodel"),
    ("unreadable_element.spice", r"line 9: unreadable line in \.subckt vga: M6 "),
    ("no_vga.spice", r"line 2: \.subckt vga_unit, where the netlist must hold the one flat \.subckt vga"),
    ("no_ends.spice", r"\.subckt vga has no \.ends"),
    ("no_output_port.spice", r"\.subckt vga has no port OUTN"),
])
def test_bad_extracted_netlist_fails_with_its_own_message(kit, case, message):
    with pytest.raises(PostlayoutError, match=message):
        read_extracted(CASES / case, kit)


def test_netlist_that_is_not_text_fails(kit, tmp_path):
    netlist = tmp_path / "vga.spice"
    netlist.write_bytes(b"\xff\xfe\x00garbage")

    with pytest.raises(PostlayoutError, match="is not text"):
        read_extracted(netlist, kit)


def test_copies_differ_only_in_pre_layout(kit, tmp_path):
    extracted = read_extracted(CASES / "unequal.spice", kit)

    copies = write_copies(extracted, tmp_path)

    assert copies[0].read_text() == (CASES / "unequal.spice").read_text()
    zero, one = copies[0].read_text().splitlines(), copies[1].read_text().splitlines()
    changed = [(a, b) for a, b in zip(zero, one) if a != b]
    assert len(zero) == len(one)
    assert len(changed) == len(extracted.mos) == 9
    assert all(a.replace("pre_layout=0", "pre_layout=1") == b for a, b in changed)
    assert read_extracted(copies[0], kit).mos == extracted.mos


def test_continued_lines_are_joined(kit, tmp_path):
    netlist = tmp_path / "vga.spice"
    netlist.write_text((CASES / "unequal.spice").read_text().replace(" w=3.25u l=0.13u pre_layout=0\nX1",
                                                                      "\n+ w=3.25u l=0.13u pre_layout = 0\nX1"))

    extracted = read_extracted(netlist, kit)

    assert extracted.mos == read_extracted(CASES / "unequal.spice", kit).mos
    assert "X0 OUTP INP sa VSS sg13_lv_nmos" in extracted.with_pre_layout(1).splitlines()[2]
    assert extracted.with_pre_layout(1).splitlines()[2].endswith("w=3.25u l=0.13u pre_layout=1")


# BANDWIDTH VERDICT

ROW = Row("bandwidth", "ac.bw_ghz", 1.0, None, False, BINDING, {})


def results(zero, one, corner="ss_hot"):
    return {(corner, 0): {"gain_max_db": 12.0, "bw_ghz": zero}, (corner, 1): {"gain_max_db": 12.0, "bw_ghz": one}}


@pytest.mark.parametrize("zero, one, turned", [
    (1.0001, 0.9999, True),
    (1.0, 0.9999, True),
    (0.9999, 1.0001, False),
    (1.0001, 1.0, False),
    (0.9999, 0.9998, False),
    (1.2, 1.1, False),
])
def test_a_line_where_only_pre_layout_1_misses(vga_spec, zero, one, turned):
    lines = turned_misses(results(zero, one), corners_of(vga_spec, ("ss_hot",)), ROW)

    assert lines == ([f"postlayout: ss_hot: the bandwidth row (min 1) is met with pre_layout 0 ({zero:.4f} GHz) "
                      f"and missed with pre_layout 1 ({one:.4f} GHz)"] if turned else [])


def test_upper_limit_is_judged_too(vga_spec):
    row = Row("bandwidth", "ac.bw_ghz", None, 2.0, False, BINDING, {})

    assert turned_misses(results(1.9999, 2.0001), corners_of(vga_spec, ("ss_hot",)), row) != []
    assert turned_misses(results(2.0001, 1.9999), corners_of(vga_spec, ("ss_hot",)), row) == []


# RUNS

def fake_runs(calls, bandwidths):
    """Return a stand-in for agree's simulate that records each run and gives the bandwidth of its pre_layout."""
    def simulate(kit, corner, bench, bench_path, netlist, cload_f, interface, runs):
        calls.append({"corner": corner.name, "bench": bench, "bench_path": bench_path, "netlist": netlist,
                      "cload_f": cload_f, "interface": interface, "runs": runs})
        return {"gain_max_db": 12.0, "bw_ghz": bandwidths[int(Path(runs).name[-1])]}

    return simulate


def test_six_runs_on_the_two_copies(monkeypatch, repo, vga_spec, first_cut, tmp_path):
    monkeypatch.chdir(repo)
    calls = []
    monkeypatch.setattr(postlayout_module, "simulate", fake_runs(calls, {0: 1.01, 1: 0.99}))
    report = []

    found = postlayout(vga_spec, CASES / "unequal.spice", first_cut, repo / "benches", tmp_path, report=report.append)

    assert sorted((call["corner"], Path(call["runs"]).name) for call in calls) == sorted(
        (corner, f"pre_layout_{value}") for corner in BINDING for value in (0, 1))
    for call in calls:
        value = int(Path(call["runs"]).name[-1])
        assert call["netlist"] == tmp_path / f"vga_pre_layout_{value}.spice"
        assert call["bench"] == "ac" and call["bench_path"] == repo / "benches" / "ac.sp"
        assert call["interface"] == {"vincm": 0.9, "iref": 65e-6}
        assert call["cload_f"] == pytest.approx(300e-15)
    assert len({call["runs"] for call in calls}) == 2
    assert set(found) == {(corner, value) for corner in BINDING for value in (0, 1)}
    assert report[-3:] == [f"postlayout: {corner}: the bandwidth row (min 1) is met with pre_layout 0 (1.0100 GHz) "
                           "and missed with pre_layout 1 (0.9900 GHz)" for corner in BINDING]


def test_deck_includes_its_own_copy(kit, vga_spec, repo, tmp_path):
    copies = write_copies(read_extracted(CASES / "unequal.spice", kit), tmp_path)

    for value, copy in copies.items():
        deck = bench_deck(kit, vga_spec.corner("ss_hot"), (repo / "benches" / "ac.sp").read_text(), copy,
                          vga_spec.cload_f, {"vincm": 0.85, "iref": 18.6e-6})
        assert f".include {copy.resolve()}" in deck.splitlines()


def test_no_turned_corner_is_said_once(monkeypatch, repo, vga_spec, first_cut, tmp_path):
    monkeypatch.chdir(repo)
    monkeypatch.setattr(postlayout_module, "simulate", fake_runs([], {0: 1.2, 1: 1.1}))
    report = []

    postlayout(vga_spec, CASES / "unequal.spice", first_cut, repo / "benches", tmp_path, corners=["tt"],
               report=report.append)

    assert report[-1] == "postlayout: no corner where pre_layout 0 meets the bandwidth row and pre_layout 1 misses it"
    assert report[-2].splitlines()[-1].split() == ["tt", "12.000", "12.000", "1.2000", "1.1000", "min", "1"]


def test_block_runs_in_ngspice(repo, vga_spec, first_cut, tmp_path, monkeypatch):
    monkeypatch.chdir(repo)
    report = []

    found = postlayout(vga_spec, CASES / "block.spice", first_cut, repo / "benches", tmp_path, corners=["tt"],
                       report=report.append)

    zero, one = found[("tt", 0)], found[("tt", 1)]
    assert zero["gain_max_db"] == pytest.approx(one["gain_max_db"], abs=0.01)
    assert one["bw_ghz"] < zero["bw_ghz"]
    assert (tmp_path / "pre_layout_1" / "tt" / "ac" / "ac_code0.raw").is_file()
    assert "pre_layout=1" in (tmp_path / "vga_pre_layout_1.spice").read_text()
    assert "pre_layout=0" not in (tmp_path / "vga_pre_layout_1.spice").read_text()


# COMMAND

def test_command_with_a_missing_netlist_fails(repo, first_cut, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(repo)

    status = main(["postlayout", "specs/vga.toml", "--netlist", str(tmp_path / "vga.spice"), "--sizing", str(first_cut),
                   "--runs", str(tmp_path / "runs")])

    captured = capsys.readouterr()
    assert status == 1
    assert captured.err == f"gemsize postlayout: error: extracted netlist {tmp_path / 'vga.spice'} not found " \
                           "(signoff extract writes it)\n"
    assert not (tmp_path / "runs").exists()


def test_command_with_an_unknown_corner_fails(repo, first_cut, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(repo)

    status = main(["postlayout", "specs/vga.toml", "--netlist", str(CASES / "unequal.spice"), "--sizing",
                   str(first_cut), "--runs", str(tmp_path), "--corners", "tt,nocorner"])

    assert status == 1
    assert "has no corner 'nocorner'" in capsys.readouterr().err


# SINGLE FINGER

# A pair device at tt as sized: gate at VINCM, source 0.28 V and drain 0.70 V above the grounded bulk.
FINGER_BIAS = {"gate": 0.85, "drain": 0.70, "source": 0.28}
ADMITTANCE_HZ = 100e6


def finger_deck(kit, corner):
    lines = ["Cgd of one sg13_lv_nmos finger with pre_layout 1 and 0", *kit.corner_header(corner),
             f"vs s 0 dc {FINGER_BIAS['source']}"]
    for value in (1, 0):
        lines += [f"vg{value} g{value} 0 dc {FINGER_BIAS['gate']}",
                  f"vd{value} d{value} 0 dc {FINGER_BIAS['drain']} ac 1",
                  f"x{value} d{value} g{value} s 0 sg13_lv_nmos w=3.25u l=0.13u pre_layout={value}"]
    lines += [".save i(vg0) i(vg1)", f".ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", BINDING)
def test_overlap_formula_holds_against_one_finger(kit, vga_spec, tmp_path, corner):
    corner = vga_spec.corner(corner)
    raw = RawRead(str(run_deck(kit, finger_deck(kit, corner), tmp_path, "finger")), traces_to_read="*", verbose=False)
    # The drain is driven, so the gate source takes j w Cgd.
    cgd = {value: float(np.imag(raw.get_trace(f"i(vg{value})").get_wave()[0])) / (2 * math.pi * ADMITTANCE_HZ)
           for value in (0, 1)}
    finger = read_extracted(CASES / "unequal.spice", kit).mos[0]
    formula = overlap(kit, corner, "sg13_lv_nmos").removed_f(finger)

    # The overlap region's surface potential holds the overlap charge under its oxide value (by about 9 %
    # here), and the rest of Cgd hardly moves with pre_layout, so the step lies a little under the formula.
    assert 0.85 * formula < cgd[1] - cgd[0] < 1.02 * formula
