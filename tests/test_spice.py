import os
import stat

import pytest

from gemsize import spice
from gemsize.spice import SpiceError, log_errors, ngspice_version, run_deck
from gemsize.table_files import read_traces

GOOD_DECK = """resistor divider
.lib cornerMOSlv.lib mos_tt
v1 a 0 dc 1.2
r1 a b 1k
r2 b 0 3k
xm1 b a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.save v(b) @n.xm1.nsg13_lv_nmos[ids]
.op
.end
"""


@pytest.fixture
def foreign_pdk(monkeypatch):
    # The shell names another kit, and every run must still load the SG13G2 models.
    monkeypatch.setenv("PDK", "sky130A")


def fake_ngspice(folder, log_text, raw_bytes=None, status=0):
    """Put an ngspice on PATH that records its environment, writes log_text and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "log.txt").write_text(log_text)
    raw_line = f'printf "{raw_bytes}" > "$raw"' if raw_bytes is not None else ""
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
env > environment.txt
while [ $# -gt 0 ]; do
  case "$1" in
    -o) log="$2"; shift ;;
    -r) raw="$2"; shift ;;
  esac
  shift
done
cat "{folder / 'log.txt'}" > "$log"
{raw_line}
exit {status}
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


# REAL RUNS

def test_good_deck_returns_its_raw_file(kit, tmp_path, foreign_pdk):
    raw = run_deck(kit, GOOD_DECK, tmp_path / "good", "divider")

    traces = read_traces(raw)
    assert raw == tmp_path / "good" / "divider.raw"
    spiceinit = (tmp_path / "good" / ".spiceinit").read_text()
    assert spiceinit.startswith(kit.spiceinit.read_text().rstrip("\n"))
    assert spiceinit.splitlines()[-1] == "set num_threads=1"
    middle_v = traces["v(b)"][0]
    assert 0.1 < middle_v < 0.9
    assert traces["@n.xm1.nsg13_lv_nmos[ids]"][0] == pytest.approx((1.2 - middle_v) / 1e3 - middle_v / 3e3, rel=1e-6)


@pytest.mark.parametrize("line, message", [
    ("x2 b 0 nosuchcell", r"Error: unknown subckt: x2 b 0 nosuchcell"),
    ("m2 b a 0 0 nosuchmodel w=1u l=1u", r"Error on line"),
    ("r3 b 0 {nosuchparameter}", r"ERROR: fatal error in ngspice"),
])
def test_deck_with_ngspice_error_fails(kit, tmp_path, foreign_pdk, line, message):
    deck = GOOD_DECK.replace(".save", f"{line}\n.save")

    with pytest.raises(SpiceError, match=message):
        run_deck(kit, deck, tmp_path / "bad", "bad")


def test_unknown_library_section_fails(kit, tmp_path, foreign_pdk):
    deck = GOOD_DECK.replace("mos_tt", "mos_zz")

    with pytest.raises(SpiceError, match=r"section definition mos_zz not found"):
        run_deck(kit, deck, tmp_path / "bad", "bad")


def test_deck_without_analysis_fails_even_with_an_old_raw_file(kit, tmp_path, foreign_pdk):
    run_deck(kit, GOOD_DECK, tmp_path / "run", "deck")
    deck = GOOD_DECK.replace(".op\n", "")

    with pytest.raises(SpiceError, match=r"ngspice wrote no raw file for .*deck\.sp$"):
        run_deck(kit, deck, tmp_path / "run", "deck")


def test_deck_writing_its_own_files_returns_the_folder(kit, tmp_path, foreign_pdk):
    deck = GOOD_DECK.replace(".end\n", ".control\nop\necho \"done\" > done.txt\n.endc\n.end\n")

    folder = run_deck(kit, deck, tmp_path / "run", "deck", outputs=["done.txt"])

    assert folder == tmp_path / "run"
    assert (folder / "done.txt").read_text() == "done\n"


def test_deck_missing_one_of_its_own_files_fails(kit, tmp_path, foreign_pdk):
    deck = GOOD_DECK.replace(".end\n", ".control\nop\necho \"done\" > done.txt\n.endc\n.end\n")

    with pytest.raises(SpiceError, match=r"^ngspice wrote no other\.txt for .*deck\.sp$"):
        run_deck(kit, deck, tmp_path / "run", "deck", outputs=["done.txt", "other.txt"])


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SpiceError, match=r"^ngspice not found on PATH$"):
        run_deck(kit, GOOD_DECK, tmp_path / "run", "deck")
    with pytest.raises(SpiceError, match=r"^ngspice not found on PATH$"):
        ngspice_version()


def test_ngspice_version_is_read():
    assert ngspice_version().startswith("ngspice-")


# STAND-IN NGSPICE

def test_run_sets_kit_and_one_thread(kit, tmp_path, monkeypatch, foreign_pdk):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "Circuit: divider\n", raw_bytes="raw"))

    run_deck(kit, GOOD_DECK, tmp_path / "run", "deck")

    environment = (tmp_path / "run" / "environment.txt").read_text().splitlines()
    assert "PDK=ihp-sg13g2" in environment
    assert f"PDK_ROOT={kit.root.parent}" in environment
    assert "OMP_NUM_THREADS=1" in environment


@pytest.mark.parametrize("log_text, raw_bytes, status, message", [
    ("Circuit: t\nError: fake failure\n", "raw", 0, r"^ngspice error on .*deck\.sp: Error: fake failure$"),
    ("Circuit: t\nrun simulation(s) aborted\n", "raw", 0, r": run simulation\(s\) aborted$"),
    ("Circuit: t\n", "", 0, r"^ngspice wrote no raw file"),
    ("Circuit: t\n", None, 0, r"^ngspice wrote no raw file"),
    ("Circuit: t\n", "raw", 3, r"^ngspice exited with 3 on .*deck\.sp: see .*deck\.log$"),
])
def test_stand_in_ngspice_failures(kit, tmp_path, monkeypatch, log_text, raw_bytes, status, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", log_text, raw_bytes, status))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.raw").write_text("raw file of an earlier run")

    with pytest.raises(SpiceError, match=message):
        run_deck(kit, GOOD_DECK, tmp_path / "run", "deck")


# LOG LINES

def test_log_errors_picks_the_error_lines():
    log = """Note: No compatibility mode selected!

Circuit: t
Error on line 4 or its substitute:
  m1 a a 0 0 nosuchmodel w=1u l=1u
could not find a valid modelname
    Simulation interrupted due to error!
ERROR, library file cornerMOSlv.lib, section definition mos_zz not found
Fatal error: DC Transfer Function: Voltage source named "vnone" is not in the circuit
doAnalyses: no such device
run simulation(s) aborted
Warning: unrecognized variable - @r9[i]
No. of Data Rows : 125
Total elapsed time (seconds) = 0.207
"""

    assert log_errors(log) == [
        "Error on line 4 or its substitute:",
        "ERROR, library file cornerMOSlv.lib, section definition mos_zz not found",
        'Fatal error: DC Transfer Function: Voltage source named "vnone" is not in the circuit',
        "doAnalyses: no such device",
        "run simulation(s) aborted",
    ]


def test_clean_log_has_no_error_lines(kit):
    log = """Note: No compatibility mode selected!

Circuit: gm/id table of sg13_lv_pmos at corner tt (tt, 27 c)

binary raw file "table.raw"
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Columns : 156
No. of Data Rows : 125
Total analysis time (seconds) = 0.0350582
"""

    assert log_errors(log) == []


def test_cores_follow_the_affinity_mask(monkeypatch):
    # taskset and CI containers hold a process to fewer cores than os.cpu_count() reports.
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.cores() == 2
