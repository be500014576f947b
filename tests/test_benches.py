import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from gemsize.measure import pulse_arrivals, tone
from gemsize.post import PostError, figures, p1db_levels, port_voltages

ONE_DB = 10 ** (-1 / 20)
A1, A3, A5 = 4.0, -30.0, -36000.0  # cubic.spice and fifth_order.spice, V/V, 1/V^2 and 1/V^4
TAU_S = 1e3 * 58e-12  # one_pole.spice
LIGHT_MPS = 299792458
PERIOD_S = 2 * 40 / LIGHT_MPS
EDGE_S, FLAT_S = 50e-12, 0.95e-9  # pulse.sp, 1 ns at half height


def post(repo, bench, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "gemsize.post", bench, "--dir", str(folder)], cwd=repo,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def cubic_p1db(standin_runs):
    return standin_runs / "p1db"


@pytest.fixture(scope="module")
def pole_pulse(standin_runs):
    return standin_runs / "pulse"


# OUTPUT 1 DB COMPRESSION

def cubic_op1db_mvppd(a1, a3, reference_v=5e-3):
    """Output 1 dB point of a1 x + a3 x^3 in mVppd, counted from the gain at the deck's 5 mV level."""
    curve = 0.75 * a3 / a1  # fundamental gain a1 (1 + curve A^2)
    reference = 1 + curve * reference_v ** 2
    amplitude_v = math.sqrt((ONE_DB * reference - 1) / curve)
    return 2e3 * amplitude_v * abs(a1) * reference * ONE_DB


def test_p1db_levels_of_a_cubic(cubic_p1db):
    # The gain falls 1 dB at 139 mV, so the doublings stop at 160 mV and the bracket from 80 mV is
    # narrowed three times at the geometric mean of its ends. The gain ratios there are 0.928, 0.898 and
    # 0.879 against 0.891.
    expected_mv = [5, 10, 20, 40, 80, 160]
    low_mv, high_mv = 80, 160
    for passes in (True, True, False):
        middle_mv = math.sqrt(low_mv * high_mv)
        expected_mv.append(middle_mv)
        low_mv, high_mv = (middle_mv, high_mv) if passes else (low_mv, middle_mv)
    levels = p1db_levels(cubic_p1db)
    assert [path.name for path in levels] == [f"p1db_{index}.raw" for index in range(9)]

    # The piecewise-linear DFT of the deck's 2 ns steps reads each amplitude 0.13 % low.
    measured_mv = []
    for path in levels:
        time_s, _, differential_input = port_voltages(path)
        measured_mv.append(1e3 * abs(tone(time_s, differential_input, 10e6, 100e-9)))
    assert measured_mv == pytest.approx(expected_mv, rel=5e-3)


def test_p1db_of_a_cubic(cubic_p1db):
    # The interpolation in A^2 is exact for a cubic. The DFT of a piecewise-linear record reads a 10 MHz
    # tone (pi f h)^2 / 3 low, 0.13 % at the deck's 2 ns steps, and it reads the input as low, so the
    # point comes out that much low. 0.5 % holds this with room for the step, and a doubled a3 moves the
    # point by 1 / sqrt(2).
    hand_mvppd = cubic_op1db_mvppd(A1, A3)
    assert hand_mvppd == pytest.approx(991.81, abs=0.01)
    assert figures("p1db", cubic_p1db) == [("op1db_mvppd", pytest.approx(hand_mvppd, rel=5e-3))]

    printed = figures("p1db", cubic_p1db)[0][1]
    assert abs(cubic_op1db_mvppd(A1, 2 * A3) / printed - 1) > 0.25



def test_p1db_of_a_cubic_already_compressed_at_10_mv(repo, run_standin, tmp_path):
    # With a3 = -8000 the gain at 10 mV is 0.85 of a1 (1.4 dB down), so the bracket is the 5 mV
    # reference and the first doubling, and the halvings fall between them.
    netlist = tmp_path / "steep.spice"
    netlist.write_text((repo / "tests" / "cases" / "benches" / "standins" / "cubic.spice").read_text()
                       .replace("a3=-30", "a3=-8000"))
    folder = run_standin("p1db", netlist, tmp_path / "p1db", ["p1db_0.raw"])

    assert len(p1db_levels(folder)) == 5
    assert figures("p1db", folder) == [("op1db_mvppd", pytest.approx(cubic_op1db_mvppd(A1, -8000.0), rel=5e-3))]

# INPUT IP3

def cubic_iip3_mvpk(a1, a3, amplitude_v=10e-3):
    """Input IP3 of a1 x + a3 x^3 extrapolated from two tones of amplitude_v each."""
    fundamental_v = abs(a1 * amplitude_v + 9 / 4 * a3 * amplitude_v ** 3)
    product_v = 0.75 * abs(a3) * amplitude_v ** 3
    return 1e3 * amplitude_v * math.sqrt(fundamental_v / product_v)


def test_iip3_of_a_cubic(standin_runs):
    # The deck's 2 ns steps read each tone 0.11 to 0.19 % low, (pi f h)^2 / 3 from 9 to 12 MHz. ngspice
    # also leaves the output samples up to 4.6 uV off the cubic of their own input, which is 0.35 % of
    # the 22.5 uV products at 10 mV. The intercept moved by less than 0.2 % in runs with 1 ns and 2 ns
    # steps, and 2e-3 still parts from the 420.2 mV that the 20 mV level would give.
    folder = standin_runs / "iip3"
    hand_mvpk = cubic_iip3_mvpk(A1, A3)
    assert hand_mvpk == pytest.approx(421.28, abs=0.01)
    assert cubic_iip3_mvpk(A1, A3, 20e-3) == pytest.approx(420.21, abs=0.01)
    assert figures("iip3", folder) == [("iip3_mvpk", pytest.approx(hand_mvpk, rel=2e-3))]

    # The textbook sqrt(4/3 |a1/a3|) ignores the 9/4 a3 A^3 compression of each fundamental, and lies
    # (9/8) (|a3|/a1) A^2 = 0.084 % above the extrapolated figure.
    textbook_mvpk = 1e3 * math.sqrt(4 / 3 * abs(A1 / A3))
    assert textbook_mvpk / hand_mvpk - 1 == pytest.approx(9 / 8 * abs(A3) / A1 * 1e-4, rel=1e-2)
    assert figures("iip3", folder)[0][1] == pytest.approx(textbook_mvpk, rel=3e-3)


def test_iip3_refuses_levels_outside_the_small_signal_region(run_standin, tmp_path):
    # With both tones at A, IM3 is 3/4 a3 A^3 + 25/8 a5 A^5, and 25/8 a5 / (3/4 a3) = 5000 / V^2 adds half
    # to the cubic's product at 10 mV and twice it at 20 mV, so the slope is 3 + log2(3 / 1.5) = 4.
    folder = run_standin("iip3", "fifth_order", tmp_path / "iip3", ["iip3_0.raw", "iip3_1.raw"])

    def product_v(amplitude_v):
        return abs(0.75 * A3 * amplitude_v ** 3 + 25 / 8 * A5 * amplitude_v ** 5)

    assert math.log2(product_v(20e-3) / product_v(10e-3)) == pytest.approx(4.0, rel=1e-9)
    with pytest.raises(PostError, match="outside the small-signal region") as refusal:
        figures("iip3", folder)
    slope = float(re.search(r"IM3 slope of (\S+) dB/dB", str(refusal.value)).group(1))
    assert slope == pytest.approx(4.0, abs=0.02)


# PULSE SETTLING

def pole_output(time_s, tau_s):
    """Output of a unit-gain pole driven by the deck's unit trapezoid starting at 0, as the sum of the
    four edge ramps, each giving (t - tau (1 - exp(-t / tau))) / EDGE_S."""
    def ramp(ramp_s):
        ramp_s = np.maximum(ramp_s, 0)
        return (ramp_s + tau_s * np.expm1(-ramp_s / tau_s)) / EDGE_S

    return (ramp(time_s) - ramp(time_s - EDGE_S) - ramp(time_s - EDGE_S - FLAT_S)
            + ramp(time_s - 2 * EDGE_S - FLAT_S))


def pole_residues_pct(tau_s):
    """Residue of the first two pulses through the pole, each peak taken on a 10 fs grid over its pulse."""
    pulse_s = np.linspace(0, 1.1e-9, 110001)
    peaks = [pole_output(pulse_s, tau_s).max(),
             (pole_output(PERIOD_S + pulse_s, tau_s) + pole_output(pulse_s, tau_s)).max()]
    left = [pole_output(PERIOD_S, tau_s), pole_output(2 * PERIOD_S, tau_s) + pole_output(PERIOD_S, tau_s)]
    return [100 * float(value / peak) for value, peak in zip(left, peaks)]


def test_pulse_residues_of_one_pole(pole_pulse):
    # ngspice's trapezoidal steps of 2 ns lose about (h / tau)^3 / 12 of the 58 ns decay a step, 0.045 %
    # over a period. The peak falls within 1 ps of the end of each pulse, where the deck's breakpoint
    # places a sample.
    hand_pct = pole_residues_pct(TAU_S)
    assert hand_pct == pytest.approx([1.02263, 1.02263], rel=1e-5)
    assert figures("pulse", pole_pulse) == [("residue_pct", pytest.approx(value, rel=1e-2)) for value in hand_pct]

    # A doubled tau would leave 10.1 %.
    assert pole_residues_pct(2 * TAU_S)[0] > 5


def test_pulse_cli_prints_one_residue_per_pulse_followed_by_a_next_one(repo, pole_pulse):
    result = post(repo, "pulse", pole_pulse)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    for line, value in zip(lines, pole_residues_pct(TAU_S)):
        name, printed = line.split(" = ")
        assert name == "residue_pct"
        assert float(printed) == pytest.approx(value, rel=1e-2)


def test_pulse_period_is_the_round_trip_of_40_m(repo, pole_pulse):
    time_s, _, differential_input = port_voltages(pole_pulse / "pulse.raw")
    arrivals_s = pulse_arrivals(time_s, differential_input)
    assert len(arrivals_s) == 3
    assert arrivals_s[0] == pytest.approx(10e-9, rel=1e-4)
    assert np.diff(arrivals_s) == pytest.approx([PERIOD_S, PERIOD_S], rel=1e-4)

    deck = (repo / "benches" / "pulse.sp").read_text()
    assert "3.75" not in deck
    assert "266" not in deck
