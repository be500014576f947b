import math

import pytest

from gemsize.agree import block_of
from gemsize.corner_tables import load_corner_tables
from gemsize.montecarlo import (ALL, GROUPS, StudyError, measured_shares, group_netlist, predicted_shares,
                                read_samples, sample_value, sigma, standard_error, write_samples)
from gemsize.netlist import vga_netlist
from gemsize.predict import predict_corner
from gemsize.sizing_file import read_sizing


@pytest.fixture(scope="module")
def netlist_text(first_cut):
    return vga_netlist(read_sizing(first_cut), "first cut")


@pytest.fixture(scope="module")
def mismatch_cases(repo):
    return repo / "tests" / "cases" / "mismatch"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines()
            if line.split() and line.split()[0].lower().startswith("x") and "vga_slice" not in line.split()}


# NETLISTS

def test_group_keeps_mismatch_on_its_own_devices_only(netlist_text):
    lines = device_lines(group_netlist(netlist_text, "pairs"))

    on = sorted(name for name, line in lines.items() if not line.endswith(" mm_ok=0"))
    assert on == ["XMA1", "XMA2", "XMB1", "XMB2"]
    assert len(lines) == 7 + 1 + 10 + 2
    assert all(line.count("mm_ok") <= 1 for line in lines.values())


def test_every_group_names_devices_of_the_netlist(netlist_text):
    for group, names in GROUPS.items():
        lines = device_lines(group_netlist(netlist_text, group))
        assert sorted(name.lower() for name, line in lines.items() if "mm_ok" not in line) == sorted(names)


def test_cell_instances_are_left_alone(netlist_text):
    text = group_netlist(netlist_text, "loads")

    cells = [line for line in text.splitlines() if line.startswith("xc") and line.split()[-1] == "vga_slice"]
    assert len(cells) == 31
    assert not any("mm_ok" in line for line in cells)


def test_all_keeps_the_netlist(netlist_text):
    assert group_netlist(netlist_text, ALL) == netlist_text


def test_unknown_group_fails(netlist_text):
    with pytest.raises(StudyError, match=r"^unknown mismatch group 'inverters'"):
        group_netlist(netlist_text, "inverters")


def test_group_missing_from_the_netlist_fails(netlist_text):
    text = "\n".join(line for line in netlist_text.splitlines() if not line.startswith("xmref"))

    with pytest.raises(StudyError, match=r"^group mref: the netlist has no device xmref$"):
        group_netlist(text, "mref")


def test_netlist_that_sets_mm_ok_fails(netlist_text):
    text = netlist_text.replace("b=0", "b=0 mm_ok=1", 1)

    with pytest.raises(StudyError, match=r"^netlist line already sets mm_ok: xrlp "):
        group_netlist(text, "tails")


# SAMPLES

def codes_folder(tmp_path, gains):
    lines = [f"{code} 3.8 {gain:.9g} 0" for code, gain in enumerate(gains)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_codes_sample_is_the_msb_step(tmp_path):
    gains = [float(code) for code in range(32)]
    gains[16] = 16.5

    assert sample_value("codes", codes_folder(tmp_path, gains)) == pytest.approx(0.5, rel=1e-9)


def test_msb_step_is_not_its_neighbour(tmp_path):
    gains = [float(code) for code in range(32)]
    gains[15] = 15.25

    assert sample_value("codes", codes_folder(tmp_path, gains)) == pytest.approx(-0.25, rel=1e-9)


def test_codes_folder_without_its_file_fails(tmp_path):
    with pytest.raises(Exception, match="codes.txt"):
        sample_value("codes", tmp_path)


def test_samples_round_trip(tmp_path):
    rows = [("all", "ac", 2, 12.5), ("all", "ac", 1, 12.25), ("pairs", "codes", 1, -0.01)]
    path = tmp_path / "samples.csv"
    write_samples(path, rows, "two lines\nof comment")

    assert path.read_text().startswith("# two lines\n# of comment\ngroup,bench,seed,value\n")
    assert read_samples(path) == {("all", "ac"): [12.25, 12.5], ("pairs", "codes"): [-0.01]}


@pytest.mark.parametrize("text, message", [
    ("group,bench,seed\nall,ac,1\n", r"header \['group', 'bench', 'seed'\]"),
    ("group,bench,seed,value\nall,ac,1\n", r"row 2 has 3 fields"),
    ("group,bench,seed,value\nall,ac,one,12.5\n", r"row 2 holds no seed and value"),
    ("group,bench,seed,value\nall,ac,1,nan\n", r"row 2 holds a value out of range"),
    ("group,bench,seed,value\nall,ac,1,12.5\nall,ac,1,12.6\n", r"row 3 repeats seed 1 of all ac"),
    ("", r"header None"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    path.write_text(text)

    with pytest.raises(StudyError, match=message):
        read_samples(path)


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(StudyError, match=r"samples file .*absent\.csv not found"):
        read_samples(tmp_path / "absent.csv")


def test_sigma_is_the_sample_deviation():
    assert sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0, rel=1e-12)


def test_sigma_of_one_sample_fails():
    with pytest.raises(StudyError, match="at least two samples, not 1"):
        sigma([12.0])


def test_standard_error_of_forty_samples():
    assert standard_error(40) == pytest.approx(0.1132, rel=1e-3)


# SHARES AGAINST THE COMMITTED RUNS

def test_group_shares_hold_the_committed_runs(repo, vga_spec, kit, mismatch_cases):
    # Each group that carries at least a tenth of a figure's measured sigma is held within three
    # standard errors of its sample sigma, and the rest must stay under a tenth on both sides. The
    # exponent-only model of the first sizing read MREF 1.9 and the loads 2.5 times high.
    tables = repo / "build" / "tables"
    assert (tables / "built").is_file(), f"{tables} is not built: run make tables first"
    design = read_sizing(mismatch_cases / "sizing.json")
    tt = next(corner for corner in load_corner_tables(vga_spec, tables) if corner.corner.name == "tt")
    prediction = predict_corner(block_of(design, vga_spec), tt, 0.3, kit.mismatch("sg13_lv_nmos"),
                                kit.resistor_mismatch("rppd"))
    samples = read_samples(mismatch_cases / "samples.csv")
    measured, predicted = measured_shares(samples), predicted_shares(prediction)

    assert set(measured) == {(group, bench) for group in (ALL,) + tuple(GROUPS) for bench in ("ac", "codes")}
    assert {bench: len(samples[(ALL, bench)]) for bench in ("ac", "codes")} == {"ac": 40, "codes": 20}
    for bench in ("ac", "codes"):
        total = measured[(ALL, bench)]
        assert predicted[(ALL, bench)] == pytest.approx(total, rel=0.25)
        for group in GROUPS:
            value = measured[(group, bench)]
            if value >= 0.1 * total:
                limit = 3 * standard_error(len(samples[(group, bench)]))
                assert predicted[(group, bench)] == pytest.approx(value, rel=limit), (group, bench)
            else:
                assert predicted[(group, bench)] < 0.1 * predicted[(ALL, bench)], (group, bench)


# DECKS AND COMMAND

def test_seeded_deck_loads_the_mismatch_sections(repo, kit, vga_spec, first_cut):
    from gemsize.agree import bench_deck

    tt = next(corner for corner in vga_spec.binding_corners if corner.name == "tt")
    text = (repo / "benches" / "ac.sp").read_text()
    seeded = bench_deck(kit, tt, text, first_cut, 300e-15, {"vincm": 0.85, "iref": 23.2e-6}, seed=7).splitlines()
    plain = bench_deck(kit, tt, text, first_cut, 300e-15, {"vincm": 0.85, "iref": 23.2e-6}).splitlines()

    assert seeded[1] == ".option seed=7"
    assert [line.split()[-1] for line in seeded if line.startswith(".lib")] == ["mos_tt_mismatch", "res_typ_mismatch"]
    assert [line.split()[-1] for line in plain if line.startswith(".lib")] == ["mos_tt", "res_typ"]
    assert not any("seed" in line for line in plain)


def test_command_prints_the_committed_shares(repo, mismatch_cases, capsys):
    from gemsize.cli import main

    status = main(["mismatch", str(repo / "specs" / "vga.toml"), "--sizing", str(mismatch_cases / "sizing.json"),
                   "--tables", str(repo / "build" / "tables"), "--out", str(mismatch_cases / "samples.csv"), "--reuse"])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0].split()[:4] == ["group", "bench", "unit", "samples"]
    assert [line.split()[:4] for line in lines[1:3]] == [["all", "ac", "dB", "40"], ["all", "codes", "LSB", "20"]]
    assert len(lines) == 1 + 12


def test_command_without_samples_fails(repo, tmp_path, capsys):
    from gemsize.cli import main

    status = main(["mismatch", str(repo / "specs" / "vga.toml"), "--tables", str(repo / "build" / "tables"),
                   "--out", str(tmp_path / "absent.csv"), "--reuse"])

    assert status == 1
    assert "samples file" in capsys.readouterr().err
