import math
import shutil

import numpy as np
import pytest

from gemsize.measure import MeasureError, bandwidth_3db, density_at, dnl_lsb, lower, magnitude_at
from gemsize.post import ac_response, figures, read_codes, read_noise_op
from gemsize.spice import run_deck

# ngspice spreads the ac bench's 216 points evenly in log f from 1 MHz to 20 GHz, about 50 a decade.
AC_FREQ_HZ = np.geomspace(1e6, 20e9, 216)
NOISE_FREQ_HZ = np.geomspace(1e6, 100e6, 41)
BOLTZMANN = 1.380649e-23
UNIT_GAIN = 0.142153  # code 16 of the tt codes bench, so one LSB is 0.284306
LSB = 2 * UNIT_GAIN


def pole(gain, fc_hz):
    return gain / (1 + 1j * AC_FREQ_HZ / fc_hz)


def gain_line():
    return np.array([(2 * code - 31) * UNIT_GAIN for code in range(32)])


def bench_copy(bench_cases, tmp_path, bench):
    return shutil.copytree(bench_cases / bench, tmp_path / bench)


# BANDWIDTH AND GAIN

@pytest.mark.parametrize("gain", [1.0, 4.4, -4.4])
def test_bandwidth_of_one_pole(gain):
    # |H|^2 = g^2 / (1 + (f/fc)^2) halves from its value at 1 MHz at f = fc sqrt(1 + 2 (1 MHz / fc)^2),
    # which is 0.95 GHz x (1 + 1.1e-6) for any gain g.
    assert bandwidth_3db(AC_FREQ_HZ, pole(gain, 0.95e9)) == pytest.approx(0.95e9, rel=1e-3)


def test_bandwidth_just_inside_and_just_past_the_sweep():
    # At 20 GHz a pole at 19.98 GHz gives |H|^2 = 1 / (1 + 1.002) = 0.4995, under half, and one at
    # 20.02 GHz gives 0.5005, so that response never falls 3 dB inside the sweep.
    assert bandwidth_3db(AC_FREQ_HZ, pole(1, 19.98e9)) == pytest.approx(19.98e9, rel=1e-3)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        bandwidth_3db(AC_FREQ_HZ, pole(1, 20.02e9))


def test_magnitude_of_one_pole():
    # |H| = 4 / sqrt(1 + (f/fc)^2) is 3.99978 at 10 MHz and 4 x 0.72595 = 2.9038 at 0.9 GHz, which lies
    # between two points of the sweep.
    response = pole(4, 0.95e9)
    assert magnitude_at(AC_FREQ_HZ, response, 10e6) == pytest.approx(4 / math.sqrt(1 + (10e6 / 0.95e9) ** 2), rel=1e-6)
    assert magnitude_at(AC_FREQ_HZ, response, 0.9e9) == pytest.approx(4 / math.sqrt(1 + (0.9 / 0.95) ** 2), rel=1e-3)


def test_magnitude_at_the_sweep_ends_and_just_past():
    response = pole(4, 0.95e9)
    assert magnitude_at(AC_FREQ_HZ, response, AC_FREQ_HZ[0]) == pytest.approx(abs(response[0]))
    assert magnitude_at(AC_FREQ_HZ, response, AC_FREQ_HZ[-1]) == pytest.approx(abs(response[-1]))
    for at_hz in (AC_FREQ_HZ[0] * (1 - 1e-9), AC_FREQ_HZ[-1] * (1 + 1e-9)):
        with pytest.raises(MeasureError, match="outside the sweep"):
            magnitude_at(AC_FREQ_HZ, response, at_hz)
    with pytest.raises(MeasureError, match="not a finite number"):
        magnitude_at(AC_FREQ_HZ, response, math.nan)


def broken_sweeps():
    response = pole(4, 0.95e9)
    with_nan = response.copy()
    with_nan[10] = complex(math.nan, 0)
    with_zero = response.copy()
    with_zero[3] = 0
    repeated = AC_FREQ_HZ.copy()
    repeated[5] = repeated[4]
    return {
        "one point": (AC_FREQ_HZ[:1], response[:1]),
        "nan": (AC_FREQ_HZ, with_nan),
        "zero": (AC_FREQ_HZ, with_zero),
        "repeated frequency": (repeated, response),
        "falling frequency": (AC_FREQ_HZ[::-1], response),
        "unequal lengths": (AC_FREQ_HZ, response[:-1]),
        "text": (AC_FREQ_HZ, np.array(["1"] * len(AC_FREQ_HZ))),
    }


@pytest.mark.parametrize("case", sorted(broken_sweeps()))
def test_broken_sweep_fails(case):
    freq_hz, response = broken_sweeps()[case]
    with pytest.raises(MeasureError):
        bandwidth_3db(freq_hz, response)
    with pytest.raises(MeasureError):
        magnitude_at(freq_hz, response, 10e6)


RC_DECK = """rc low-pass, written like the ac bench
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Rp inp outp {r_ohm:.9g}
Rn inn outn {r_ohm:.9g}
Cp outp 0 {c_f:.9g}
Cn outn 0 {c_f:.9g}
.control
ac dec 50 1meg 20g
write ac_code31.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""


def test_bandwidth_of_an_rc_run(kit, tmp_path):
    # Each half is a low-pass of fc = 1 / (2 pi x 1 kOhm x 159.155 fF) = 1.0000 GHz.
    r_ohm, c_f = 1e3, 159.155e-15
    folder = run_deck(kit, RC_DECK.format(r_ohm=r_ohm, c_f=c_f), tmp_path / "rc", "rc", outputs=["ac_code31.raw"])

    freq_hz, response = ac_response(folder / "ac_code31.raw")
    assert len(freq_hz) == 216
    assert bandwidth_3db(freq_hz, response) == pytest.approx(1 / (2 * math.pi * r_ohm * c_f), rel=1e-3)


# LOWER OF TWO

def test_lower_in_both_orders():
    assert lower(1.0, 2.0) == 1.0
    assert lower(2.0, 1.0) == 1.0
    assert lower(np.float64(12.9), 12.8) == 12.8


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "12.8"])
def test_lower_refuses_what_is_not_a_number(value):
    with pytest.raises(MeasureError):
        lower(value, 1.0)
    with pytest.raises(MeasureError):
        lower(1.0, value)


# DNL

def test_dnl_of_a_straight_line_is_zero():
    dnl = dnl_lsb(gain_line())
    assert len(dnl) == 31
    assert dnl == pytest.approx(np.zeros(31), abs=1e-12)


def test_dnl_of_one_raised_code():
    # Code 10 raised by 0.3 LSB leaves the end codes and the LSB as they are, so step 9 (code 9 to 10)
    # is 1.3 LSB, step 10 is 0.7 LSB and every other step is 1 LSB.
    gains = gain_line()
    gains[10] += 0.3 * LSB
    expected = np.zeros(31)
    expected[9], expected[10] = 0.3, -0.3
    assert dnl_lsb(gains) == pytest.approx(expected, abs=1e-9)


def test_dnl_of_a_raised_end_code():
    # Code 31 raised by 0.31 LSB stretches the LSB to (31 + 0.31) / 31 = 1.01 LSB, so steps 0 to 29
    # read 1 / 1.01 - 1 = -0.0099 and step 30 reads 1.31 / 1.01 - 1 = +0.29703.
    gains = gain_line()
    gains[31] += 0.31 * LSB
    expected = np.full(31, 1 / 1.01 - 1)
    expected[30] = 1.31 / 1.01 - 1
    assert dnl_lsb(gains) == pytest.approx(expected, abs=1e-9)


def test_dnl_of_falling_gains_is_the_same_steps_reversed():
    # Read from code 31 down, the LSB changes sign and every step keeps its DNL.
    gains = gain_line()
    gains[10] += 0.3 * LSB
    assert dnl_lsb(gains[::-1]) == pytest.approx(dnl_lsb(gains)[::-1], abs=1e-9)


@pytest.mark.parametrize("error_lsb", [0.499, 0.501])
def test_dnl_resolves_the_half_lsb_limit(error_lsb):
    gains = gain_line()
    gains[10] += error_lsb * LSB
    dnl = dnl_lsb(gains)
    assert dnl[9] == pytest.approx(error_lsb, abs=1e-9)
    assert dnl[10] == pytest.approx(-error_lsb, abs=1e-9)
    assert (dnl[9] > 0.5) == (error_lsb > 0.5)


def test_dnl_of_three_codes_and_refusal_of_two():
    # Three codes give two steps, 0.2 and 0.6 against an LSB of 0.4: -0.5 and +0.5.
    assert dnl_lsb([0.0, 0.2, 0.8]) == pytest.approx([-0.5, 0.5])
    with pytest.raises(MeasureError, match="at least 3"):
        dnl_lsb([0.0, 0.8])


@pytest.mark.parametrize("gains", [
    [1.0, 2.0, 1.0],
    [1.0, math.nan, 2.0],
    [1.0, 1.5, math.inf],
    [[1.0, 1.5, 2.0]],
    ["1", "2", "3"],
], ids=["zero lsb", "nan", "inf", "two rows", "text"])
def test_dnl_refuses_gains_it_cannot_judge(gains):
    with pytest.raises(MeasureError):
        dnl_lsb(gains)


# NOISE DENSITY

def test_density_of_a_power_law():
    # 3 nV / sqrt(f / 1 MHz) is a straight line in log-log, so 10 MHz (a point) reads 3 / sqrt(10)
    # = 0.94868 nV and 15 MHz (between points) 3 / sqrt(15) = 0.77460 nV.
    density = 3e-9 * (NOISE_FREQ_HZ / 1e6) ** -0.5
    assert density_at(NOISE_FREQ_HZ, density, 10e6) == pytest.approx(3e-9 / math.sqrt(10), rel=1e-9)
    assert density_at(NOISE_FREQ_HZ, density, 15e6) == pytest.approx(3e-9 / math.sqrt(15), rel=1e-9)


def test_density_refuses_a_target_outside_and_a_value_not_positive():
    density = np.full(41, 2e-9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        density_at(NOISE_FREQ_HZ, density, 100e6 * (1 + 1e-9))
    zero = density.copy()
    zero[20] = 0
    with pytest.raises(MeasureError, match="not positive"):
        density_at(NOISE_FREQ_HZ, zero, 10e6)
    with pytest.raises(MeasureError, match="complex"):
        density_at(NOISE_FREQ_HZ, density + 1e-12j, 10e6)


RESISTOR_NOISE_DECK = """lone resistor, written like the noise bench
.temp 27
Vin in 0 dc 0 ac 1
R1 in out {r_ohm:.9g}
* A noiseless load on its own supply gives noise_op.txt a known 1 mA.
Vdd vdd 0 1.2
Rsup vdd 0 1.2k noisy=0
.control
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma $&idd_ma" > noise_op.txt
noise v(out) vin dec 20 1meg 100meg
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
"""


def test_noise_of_a_lone_resistor(kit, tmp_path):
    # Unity gain from Vin to the open far end, so the input-referred density is sqrt(4 k T R):
    # sqrt(4 x 1.380649e-23 x 300.15 K x 1 kOhm) = 4.0714 nV/sqrt(Hz).
    r_ohm = 1e3
    folder = run_deck(kit, RESISTOR_NOISE_DECK.format(r_ohm=r_ohm), tmp_path / "resistor", "resistor",
                      outputs=["noise.raw", "noise_op.txt"])

    measured = dict(figures("noise", folder))
    assert measured["vn_in_nv"] == pytest.approx(1e9 * math.sqrt(4 * BOLTZMANN * 300.15 * r_ohm), rel=5e-3)
    assert measured["idd_ma"] == pytest.approx(1.0, rel=1e-9)


# BROKEN BENCH FILES

def cut(path, keep):
    data = path.read_bytes()
    path.write_bytes(data[:keep(len(data))])


def rename_trace(path, old, new):
    header, binary = path.read_bytes().split(b"Binary:\n", 1)
    assert old.encode() in header
    path.write_bytes(header.replace(old.encode(), new.encode()) + b"Binary:\n" + binary)


AC_BREAKS = {
    "code 0 missing": lambda folder: (folder / "ac_code0.raw").unlink(),
    "code 31 cut in half": lambda folder: cut(folder / "ac_code31.raw", lambda size: size // 2),
    "code 31 one byte short": lambda folder: cut(folder / "ac_code31.raw", lambda size: size - 1),
    "code 0 empty": lambda folder: cut(folder / "ac_code0.raw", lambda size: 0),
    "code 0 header only": lambda folder: cut(folder / "ac_code0.raw", lambda size: 300),
    "code 31 text": lambda folder: (folder / "ac_code31.raw").write_text("Error: no such vector v(outp)\n"),
    "code 0 without v(outn)": lambda folder: rename_trace(folder / "ac_code0.raw", "v(outn)", "v(outx)"),
    "code 31 noise plot": lambda folder: shutil.copy(folder.parent / "noise.raw", folder / "ac_code31.raw"),
}


@pytest.mark.parametrize("case", sorted(AC_BREAKS))
def test_broken_ac_files_fail(bench_cases, tmp_path, case):
    folder = bench_copy(bench_cases, tmp_path, "ac")
    shutil.copy(bench_cases / "noise" / "noise.raw", tmp_path)
    AC_BREAKS[case](folder)
    with pytest.raises(MeasureError):
        figures("ac", folder)


@pytest.mark.parametrize("name, message", [
    ("codes_31_lines.txt", "31 lines"),
    ("codes_33_lines.txt", "33 lines"),
    ("codes_swapped.txt", "holds code 17, expected code 16"),
    ("codes_three_fields.txt", "line 6 is not a code and three numbers"),
    ("codes_unset.txt", "line 21 is not a code and three numbers"),
    ("codes_nan.txt", "line 10 is not a code and three numbers"),
    ("codes_overflow.txt", "line 4 holds a value out of range"),
])
def test_broken_codes_files_fail(repo, name, message):
    with pytest.raises(MeasureError, match=message):
        read_codes(repo / "tests" / "cases" / "benches" / "broken" / name)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures("codes", tmp_path)


NOISE_BREAKS = {
    "noise.raw missing": lambda folder: (folder / "noise.raw").unlink(),
    "noise_op.txt missing": lambda folder: (folder / "noise_op.txt").unlink(),
    "noise.raw cut in half": lambda folder: cut(folder / "noise.raw", lambda size: size // 2),
    "noise.raw without inoise": lambda folder: rename_trace(folder / "noise.raw", "inoise_spectrum", "xnoise_spectrum"),
    "noise.raw from the ac bench": lambda folder: shutil.copy(folder.parent / "ac_code31.raw", folder / "noise.raw"),
    "noise_op.txt binary": lambda folder: (folder / "noise_op.txt").write_bytes(b"\xff\xfe idd_ma"),
}


@pytest.mark.parametrize("case", sorted(NOISE_BREAKS))
def test_broken_noise_files_fail(bench_cases, tmp_path, case):
    folder = bench_copy(bench_cases, tmp_path, "noise")
    shutil.copy(bench_cases / "ac" / "ac_code31.raw", tmp_path)
    NOISE_BREAKS[case](folder)
    with pytest.raises(MeasureError):
        figures("noise", folder)


@pytest.mark.parametrize("name", ["noise_op_no_value.txt", "noise_op_twice.txt", "noise_op_unit.txt"])
def test_broken_noise_op_files_fail(repo, name):
    with pytest.raises(MeasureError, match="exactly one line"):
        read_noise_op(repo / "tests" / "cases" / "benches" / "broken" / name)
