import math
import shutil

import numpy as np
import pytest

from gemsize.measure import (MeasureError, bandwidth_3db, compression_point, density_at, dnl_lsb, intercept_point,
                             lower, magnitude_at, pulse_arrivals, settling_residues, tone)
from gemsize.post import ac_response, figures, read_codes, read_noise_op
from gemsize.spice import run_deck

# ngspice spreads the ac bench's 216 points evenly in log f from 1 MHz to 20 GHz, about 50 a decade.
AC_FREQ_HZ = np.geomspace(1e6, 20e9, 216)
NOISE_FREQ_HZ = np.geomspace(1e6, 100e6, 41)
BOLTZMANN = 1.380649e-23
UNIT_GAIN = 0.142153  # code 16 of the tt codes bench, so one LSB is 0.284306
LSB = 2 * UNIT_GAIN
TONE_HZ = 10e6
A1, A3 = 4.0, -8.0  # V/V and 1/V^2
PERIOD_S, WIDTH_S, EDGE_S, START_S = 10e-9, 1e-9, 50e-12, 2e-9


def pole(gain, fc_hz):
    return gain / (1 + 1j * AC_FREQ_HZ / fc_hz)


def gain_line():
    return np.array([(2 * code - 31) * UNIT_GAIN for code in range(32)])


def bench_copy(bench_cases, tmp_path, bench):
    return shutil.copytree(bench_cases / bench, tmp_path / bench)


def uneven_times(end_s, points):
    """Times from 0 to end_s whose steps are drawn between half and one and a half times their mean."""
    steps = np.random.default_rng(13).uniform(0.5, 1.5, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) * end_s / steps.sum()))


def pulse_train(heights, baseline_v=0.0):
    """A trapezoidal pulse train on uneven steps, with a sample at every corner as ngspice places one."""
    corners_s, corner_v = [0.0], [baseline_v]
    for index, height_v in enumerate(heights):
        start_s = START_S + index * PERIOD_S
        corners_s += [start_s, start_s + EDGE_S, start_s + EDGE_S + WIDTH_S, start_s + 2 * EDGE_S + WIDTH_S]
        corner_v += [baseline_v, baseline_v + height_v, baseline_v + height_v, baseline_v]
    end_s = START_S + len(heights) * PERIOD_S
    corners_s.append(end_s)
    corner_v.append(baseline_v)
    time_s = np.union1d(uneven_times(end_s, 4000), corners_s)
    return time_s, np.interp(time_s, corners_s, corner_v)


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
    assert density_at(NOISE_FREQ_HZ, density, 10e6) == pytest.approx(3e-9 / math.sqrt(10), rel=1e-9, abs=0)
    assert density_at(NOISE_FREQ_HZ, density, 15e6) == pytest.approx(3e-9 / math.sqrt(15), rel=1e-9, abs=0)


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


# TRANSIENT TONES

def test_tone_of_a_coarse_uniform_record():
    # Linear interpolation between 8 samples a cycle scales the fundamental by sinc^2(pi / 8) = 0.949641,
    # so 300 mV at 0.7 rad reads 284.89 mV at 0.7 rad over any whole number of cycles.
    time_s = np.arange(25) / (8 * TONE_HZ)
    values = 0.3 * np.cos(2 * math.pi * TONE_HZ * time_s + 0.7)
    expected = 0.3 * np.exp(0.7j) * (math.sin(math.pi / 8) / (math.pi / 8)) ** 2
    for cycles in (1, 2, 3):
        assert tone(time_s, values, TONE_HZ, cycles / TONE_HZ) == pytest.approx(expected, rel=1e-12)


def test_tone_across_steps_far_shorter_than_a_cycle():
    # Samples placed on the straight line between two others, 1e-6 and 1e-12 of a step after them (as
    # ngspice cuts its step at a breakpoint), leave the piecewise-linear record and its tone unchanged.
    time_s = np.arange(25) / (8 * TONE_HZ)
    values = 0.3 * np.cos(2 * math.pi * TONE_HZ * time_s + 0.7)
    expected = tone(time_s, values, TONE_HZ, 2 / TONE_HZ)
    placed_s = np.union1d(time_s, time_s[5:20:3] + np.array([1e-6, 1e-12, 1e-6, 1e-12, 1e-6]) * time_s[1])
    placed = np.interp(placed_s, time_s, values)
    assert tone(placed_s, placed, TONE_HZ, 2 / TONE_HZ) == pytest.approx(expected, rel=1e-12)


def test_tone_of_a_dense_uneven_record():
    # About 6000 uneven steps a cycle keep the interpolation loss near (2 pi / 6000)^2 / 12 = 1e-7. Over
    # the 10 whole cycles of the 1 us window the 50 mV offset and the 20 mV third harmonic add nothing.
    time_s = uneven_times(1.25e-6, 75000)
    omega = 2 * math.pi * TONE_HZ
    values = 0.05 + 0.3 * np.cos(omega * time_s + 0.7) + 0.02 * np.cos(3 * omega * time_s)
    assert tone(time_s, values, TONE_HZ, 1e-6) == pytest.approx(0.3 * np.exp(0.7j), rel=1e-6)


def test_tone_reads_only_the_last_window():
    # A 500 mV sine that stops at 0.25 us, where it crosses zero, lies wholly before the window, whose
    # edge falls between two samples.
    time_s = uneven_times(1.25e-6, 75000)
    omega = 2 * math.pi * TONE_HZ
    values = 0.3 * np.cos(omega * time_s + 0.7) + 0.5 * np.sin(omega * time_s) * (time_s < 0.25e-6)
    assert tone(time_s, values, TONE_HZ, 1e-6) == pytest.approx(0.3 * np.exp(0.7j), rel=1e-6)


@pytest.mark.parametrize("freq_hz, window_s", [
    (10e6, 1e-6),
    (10e6, (10 + 0.9e-6) / 10e6),
], ids=["10 cycles", "10 cycles and 0.9e-6"])
def test_tone_window_of_whole_cycles(freq_hz, window_s):
    time_s = uneven_times(1.25e-6, 75000)
    values = 0.3 * np.cos(2 * math.pi * freq_hz * time_s)
    assert abs(tone(time_s, values, freq_hz, window_s)) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("freq_hz, window_s", [
    (10.5e6, 1e-6),
    (10e6, (10 + 1.1e-6) / 10e6),
    (10e6, 0.9e-6 / 10e6),
], ids=["10.5 cycles", "10 cycles and 1.1e-6", "0.9e-6 cycles"])
def test_tone_window_of_part_cycles_fails(freq_hz, window_s):
    time_s = uneven_times(1.25e-6, 20000)
    values = 0.3 * np.cos(2 * math.pi * freq_hz * time_s)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(time_s, values, freq_hz, window_s)


@pytest.mark.parametrize("cycles, passes", [(1.0, True), (0.999, False), (1 - 0.5e-9, True), (1 - 2e-9, False)])
def test_tone_needs_a_record_as_long_as_its_window(cycles, passes):
    # 6000 even steps a cycle lower the amplitude by (2 pi / 6000)^2 / 12 = 9e-8. A record short of the
    # window by less than 1e-9 of it is taken as long enough, to allow for rounding of the end time.
    time_s = np.linspace(0, cycles / TONE_HZ, 6001)
    values = 0.3 * np.cos(2 * math.pi * TONE_HZ * time_s + 0.7)
    if passes:
        assert tone(time_s, values, TONE_HZ, 1 / TONE_HZ) == pytest.approx(0.3 * np.exp(0.7j), rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="shorter than"):
            tone(time_s, values, TONE_HZ, 1 / TONE_HZ)


@pytest.mark.parametrize("value", [0, -10e6, math.nan, math.inf, None, "10e6"])
def test_tone_refuses_a_frequency_or_window_that_is_not_positive(value):
    time_s = uneven_times(1.25e-6, 20000)
    values = 0.3 * np.cos(2 * math.pi * TONE_HZ * time_s)
    with pytest.raises(MeasureError, match="frequency"):
        tone(time_s, values, value, 1e-6)
    with pytest.raises(MeasureError, match="window"):
        tone(time_s, values, TONE_HZ, value)


def broken_records():
    time_s, values = pulse_train([0.05, 0.05, 0.05])
    with_nan = values.copy()
    with_nan[100] = math.nan
    with_inf = values.copy()
    with_inf[100] = math.inf
    repeated = time_s.copy()
    repeated[50] = repeated[49]
    return {
        "one point": (time_s[:1], values[:1]),
        "nan": (time_s, with_nan),
        "inf": (time_s, with_inf),
        "repeated time": (repeated, values),
        "falling time": (time_s[::-1], values),
        "negative start": (time_s - 1e-9, values),
        "unequal lengths": (time_s, values[:-1]),
        "text": (time_s, np.array(["1"] * len(time_s))),
        "two rows": (time_s, np.vstack([values, values])),
        "complex": (time_s, values + 1e-3j),
        "missing": (time_s, None),
        "ragged": (time_s, [*values[:-1], [values[-1]]]),
    }


def test_unbroken_record_is_read():
    time_s, values = pulse_train([0.05, 0.05, 0.05])
    assert abs(tone(time_s, values, 1 / PERIOD_S, PERIOD_S)) > 0
    assert len(pulse_arrivals(time_s, values)) == 3
    assert len(settling_residues(time_s, values, [START_S, START_S + PERIOD_S])) == 1


@pytest.mark.parametrize("case", sorted(broken_records()))
def test_broken_record_fails(case):
    time_s, values = broken_records()[case]
    with pytest.raises(MeasureError):
        tone(time_s, values, 1 / PERIOD_S, PERIOD_S)
    with pytest.raises(MeasureError):
        pulse_arrivals(time_s, values)
    with pytest.raises(MeasureError):
        settling_residues(time_s, values, [START_S, START_S + PERIOD_S])


# COMPRESSION

def cubic_fundamentals(amplitudes):
    """Fundamental output of y = a1 x + a3 x^3 for one tone of each amplitude."""
    amplitudes = np.asarray(amplitudes)
    return A1 * amplitudes + 0.75 * A3 * amplitudes ** 3


def compression_input(lowest_v, drop_db=1.0):
    """Input amplitude where the cubic's gain is drop_db under its gain at lowest_v."""
    slope = 0.75 * A3 / A1
    return math.sqrt((10 ** (-drop_db / 20) * (1 + slope * lowest_v ** 2) - 1) / slope)


def test_compression_of_a_cubic_with_levels_6db_apart():
    # The gain of 4 x - 8 x^3 is 4 (1 - 1.5 A^2), so with the lowest level at 10 mV it is 1 dB down where
    # 1 - 1.5 A^2 = 0.891251 x 0.99985, at 269.42 mV, between the levels at 160 mV (0.339 dB down) and
    # 320 mV (1.447 dB down). The output there is 269.42 mV x 4 x 0.99985 x 0.891251 = 960.35 mV.
    amplitudes = 0.01 * 2.0 ** np.arange(7)
    input_v, output_v = compression_point(amplitudes, cubic_fundamentals(amplitudes))
    assert input_v == pytest.approx(compression_input(0.01), rel=1e-12)
    assert output_v == pytest.approx(compression_input(0.01) * A1 * (1 - 1.5e-4) * 10 ** (-1 / 20), rel=1e-12)
    assert input_v == pytest.approx(0.26942, rel=1e-4)

    # Against a1 itself A^2 = (1 - 10^(-1/20)) / (0.75 |a3 / a1|) = 0.144999 |a1 / a3|, and the 10 mV
    # reference moves the point by 0.06 %.
    limit = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(A3 / A1)))
    assert math.sqrt(0.145 * abs(A1 / A3)) == pytest.approx(limit, rel=1e-3)
    assert input_v == pytest.approx(math.sqrt(0.145 * abs(A1 / A3)), rel=1e-3)


@pytest.mark.parametrize("order", [[6, 5, 4, 3, 2, 1, 0], [3, 0, 6, 1, 5, 2, 4]], ids=["falling", "shuffled"])
def test_compression_levels_in_any_order(order):
    amplitudes = (0.01 * 2.0 ** np.arange(7))[order]
    input_v, output_v = compression_point(amplitudes, cubic_fundamentals(amplitudes))
    assert input_v == pytest.approx(compression_input(0.01), rel=1e-12)
    assert output_v == pytest.approx(compression_input(0.01) * A1 * (1 - 1.5e-4) * 10 ** (-1 / 20), rel=1e-12)


def test_compression_between_levels_just_above_and_just_below_1db():
    amplitudes = [0.01, compression_input(0.01, 0.999), compression_input(0.01, 1.001)]
    input_v, _ = compression_point(amplitudes, cubic_fundamentals(amplitudes))
    assert input_v == pytest.approx(compression_input(0.01), rel=1e-9)


def test_compression_just_short_of_and_just_past_1db():
    short = [0.01, 0.1, compression_input(0.01, 0.999)]
    with pytest.raises(MeasureError, match="never falls 1 dB.* 0.9990 dB"):
        compression_point(short, cubic_fundamentals(short))
    past = [0.01, 0.1, compression_input(0.01, 1.001)]
    assert compression_point(past, cubic_fundamentals(past))[0] == pytest.approx(compression_input(0.01), rel=1e-9)


def test_compression_for_another_drop():
    # The cubic is 3 dB down where 1 - 1.5 A^2 = 0.707946 x 0.99985, at 441.36 mV.
    amplitudes = 0.01 * 2.0 ** np.arange(7)
    input_v, _ = compression_point(amplitudes, cubic_fundamentals(amplitudes), drop_db=3.0)
    assert input_v == pytest.approx(compression_input(0.01, 3.0), rel=1e-12)
    assert input_v == pytest.approx(0.44136, rel=1e-4)


@pytest.mark.parametrize("amplitudes, fundamentals", [
    ([0.01, 0.3], [0.04, 0.876]),
    ([0.01, 0.3, 0.3], [0.04, 0.876, 0.876]),
    ([0.0, 0.1, 0.3], [0.0, 0.394, 0.876]),
    ([0.01, 0.1, 0.3], [0.04, -0.394, 0.876]),
    ([0.01, math.nan, 0.3], [0.04, 0.394, 0.876]),
    ([0.01, 0.1, 0.3], [0.04, 0.394, math.inf]),
    ([0.01, 0.1, 0.3], [0.04, 0.394]),
    (["0.01", "0.1", "0.3"], [0.04, 0.394, 0.876]),
    ([0.01, 0.1, [0.3]], [0.04, 0.394, 0.876]),
    (None, [0.04, 0.394, 0.876]),
], ids=["two levels", "equal amplitudes", "zero", "negative", "nan", "inf", "unequal lengths", "text", "ragged",
        "missing"])
def test_compression_refuses_levels_it_cannot_judge(amplitudes, fundamentals):
    with pytest.raises(MeasureError):
        compression_point(amplitudes, fundamentals)


@pytest.mark.parametrize("drop_db", [0, -1.0, math.nan, None])
def test_compression_refuses_a_drop_that_is_not_positive(drop_db):
    amplitudes = 0.01 * 2.0 ** np.arange(7)
    with pytest.raises(MeasureError, match="drop"):
        compression_point(amplitudes, cubic_fundamentals(amplitudes), drop_db)


# INTERCEPT

def two_tone(amplitudes):
    """Fundamental and IM3 pairs of y = a1 x + a3 x^3 for two equal tones of each amplitude."""
    amplitudes = np.asarray(amplitudes)
    products = 0.75 * abs(A3) * amplitudes ** 3
    return A1 * amplitudes + 2.25 * A3 * amplitudes ** 3, np.column_stack([products, products])


@pytest.mark.parametrize("amplitudes", [[0.01, 0.02], [0.02, 0.01]])
def test_intercept_of_a_cubic(amplitudes):
    # Two tones of A give a fundamental of 4 A - 18 A^3 and IM3 of 6 A^3, so the 10 mV level gives
    # sqrt((4 - 18 x 1e-4) / 6) = 816.31 mV, 0.023 % under the small-signal limit sqrt(4/3 x 4/8) = 816.50 mV.
    fundamentals, products = two_tone(amplitudes)
    iip3_v = intercept_point(amplitudes, fundamentals, products)
    assert iip3_v == pytest.approx(math.sqrt((A1 + 2.25 * A3 * 1e-4) / (0.75 * abs(A3))), rel=1e-12)
    assert iip3_v == pytest.approx(math.sqrt(4 / 3 * abs(A1 / A3)), rel=3e-4)


@pytest.mark.parametrize("low, high", [
    ([0.8e-6, 1e-6], [8e-6, 6.4e-6]),
    ([1e-6, 0.8e-6], [6.4e-6, 8e-6]),
], ids=["upper first", "lower first"])
def test_intercept_takes_the_larger_product(low, high):
    # The larger products, 1 uV at 10 mV and 8 uV at 20 mV, rise 3 dB/dB. With 40 mV of fundamental at
    # 10 mV the intercept is 10 mV x sqrt(40 mV / 1 uV) = 2 V, whichever sideband is the larger.
    assert intercept_point([0.01, 0.02], [0.04, 0.08], [low, high]) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("slope, passes", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_intercept_slope_limits(slope, passes):
    products = [[1e-6, 1e-6], [1e-6 * 2 ** slope] * 2]
    if passes:
        assert intercept_point([0.01, 0.02], [0.04, 0.08], products) == pytest.approx(2.0, rel=1e-12)
    else:
        with pytest.raises(MeasureError, match="small-signal"):
            intercept_point([0.01, 0.02], [0.04, 0.08], products)


@pytest.mark.parametrize("amplitudes, fundamentals, products", [
    ([0.01], [0.04], [[1e-6, 1e-6]]),
    ([0.01, 0.02, 0.04], [0.04, 0.08, 0.16], [[1e-6, 1e-6], [8e-6, 8e-6], [64e-6, 64e-6]]),
    ([0.01, 0.01], [0.04, 0.04], [[1e-6, 1e-6], [1e-6, 1e-6]]),
    ([0.01, 0.02], [0.04, 0.08], [[0.0, 1e-6], [8e-6, 8e-6]]),
    ([0.01, 0.02], [0.04, -0.08], [[1e-6, 1e-6], [8e-6, 8e-6]]),
    ([0.01, 0.02], [0.04, 0.08], [[1e-6, 1e-6], [math.nan, 8e-6]]),
    ([0.01, 0.02], [0.04, 0.08], [[1e-6, 1e-6, 1e-6], [8e-6, 8e-6, 8e-6]]),
    ([0.01, 0.02], [0.04, 0.08], [1e-6, 8e-6]),
    ([0.01, 0.02], [0.04], [[1e-6, 1e-6], [8e-6, 8e-6]]),
    ([0.01, 0.02], [0.04, 0.08], [["1e-6", "1e-6"], ["8e-6", "8e-6"]]),
    ([0.01, 0.02], [0.04, 0.08], [[1e-6, 1e-6], [8e-6]]),
    ([0.01, 0.02], [0.04, 0.08], None),
], ids=["one level", "three levels", "equal amplitudes", "zero product", "negative fundamental", "nan",
        "three products", "one product", "unequal lengths", "text", "ragged", "missing"])
def test_intercept_refuses_levels_it_cannot_judge(amplitudes, fundamentals, products):
    with pytest.raises(MeasureError):
        intercept_point(amplitudes, fundamentals, products)


@pytest.mark.parametrize("slope, slope_tolerance", [(math.nan, 0.3), (3.0, -0.1), (3.0, None)])
def test_intercept_refuses_a_slope_limit_that_is_not_a_number(slope, slope_tolerance):
    with pytest.raises(MeasureError, match="slope"):
        intercept_point([0.01, 0.02], [0.04, 0.08], [[1e-6, 1e-6], [8e-6, 8e-6]], slope, slope_tolerance)


# PULSE ARRIVALS

@pytest.mark.parametrize("heights", [[0.05, 0.05, 0.05], [0.05, 0.04, 0.03], [0.03, 0.04, 0.05]],
                         ids=["equal", "falling", "rising"])
@pytest.mark.parametrize("baseline_v", [0.0, 0.1])
def test_arrivals_of_a_pulse_train(heights, baseline_v):
    # Every pulse rises through half the tallest, 25 mV, and arrives at its first corner, 2 ns + k x 10 ns.
    # Times are compared with abs=0, because the default of pytest.approx would accept any time within 1 ps.
    time_s, values = pulse_train(heights, baseline_v)
    assert pulse_arrivals(time_s, values) == pytest.approx(START_S + PERIOD_S * np.arange(3), rel=1e-12, abs=0)


@pytest.mark.parametrize("fraction, moves", [(0.999e-3, True), (1.001e-3, False)])
def test_arrival_threshold(fraction, moves):
    # A sample placed on the first rise at 0.999e-3 of the height still counts as the baseline and
    # becomes the arrival, one at 1.001e-3 leaves the arrival at the corner.
    time_s, values = pulse_train([0.05, 0.05])
    placed_s = START_S + fraction * EDGE_S
    values = np.interp(np.union1d(time_s, [placed_s]), time_s, values)
    time_s = np.union1d(time_s, [placed_s])
    expected = [placed_s if moves else START_S, START_S + PERIOD_S]
    assert pulse_arrivals(time_s, values) == pytest.approx(expected, rel=1e-12, abs=0)


def test_arrival_needs_a_return_to_the_baseline():
    # The second rise starts from 10 % of the height, with no sample near the baseline since the first.
    time_s = np.arange(7) * 1e-9
    assert pulse_arrivals(time_s, [0, 0, 1, 1, 0, 0, 1]) == pytest.approx([1e-9, 5e-9], rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="rise after 5e-09 s"):
        pulse_arrivals(time_s, [0, 0, 1, 1, 0.1, 0.1, 1])


@pytest.mark.parametrize("values", [[0.1] * 5, [0.1, 0.05, 0.0, 0.05, 0.1]], ids=["flat", "falling"])
def test_arrivals_refuse_a_record_without_a_positive_pulse(values):
    with pytest.raises(MeasureError, match="no positive-going pulse"):
        pulse_arrivals(np.arange(5) * 1e-9, values)


@pytest.mark.parametrize("threshold", [-1e-3, 0.5, math.nan, None])
def test_arrivals_refuse_a_threshold_out_of_range(threshold):
    time_s, values = pulse_train([0.05, 0.05])
    with pytest.raises(MeasureError, match="threshold"):
        pulse_arrivals(time_s, values, threshold)


# SETTLING RESIDUES

def pulse_times(pulses):
    """Uneven steps over the pulses, with a sample at every arrival and at every pulse end."""
    starts_s = START_S + PERIOD_S * np.arange(pulses)
    end_s = START_S + pulses * PERIOD_S
    return np.union1d(uneven_times(end_s, 4000), np.concatenate((starts_s, starts_s + WIDTH_S, [end_s])))


def one_pole(time_s, tau_s, pulses):
    """Output of a single pole tau_s to rectangular 1 V pulses of WIDTH_S starting at START_S + k PERIOD_S."""
    output = np.zeros_like(time_s)
    for index in range(pulses):
        start_s = START_S + index * PERIOD_S
        for edge_s, sign in ((start_s, 1), (start_s + WIDTH_S, -1)):
            after = time_s >= edge_s
            output[after] += sign * (1 - np.exp(-(time_s[after] - edge_s) / tau_s))
    return output


@pytest.mark.parametrize("residue", [0.0101, 0.0099])
def test_residue_of_a_single_pole(residue):
    # A 1 ns pulse through one pole peaks at its end and decays as exp(-t / tau) for the 9 ns to the next
    # arrival, so tau = 9 ns / ln(1 / residue) (1.9586 ns and 1.9501 ns) leaves exactly that residue. The
    # second pulse decays from its own peak towards the same baseline and leaves the same.
    tau_s = (PERIOD_S - WIDTH_S) / math.log(1 / residue)
    time_s = pulse_times(3)
    residues = settling_residues(time_s, one_pole(time_s, tau_s, 3), START_S + PERIOD_S * np.arange(3))
    assert residues == pytest.approx([residue, residue], rel=1e-9)
    assert (residues[0] > 0.01) == (residue > 0.01)


def test_residue_of_a_slow_tail_that_accumulates():
    # 98 % through 1.5 ns and 2 % through 100 ns. A pole with q = exp(-1 ns / tau) and p = exp(-9 ns / tau)
    # ends pulse 1 at 1 - q and pulse 2 at (1 - q)(1 + p q), and leaves p times that at the next arrival:
    # 0.486583 and 0.487202 with p = 0.00247875 for the fast pole, 0.00995017 and 0.0189534 with
    # p = 0.913931 for the slow one. Both poles rise during a pulse and fall after it, so the peaks are at
    # the pulse ends and the residues are 0.28590 % and 0.32018 %.
    poles = ((0.98, 1.5e-9), (0.02, 100e-9))
    time_s = pulse_times(3)
    output = sum(weight * one_pole(time_s, tau_s, 3) for weight, tau_s in poles)

    expected = []
    for pulse in (1, 2):
        peak = left = 0.0
        for weight, tau_s in poles:
            q, p = math.exp(-WIDTH_S / tau_s), math.exp(-(PERIOD_S - WIDTH_S) / tau_s)
            at_end = (1 - q) * (1 + p * q) ** (pulse - 1)
            peak += weight * at_end
            left += weight * at_end * p
        expected.append(left / peak)
    assert expected == pytest.approx([0.0028590, 0.0032018], rel=1e-4)
    assert settling_residues(time_s, output, START_S + PERIOD_S * np.arange(3)) == pytest.approx(expected, rel=1e-9)


def test_residue_of_an_inverted_output():
    # A pulse that pulls a 0.6 V output down by 200 mV reads the same fractions as a positive one.
    tau_s = (PERIOD_S - WIDTH_S) / math.log(1 / 0.0101)
    time_s = pulse_times(3)
    residues = settling_residues(time_s, 0.6 - 0.2 * one_pole(time_s, tau_s, 3), START_S + PERIOD_S * np.arange(3))
    assert residues == pytest.approx([0.0101, 0.0101], rel=1e-9)


@pytest.mark.parametrize("swing", [[0.8, -1.2], [-1.2, 0.8], [-0.8, 1.2], [1.2, -0.8]])
def test_residue_takes_the_larger_swing(swing):
    # A ring of 0.8 V one way and 1.2 V the other about a 0.5 V baseline peaks at 1.2 V, so the 30 mV left
    # at the next arrival is 2.5 %.
    time_s = np.arange(5) * 1e-9
    values = 0.5 + np.array([0.0, *swing, 0.1, 0.03])
    assert settling_residues(time_s, values, [0.0, 4e-9]) == pytest.approx([0.025], rel=1e-12)


def test_residue_interpolates_at_arrivals_between_samples():
    # The output reads 0.3 V at 0.5 ns and 0.7 V at 3.5 ns, so from the 0.3 V baseline the peak is
    # 1.4 - 0.3 = 1.1 V and the residue 0.4 / 1.1 = 0.363636.
    time_s = np.arange(5) * 1e-9
    residues = settling_residues(time_s, [0.2, 0.4, 1.4, 0.9, 0.5], [0.5e-9, 3.5e-9])
    assert residues == pytest.approx([0.4 / 1.1], rel=1e-12)


@pytest.mark.parametrize("arrivals_s", [
    [2e-9],
    [2e-9, 2e-9],
    [12e-9, 2e-9],
    [-1e-9, 12e-9],
    [2e-9, 40e-9],
    [2e-9, math.nan],
    ["2e-9", "12e-9"],
    [[2e-9, 12e-9]],
], ids=["one", "equal", "falling", "before the record", "after the record", "nan", "text", "two rows"])
def test_residues_refuse_arrivals_they_cannot_use(arrivals_s):
    time_s = pulse_times(3)
    with pytest.raises(MeasureError, match="arrivals"):
        settling_residues(time_s, one_pole(time_s, 2e-9, 3), arrivals_s)


def test_residues_take_arrivals_up_to_the_record_ends():
    time_s = np.arange(5) * 1e-9
    values = [0.2, 0.4, 1.4, 0.9, 0.5]
    assert settling_residues(time_s, values, [0.0, 4e-9]) == pytest.approx([0.3 / 1.2], rel=1e-12)
    for arrivals_s in ([-1e-18, 4e-9], [0.0, 4e-9 * (1 + 1e-9)]):
        with pytest.raises(MeasureError, match="outside the record"):
            settling_residues(time_s, values, arrivals_s)


def test_residues_refuse_an_output_that_never_moves():
    time_s = pulse_times(3)
    with pytest.raises(MeasureError, match="no excursion from the baseline 0.6 V"):
        settling_residues(time_s, np.full(len(time_s), 0.6), START_S + PERIOD_S * np.arange(3))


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
