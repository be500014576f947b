import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gemsize.measure import pulse_arrivals
from gemsize.post import PostError, ac_codes, ac_figures, code_response, figures, port_voltages
from gemsize.spice import run_deck

FIGURE_LINE = re.compile(r"([a-z_]+) = (\S+)")


def bench_folder(bench_cases, bench):
    return bench_cases / bench


def post(repo, *arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "gemsize.post", *arguments], cwd=repo, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def printed(result):
    """Return the (name, value) pairs of a run that printed only figure lines."""
    pairs = []
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        pairs.append((match.group(1), float(match.group(2))))
    return pairs


# TT OUTPUTS

def test_tt_ac_figures(repo, bench_cases):
    # The first cut at tt: 20 log10(4.559) = 13.177 dB at 10 MHz, and both codes lose 3 dB near
    # 0.976 GHz, as gemsize agree reports it.
    assert figures("ac", bench_folder(bench_cases, "ac")) == [
        ("gain_max_db", pytest.approx(13.177, abs=1e-3)),
        ("bw_ghz", pytest.approx(0.9756, rel=1e-3)),
    ]
    per_code = ac_codes(bench_folder(bench_cases, "ac"))
    assert sorted(per_code) == [0, 31]
    for code, response in per_code.items():
        assert response.code == code
        assert response.gain_db == pytest.approx(13.177, abs=1e-3)
        assert response.bw_ghz == pytest.approx(0.9756, rel=1e-3)


def test_tt_codes_figures(repo, bench_cases):
    pairs = figures("codes", bench_folder(bench_cases, "codes"))
    assert [name for name, _ in pairs] == ["dnl_lsb"] * 31 + ["idd_ma"] * 32
    assert all(abs(value) < 1e-3 for _, value in pairs[:31])
    assert [value for _, value in pairs[31:]] == [3.76374] * 32


def test_tt_noise_figures(repo, bench_cases):
    assert figures("noise", bench_folder(bench_cases, "noise")) == [
        ("vn_in_nv", pytest.approx(1.4507, rel=1e-3)),
        ("idd_ma", pytest.approx(3.8128, rel=1e-4)),
    ]


# COMMAND LINE

@pytest.mark.parametrize("bench, count", [("ac", 2), ("codes", 63), ("noise", 2)])
def test_cli_with_dir_prints_only_figures(repo, bench, count, bench_cases):
    result = post(repo, bench, "--dir", str(bench_folder(bench_cases, bench)))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = printed(result)
    assert len(pairs) == count
    assert [name for name, _ in pairs] == [name for name, _ in figures(bench, bench_folder(bench_cases, bench))]


def test_cli_prints_one_gain_and_one_bandwidth(repo, bench_cases):
    names = [name for name, _ in printed(post(repo, "ac", "--dir", str(bench_folder(bench_cases, "ac"))))]
    assert names.count("gain_max_db") == 1
    assert names.count("bw_ghz") == 1


def test_cli_reads_signoff_dir(repo, bench_cases):
    result = post(repo, "noise", signoff_dir=bench_folder(bench_cases, "noise"))
    assert result.returncode == 0, result.stderr
    assert printed(result) == [("vn_in_nv", pytest.approx(1.45067, rel=1e-5)), ("idd_ma", pytest.approx(3.8128, rel=1e-4))]


def test_cli_dir_wins_over_signoff_dir(repo, tmp_path, bench_cases):
    result = post(repo, "noise", "--dir", str(bench_folder(bench_cases, "noise")), signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in printed(result)] == ["vn_in_nv", "idd_ma"]


def assert_one_error_line(result):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("post: error"), result.stderr


def test_cli_without_folder_fails(repo):
    result = post(repo, "ac")
    assert_one_error_line(result)
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("arguments", [["step", "--dir", "."], [], ["ac", "--dir"]],
                         ids=["unknown bench", "no bench", "dir without folder"])
def test_cli_refuses_bad_arguments(repo, arguments):
    assert_one_error_line(post(repo, *arguments))


def break_ac(cases, folder):
    data = (folder / "ac_code0.raw").read_bytes()
    (folder / "ac_code0.raw").write_bytes(data[: len(data) // 2])


def break_codes(cases, folder):
    shutil.copy(bench_folder(cases, "broken") / "codes_nan.txt", folder / "codes.txt")


def break_noise(cases, folder):
    shutil.copy(bench_folder(cases, "broken") / "noise_op_unit.txt", folder / "noise_op.txt")


@pytest.mark.parametrize("bench, damage", [("ac", break_ac), ("codes", break_codes), ("noise", break_noise)])
def test_cli_on_a_broken_folder_prints_no_figure(repo, tmp_path, bench, damage, bench_cases):
    # Code 31 of the ac folder, and the noise spectrum of the noise folder, are still whole.
    folder = shutil.copytree(bench_folder(bench_cases, bench), tmp_path / bench)
    damage(bench_cases, folder)
    assert_one_error_line(post(repo, bench, "--dir", str(folder)))
    assert_one_error_line(post(repo, bench, signoff_dir=folder))


def test_cli_on_a_missing_folder_fails(repo, tmp_path):
    assert_one_error_line(post(repo, "codes", "--dir", str(tmp_path / "absent")))


# LOWER OF THE TWO FULL-SCALE CODES

def one_pole(gain, fc_hz):
    freq_hz = np.geomspace(1e6, 20e9, 216)
    return freq_hz, gain / (1 + 1j * freq_hz / fc_hz)


def test_ac_figures_take_the_lower_code_in_both_orders():
    # Gain 4 (12.041 dB) with a 1.0 GHz pole against gain 3.5 (10.881 dB) with a 1.2 GHz pole, so the
    # gain comes from one code and the bandwidth from the other.
    narrow = code_response(31, *one_pole(4.0, 1.0e9))
    low = code_response(0, *one_pole(3.5, 1.2e9))
    for responses in ([narrow, low], [low, narrow]):
        gain_db, bw_ghz = (value for _, value in ac_figures(responses))
        assert gain_db == pytest.approx(20 * math.log10(3.5), abs=1e-3)
        assert bw_ghz == pytest.approx(1.0, rel=1e-3)


TWO_CODES_DECK = """two full-scale codes, each a gain stage and one pole, written like the ac bench
.param gain={gain31:.9g} cpole={c31:.9g}
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Egain mid 0 inp inn {{gain}}
Rpole mid outp 1k
Cpole outp 0 {{cpole}}
Vref outn 0 0
.control
ac dec 50 1meg 20g
write ac_code31.raw v(outp) v(outn) v(inp) v(inn)
alterparam gain={gain0:.9g}
alterparam cpole={c0:.9g}
reset
ac dec 50 1meg 20g
write ac_code0.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""


@pytest.mark.parametrize("low_gain_code", [0, 31])
def test_ac_figures_of_two_written_codes(kit, tmp_path, low_gain_code):
    # One code has gain 3.5 (10.881 dB) with 1.2 GHz, the other gain 4 (12.041 dB) with 1.0 GHz, so the
    # gain comes from one code and the bandwidth from the other. C = 1 / (2 pi x 1 kOhm x fc).
    low_gain, high_gain = (3.5, 1 / (2 * math.pi * 1e3 * 1.2e9)), (4.0, 1 / (2 * math.pi * 1e3 * 1.0e9))
    code31, code0 = (low_gain, high_gain) if low_gain_code == 31 else (high_gain, low_gain)
    deck = TWO_CODES_DECK.format(gain31=code31[0], c31=code31[1], gain0=code0[0], c0=code0[1])
    folder = run_deck(kit, deck, tmp_path / "two_codes", "two_codes", outputs=["ac_code31.raw", "ac_code0.raw"])

    per_code = ac_codes(folder)
    assert per_code[low_gain_code].gain_db == pytest.approx(20 * math.log10(3.5), abs=1e-3)
    assert per_code[31 - low_gain_code].bw_ghz == pytest.approx(1.0, rel=1e-3)
    assert figures("ac", folder) == [
        ("gain_max_db", pytest.approx(20 * math.log10(3.5), abs=1e-3)),
        ("bw_ghz", pytest.approx(1.0, rel=1e-3)),
    ]


# BROKEN RUNS OF THE TRANSIENT BENCHES

def keep_levels(folder, *kept):
    for path in folder.glob("p1db_*.raw"):
        if path.name not in kept:
            path.unlink()


def garble(path):
    path.write_text("this is not a raw file\n")


BROKEN_RUNS = [
    pytest.param("p1db", keep_levels, "0 p1db levels, at least 3 needed", False,
                 id="p1db no level"),
    pytest.param("p1db", lambda folder: (folder / "p1db_0.raw").unlink(),
                 r"p1db levels \[1, 2, .*\] are not numbered 0 to", False, id="p1db no reference level"),
    pytest.param("p1db", lambda folder: garble(folder / "p1db_3.raw"), r"cannot read raw file \S*p1db_3\.raw",
                 False, id="p1db garbled level"),
    pytest.param("p1db", lambda folder: (folder / "p1db_1.raw").unlink(),
                 r"p1db levels \[0, 2, 3, .*\] are not numbered 0 to", True, id="p1db gap"),
    pytest.param("p1db", lambda folder: keep_levels(folder, "p1db_0.raw", "p1db_2.raw"),
                 r"p1db levels \[0, 2\] are not numbered 0 to 1", False, id="p1db two levels with a gap"),
    pytest.param("p1db", lambda folder: keep_levels(folder, "p1db_0.raw", "p1db_1.raw"),
                 "2 p1db levels, at least 3 needed", False, id="p1db two levels"),
    pytest.param("iip3", lambda folder: (folder / "iip3_0.raw").unlink(), r"iip3_0\.raw: no such file", False,
                 id="iip3 without iip3_0"),
    pytest.param("iip3", lambda folder: (folder / "iip3_1.raw").unlink(), r"iip3_1\.raw: no such file", True,
                 id="iip3 without iip3_1"),
    pytest.param("iip3", lambda folder: garble(folder / "iip3_1.raw"), r"cannot read raw file \S*iip3_1\.raw",
                 False, id="iip3 garbled level"),
    pytest.param("pulse", lambda folder: (folder / "pulse.raw").unlink(), r"pulse\.raw: no such file", False,
                 id="pulse no record"),
    pytest.param("pulse", lambda folder: garble(folder / "pulse.raw"), r"cannot read raw file \S*pulse\.raw",
                 False, id="pulse garbled record"),
]


@pytest.mark.parametrize("bench, damage, message, through_cli", BROKEN_RUNS)
def test_broken_transient_run_fails(repo, tmp_path, standin_runs, bench, damage, message, through_cli):
    folder = shutil.copytree(standin_runs / bench, tmp_path / bench)
    damage(folder)
    with pytest.raises(PostError, match=message):
        figures(bench, folder)
    if through_cli:
        assert_one_error_line(post(repo, bench, "--dir", str(folder)))


def cut_raw(path, end_s):
    """Keep the points of a binary raw file up to end_s, as a run stopped there would have written them."""
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:start].decode()
    variables = int(re.search(r"No\. Variables: (\d+)", header).group(1))
    points = np.frombuffer(data[start:], dtype=float).reshape(-1, variables)
    kept = points[points[:, 0] <= end_s]
    path.write_bytes(re.sub(r"No\. Points: \d+", f"No. Points: {len(kept)}", header).encode() + kept.tobytes())


def test_pulse_record_with_two_arrivals_fails(repo, tmp_path, standin_runs):
    # The record is cut 1 ns after the second pulse arrives, at 10 ns + 80 m / c.
    folder = shutil.copytree(standin_runs / "pulse", tmp_path / "pulse")
    cut_raw(folder / "pulse.raw", 10e-9 + 80 / 299792458 + 1e-9)
    time_s, _, differential_input = port_voltages(folder / "pulse.raw")
    assert len(pulse_arrivals(time_s, differential_input)) == 2

    with pytest.raises(PostError, match="1 pulses followed by a next one, at least 2 needed"):
        figures("pulse", folder)
    assert_one_error_line(post(repo, "pulse", "--dir", str(folder)))
