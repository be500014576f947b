import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from gemsize import predict
from gemsize.corner_tables import load_corner_tables
from gemsize.predict import Block, PredictError, compression, invert, mismatch, predict_corner, solve_bias
from gemsize.sizing_file import MosSize
from gemsize.spec import read_spec
from gemsize.table_files import TableError

UNITS = 31
FINGER_UM = 3.25
VINCM_V = 0.85
SWING_V = 0.3
CORNERS = ("tt", "ss_hot", "ff_cold")


def nmos(fingers, l_um):
    return MosSize("sg13_lv_nmos", round(fingers * FINGER_UM, 6), l_um, fingers)


# The sizes that the sizer gave the small spec for pair 6.5/0.13 um, load width 4 um and tail length 0.5 um,
# when IREF was fixed at 65 uA
BLOCK = Block(
    pair=nmos(2, 0.13),
    switch=nmos(4, 0.13),
    tail=nmos(8, 0.5),
    ref=nmos(4, 0.5),
    inverter_n=nmos(1, 0.13),
    inverter_p=MosSize("sg13_lv_pmos", FINGER_UM, 0.13, 1),
    load_w_um=4.0,
    load_l_um=4.58,
    vincm_v=VINCM_V,
    iref_a=65e-6,
    cload_f=300e-15,
    wiring_f=50e-15,
    coupling_f=0.0,
)


@pytest.fixture(scope="module")
def corner_tables(repo, table_cases):
    spec = read_spec(repo / "tests" / "cases" / "sizing" / "small.toml")
    return {tables.corner.name: tables for tables in load_corner_tables(spec, table_cases)}


def hand_output(block, tables, bias):
    """Return gm of one pair device and the output resistance, looked up point by point."""
    on_source = bias.vs_v
    off_source = bias.vout_v
    values = {}
    for name, source in (("on", on_source), ("off", off_source)):
        point = dict(l_um=block.pair.l_um, vgs_v=VINCM_V - source, vds_v=bias.vout_v - source, vsb_v=source)
        values[name] = {quantity: tables.nmos.lookup(quantity, **point) * block.pair.width_um
                        for quantity in ("gm", "gds", "cdd")}
    load = tables.rppd.r_ohm(block.load_w_um, block.load_l_um)
    gds_total = UNITS * (values["on"]["gds"] + values["off"]["gds"])
    r_out = 1 / (1 / load + gds_total)
    return values, load, r_out


def pair_current(block, tables, bias):
    return tables.nmos.lookup("id", l_um=block.pair.l_um, vgs_v=VINCM_V - bias.vs_v, vds_v=bias.vout_v - bias.vs_v,
                              vsb_v=bias.vs_v) * block.pair.width_um


# BIAS

@pytest.mark.parametrize("corner", CORNERS)
def test_bias_holds_by_hand(corner_tables, corner):
    tables = corner_tables[corner]
    nmos_table = tables.nmos
    bias = solve_bias(BLOCK, tables)
    load = tables.rppd.r_ohm(BLOCK.load_w_um, BLOCK.load_l_um)

    tail = nmos_table.lookup("id", l_um=0.5, vgs_v=bias.vgs_ref_v, vds_v=bias.vt_v) * BLOCK.tail.width_um
    reference = nmos_table.lookup("id", l_um=0.5, vgs_v=bias.vgs_ref_v, vds_v=bias.vgs_ref_v) * BLOCK.ref.width_um
    switch = nmos_table.lookup("id", l_um=0.13, vgs_v=1.2 - bias.vt_v, vds_v=bias.vs_v - bias.vt_v,
                               vsb_v=bias.vt_v) * BLOCK.switch.width_um

    assert bias.r_load_ohm == load
    assert bias.i_tail_a == pytest.approx(tail, rel=1e-9)
    assert pair_current(BLOCK, tables, bias) == pytest.approx(tail / 2, rel=5e-3)
    assert reference == pytest.approx(65e-6, rel=5e-3)
    assert switch == pytest.approx(tail, rel=5e-3)
    assert bias.vout_v == pytest.approx(1.2 - load * UNITS * tail / 2, rel=1e-9)


def test_bias_settles_where_the_outputs_sit_low(corner_tables):
    # The sizer reaches this block when its corner tables start at ff_cold. Its outputs sit near
    # 0.54 V at ss_hot, where a longer iteration finds the bias.
    low = replace(BLOCK, switch=nmos(8, 0.13), tail=nmos(16, 0.5), ref=MosSize("sg13_lv_nmos", 26.4, 0.5, 1),
                  load_l_um=5.12)
    tables = corner_tables["ss_hot"]

    bias = solve_bias(low, tables)

    assert pair_current(low, tables, bias) == pytest.approx(bias.i_tail_a / 2, rel=5e-3)


# GAIN AND BANDWIDTH

@pytest.mark.parametrize("corner", CORNERS)
def test_gain_is_gm_into_the_load_beside_every_drain(corner_tables, corner):
    tables = corner_tables[corner]
    bias = solve_bias(BLOCK, tables)
    values, _, r_out = hand_output(BLOCK, tables, bias)

    prediction = predict_corner(BLOCK, tables, SWING_V)

    assert prediction["gain"] == pytest.approx(UNITS * values["on"]["gm"] * r_out, rel=1e-9)
    assert prediction["gain_db"] == pytest.approx(20 * math.log10(UNITS * values["on"]["gm"] * r_out), rel=1e-9)
    assert prediction["r_out_ohm"] == pytest.approx(r_out, rel=1e-9)


@pytest.mark.parametrize("vout_v", [0.5, 0.75])
def test_off_pair_source_sits_at_the_outputs(corner_tables, vout_v):
    # The floating source rises to the outputs, so the off devices have no drain-source voltage.
    tables = corner_tables["tt"]
    bias = replace(solve_bias(BLOCK, tables), vout_v=vout_v)

    gds_off = predict.pair_lookup(BLOCK, tables, bias, "gds", off=True)

    expected = tables.nmos.lookup("gds", l_um=0.13, vgs_v=VINCM_V - vout_v, vds_v=0.0, vsb_v=vout_v) * 6.5
    assert gds_off == pytest.approx(expected, rel=1e-12)


def test_off_pair_source_stays_at_vincm_under_high_outputs(corner_tables):
    tables = corner_tables["tt"]
    block = replace(BLOCK, vincm_v=0.7)
    bias = replace(solve_bias(BLOCK, tables), vout_v=0.75)

    cdd_off = predict.pair_lookup(block, tables, bias, "cdd", off=True)

    expected = tables.nmos.lookup("cdd", l_um=0.13, vgs_v=0.0, vds_v=0.05, vsb_v=0.7) * 6.5
    assert cdd_off == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_cout_terms_add_up_and_set_the_bandwidth(corner_tables, corner):
    tables = corner_tables[corner]
    block = replace(BLOCK, coupling_f=10e-15)
    bias = solve_bias(block, tables)
    values, _, r_out = hand_output(block, tables, bias)

    prediction = predict_corner(block, tables, SWING_V)
    terms = prediction["cout_terms_f"]

    assert sum(terms.values()) == pytest.approx(prediction["cout_f"], rel=1e-12)
    assert terms["on_drains"] == pytest.approx(UNITS * values["on"]["cdd"], rel=1e-9)
    assert terms["off_drains"] == pytest.approx(UNITS * values["off"]["cdd"], rel=1e-9)
    assert terms["load_resistor"] == tables.rppd.c_f(4.0, 4.58)
    assert terms["cload"] == pytest.approx(600e-15, rel=1e-12)
    assert terms["wiring"] == pytest.approx(70e-15, rel=1e-12)
    assert prediction["bw_hz"] == pytest.approx(1 / (2 * math.pi * r_out * prediction["cout_f"]), rel=1e-9)


# INVERSE OF A SAMPLED CURVE

GRID = np.array([0.1, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0, 8.0], [8.0, 4.0, 2.0, 1.0]])
def test_invert_reads_rising_and_falling_curves(values):
    rising = values[0] < values[-1]

    assert invert(values, GRID, 6.0, "current") == pytest.approx(0.35 if rising else 0.15)
    assert invert(values, GRID, 1.0, "current") == pytest.approx(0.1 if rising else 0.4)
    assert invert(values, GRID, 8.0, "current") == pytest.approx(0.4 if rising else 0.1)


@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0, 8.0], [8.0, 4.0, 2.0, 1.0]])
@pytest.mark.parametrize("target", [1.0 - 1e-9, 8.0 + 1e-9])
def test_invert_just_outside_either_end_fails(values, target):
    with pytest.raises(PredictError, match=r"^current of .* lies outside the 1 to 8 that the tables reach$"):
        invert(values, GRID, target, "current")


def test_invert_of_a_curve_that_turns_fails():
    with pytest.raises(PredictError, match=r"^current is not monotonic over its search range$"):
        invert([1.0, 4.0, 2.0, 8.0], GRID, 3.0, "current")


# COMPRESSION

SQUARE_K = 200e-6  # A/V^2 per um
SQUARE_VT = 0.4
SQUARE_TAIL = 120e-6
SQUARE_WIDTH = 6.5
SQUARE_LOAD = 100.0  # ohm, one load resistor
SQUARE_KW = SQUARE_K * SQUARE_WIDTH
SQUARE_VDD = 0.85  # V, which keeps MB1 and MB2 below threshold over the swing of the 100 ohm load
EDGE_VDD = 1.2  # V, under the loads of 280 to 400 ohm that pull OUTN down towards SA


class SquareLaw:
    """An NMOS table stand-in with id = k/2 (vgs - vt)^2 per um above vt at every drain voltage.

    Like Table, it refuses a point off its grid. A falling stand-in turns back above a VGS,
    gm_scale gives a gm out of step with the current, and idle_gds is the gds (S per um) of a device
    with no VDS, such as the off pair at the bias.
    """

    def __init__(self, falling_above_v=None, gm_scale=1.0, idle_gds=0.0):
        self.axes = {"vgs_v": np.linspace(0.0, 1.2, 121), "vds_v": np.linspace(0.0, 1.2, 25),
                     "vsb_v": np.linspace(0.0, 0.8, 9)}
        self.falling_above_v = falling_above_v
        self.gm_scale = gm_scale
        self.idle_gds = idle_gds

    def lookup(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        points = [np.asarray(values, dtype=float) for values in (vgs_v, vds_v, vsb_v)]
        for name, values in zip(("vgs_v", "vds_v", "vsb_v"), points):
            if not np.all((values >= self.axes[name][0]) & (values <= self.axes[name][-1])):
                raise TableError(f"{name} is outside the stand-in's grid")
        vgs, vds, _ = np.broadcast_arrays(*points)
        if self.falling_above_v is not None:
            vgs = np.where(vgs > self.falling_above_v, 2 * self.falling_above_v - vgs, vgs)
        overdrive = np.maximum(vgs - SQUARE_VT, 0.0)
        values = {"id": SQUARE_K / 2 * overdrive ** 2, "gm": self.gm_scale * SQUARE_K * overdrive,
                  "gds": np.where(vds == 0, self.idle_gds, 0.0)}[quantity]
        return float(values) if values.ndim == 0 else values


def square_law_parts(load_ohm=SQUARE_LOAD, vdd_v=SQUARE_VDD, falling_above_v=None, gm_scale=1.0, idle_gds=0.0):
    block = SimpleNamespace(pair=SimpleNamespace(l_um=0.13, width_um=SQUARE_WIDTH), vincm_v=VINCM_V)
    bias = SimpleNamespace(vdd_v=vdd_v, r_load_ohm=load_ohm, i_tail_a=SQUARE_TAIL,
                           vout_v=vdd_v - UNITS * load_ohm * SQUARE_TAIL / 2,
                           vs_v=VINCM_V - SQUARE_VT - math.sqrt(SQUARE_TAIL / SQUARE_KW))
    return block, SimpleNamespace(nmos=SquareLaw(falling_above_v, gm_scale, idle_gds)), bias


def square_law_steered(vid):
    """Return the drain current of the device on the positive input less the other's."""
    inside = np.abs(vid) < math.sqrt(2 * SQUARE_TAIL / SQUARE_KW)
    root = np.sqrt(np.where(inside, SQUARE_TAIL / SQUARE_KW - vid ** 2 / 4, 0.0))
    return np.where(inside, SQUARE_KW * vid * root, np.sign(vid) * SQUARE_TAIL)


def square_law_ma1(vid):
    """Return the drain current of MA1 and the common source of the pair."""
    current = (SQUARE_TAIL + square_law_steered(vid)) / 2
    return current, VINCM_V + vid / 2 - SQUARE_VT - np.sqrt(2 * current / SQUARE_KW)


def square_law_off_current(vid, load_ohm, vdd_v):
    """Return the current through MB1 and MB2 in series from the high output to the low one.

    For a positive input, MB2 conducts from SB to OUTN with OUTN as its source, and in saturation
    its current kW/2 (VINN - VOUTN - vt)^2 does not depend on SB. It lifts OUTN by the load times
    that current, so the overdrive x solves kW/2 R x^2 + x = u, where u is the overdrive that OUTN
    would give without it and R is 31 loads. MB1 carries the same current at SB = VOUTN + vid.
    """
    magnitude = np.abs(vid)
    load = UNITS * load_ohm
    current, _ = square_law_ma1(magnitude)
    overdrive = np.maximum(VINCM_V - magnitude / 2 - SQUARE_VT - (vdd_v - load * current), 0.0)
    own = (np.sqrt(1 + 2 * SQUARE_KW * load * overdrive) - 1) / (SQUARE_KW * load)
    return np.sign(vid) * (overdrive - own) / load


def square_law_current(vid, load_ohm=SQUARE_LOAD, vdd_v=SQUARE_VDD):
    """Return the steered current less twice the off pair's, which the loads turn into the output."""
    return square_law_steered(vid) - 2 * square_law_off_current(vid, load_ohm, vdd_v)


def square_law_fundamental(amplitude, load_ohm=SQUARE_LOAD, vdd_v=SQUARE_VDD, samples=8192):
    """Return the fundamental of the output current over one period, by FFT."""
    vid = amplitude * np.sin(2 * np.pi * np.arange(samples) / samples)
    return 2 * abs(np.fft.rfft(square_law_current(vid, load_ohm, vdd_v))[1]) / samples


def square_law_compression(gain_scale=1.0, load_ohm=SQUARE_LOAD, vdd_v=SQUARE_VDD):
    """Return the peak input and the fundamental of the output current at 1 dB below gain_scale
    times the small-signal gain."""
    slope = gain_scale * math.sqrt(SQUARE_KW * SQUARE_TAIL)
    amplitude = brentq(lambda value: square_law_fundamental(value, load_ohm, vdd_v) / (slope * value)
                       - 10 ** (-1 / 20), 1e-3, 0.5, xtol=1e-9)
    return amplitude, square_law_fundamental(amplitude, load_ohm, vdd_v)


def square_law_drain_source(vid, load_ohm):
    """Return MA1's drain-source voltage at EDGE_VDD, with OUTN lifted by the off pair's current."""
    current, source = square_law_ma1(vid)
    return EDGE_VDD - UNITS * load_ohm * (current - square_law_off_current(vid, load_ohm, EDGE_VDD)) - source


def square_law_edge_load():
    """Return the load at which MA1's drain falls to its source at EDGE_VDD at the peak of the 1 dB
    input, with the off pair left out."""
    current, source = square_law_ma1(square_law_compression()[0])
    return (EDGE_VDD - source) / (UNITS * current)


def test_transfer_with_a_gate_just_under_the_top_of_the_vgs_axis_starts():
    # INP sits 1.2 V less 0.5 uV above SA at the bias.
    block, tables, bias = square_law_parts()
    vid = np.array([0.0, 2 * (1.2 - VINCM_V + bias.vs_v) - 1e-6])

    _, solved = predict.transfer(block, tables, bias, vid)

    assert solved[0]


def test_transfer_with_a_gate_above_the_top_of_the_vgs_axis_fails():
    block, tables, bias = square_law_parts()
    vid = np.array([0.0, 2 * (1.2 - VINCM_V + bias.vs_v) + 1e-6])

    with pytest.raises(PredictError, match=r"^the transfer starts outside the table's grid at the bias$"):
        predict.transfer(block, tables, bias, vid)


@pytest.mark.parametrize("drains_held", [False, True])
def test_transfer_of_a_square_law_pair_matches_its_closed_form(drains_held):
    vid = np.linspace(0.0, 0.4, 9)

    vod, solved = predict.transfer(*square_law_parts(), vid, drains_held)

    assert np.all(solved)
    assert vod == pytest.approx(UNITS * SQUARE_LOAD * square_law_steered(vid), rel=1e-6, abs=1e-9)


def test_off_pair_conducts_in_reverse_as_its_closed_form():
    # At 0.2 V MA1 takes 97.3 uA, which alone would pull OUTN to -6 mV. MB2 then starts 0.356 V
    # above threshold, and kW/2 R x^2 + x = 0.356 V gives x = 0.157 V and 16.1 uA through MB1 and
    # MB2, which lift OUTN to 0.193 V and leave SB 0.2 V above it.
    load = 400.0
    vid = np.linspace(0.0, 0.2, 21)

    vod, solved = predict.transfer(*square_law_parts(load, EDGE_VDD), vid)
    off_current = (UNITS * load * square_law_steered(vid) - vod) / (2 * UNITS * load)

    assert np.all(solved)
    assert off_current[-1] == pytest.approx(16.07e-6, rel=1e-3)
    assert off_current == pytest.approx(square_law_off_current(vid, load, EDGE_VDD), rel=1e-6, abs=1e-11)


def test_transfer_is_unsolved_where_the_output_falls_below_the_common_source():
    load = 400.0
    edge = brentq(square_law_drain_source, 0.0, 0.43, args=(load,))
    vid = np.linspace(0.0, 0.4, 41)

    _, solved = predict.transfer(*square_law_parts(load, EDGE_VDD), vid)

    assert np.all(solved[vid < 0.98 * edge])
    assert not np.any(solved[vid > 1.02 * edge])


def test_compression_of_a_square_law_pair_matches_its_closed_form():
    _, fundamental = square_law_compression()

    assert compression(*square_law_parts()) == pytest.approx(2 * UNITS * SQUARE_LOAD * fundamental, rel=1e-3)


@pytest.mark.parametrize("gm_scale", [0.8, 1.2])
def test_curve_over_1_db_from_the_tables_gain_is_compared_with_itself(gm_scale):
    # The curve starts 1.9 dB above or 1.6 dB below the table's gain.
    _, fundamental = square_law_compression()

    assert compression(*square_law_parts(gm_scale=gm_scale)) == pytest.approx(
        2 * UNITS * SQUARE_LOAD * fundamental, rel=1e-3)


def test_curve_within_1_db_of_the_tables_gain_is_compared_with_the_table():
    # The curve starts 0.83 dB below the table's gain, which it must then fall 1 dB under.
    _, fundamental = square_law_compression(1.1)

    assert compression(*square_law_parts(gm_scale=1.1)) == pytest.approx(2 * UNITS * SQUARE_LOAD * fundamental,
                                                                          rel=1e-3)


def test_off_pair_gds_lowers_the_tables_gain():
    # 31 loads times the off pair's gds come to 0.1, so the table's gain sits 0.83 dB under the
    # curve, whose square law has no gds.
    _, fundamental = square_law_compression(1 / 1.1)
    idle_gds = 0.1 / (UNITS * SQUARE_LOAD * SQUARE_WIDTH)

    assert compression(*square_law_parts(idle_gds=idle_gds)) == pytest.approx(
        2 * UNITS * SQUARE_LOAD * fundamental, rel=1e-3)


def test_held_drains_turn_the_steered_current_into_the_output_by_r_out():
    block, tables, bias = square_law_parts()

    assert compression(block, tables, bias, 80.0) == pytest.approx(0.8 * compression(block, tables, bias), rel=1e-6)


def test_compression_with_the_off_pair_conducting_matches_its_closed_form():
    # MB1 and MB2 carry 1.75 uA at the 1 dB input peak of 0.292 V, which lifts OUTN by 15 mV.
    load = 281.0
    _, fundamental = square_law_compression(load_ohm=load, vdd_v=EDGE_VDD)

    assert compression(*square_law_parts(load, EDGE_VDD)) == pytest.approx(2 * UNITS * load * fundamental, rel=1e-3)


# With pair B in the transfer, MB1 and MB2 lift OUTN near the edge. For VDD of 0.8 to 1.2 V and
# loads of 100 to 400 ohm that leave pair B off at the bias, the closed form of square_law_current
# then compresses 1 dB with MA1's drain at least 69 mV above its source, so no load leaves the
# grid first.
EDGE_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the off pair compresses the block before the "
                                                  "load that leaves the grid without it")


@EDGE_MISS
def test_compression_holds_just_inside_the_load_that_leaves_the_grid():
    _, fundamental = square_law_compression()
    load = 0.98 * square_law_edge_load()

    assert compression(*square_law_parts(load, EDGE_VDD)) == pytest.approx(2 * UNITS * load * fundamental, rel=1e-3)


@EDGE_MISS
def test_compression_just_past_the_load_that_leaves_the_grid_fails():
    message = (r"^the block does not compress by 1 dB below a differential input of 0\.\d+ V, "
               r"above which its transfer has no solution inside the table's grid$")
    with pytest.raises(PredictError, match=message):
        compression(*square_law_parts(1.02 * square_law_edge_load(), EDGE_VDD))


def test_compression_with_the_outputs_just_under_the_vsb_axis_holds():
    # The outputs sit at 0.79 V at the bias, and SB with them.
    vdd = 0.79 + UNITS * SQUARE_LOAD * SQUARE_TAIL / 2
    _, fundamental = square_law_compression(vdd_v=vdd)

    assert compression(*square_law_parts(vdd_v=vdd)) == pytest.approx(2 * UNITS * SQUARE_LOAD * fundamental, rel=1e-3)


def test_compression_with_sb_above_the_vsb_axis_fails():
    vdd = 0.81 + UNITS * SQUARE_LOAD * SQUARE_TAIL / 2

    with pytest.raises(PredictError, match=r"^the off pair's bias has vsb_v 0\.81, outside the table's 0 to 0\.8$"):
        compression(*square_law_parts(vdd_v=vdd))


def test_compression_of_a_bias_off_the_grid_fails():
    block, tables, bias = square_law_parts()
    bias.vout_v = bias.vs_v - 0.01

    with pytest.raises(PredictError, match=r"^the pair's bias has vds_v -0\.01, outside the table's 0 to 1\.2$"):
        compression(block, tables, bias)


def test_compression_without_a_load_fails():
    block, tables, bias = square_law_parts()
    bias.r_load_ohm = math.nan

    with pytest.raises(PredictError, match=r"is not a positive number$"):
        compression(block, tables, bias)


def test_compression_of_a_falling_curve_fails():
    with pytest.raises(PredictError, match=r"^the transfer falls somewhere below a differential input of 0\.\d+ V$"):
        compression(*square_law_parts(falling_above_v=0.8))


def test_op1db_is_the_large_signal_figure_and_the_swing_stays_apart(corner_tables):
    tables = corner_tables["tt"]
    bias = solve_bias(BLOCK, tables)
    vdsat = tables.nmos.lookup("vdsat", l_um=0.13, vgs_v=VINCM_V - bias.vs_v, vds_v=bias.vout_v - bias.vs_v,
                               vsb_v=bias.vs_v)

    prediction = predict_corner(BLOCK, tables, SWING_V)

    assert prediction["op1db_v"] == compression(BLOCK, tables, bias)
    assert prediction["op1db_pair_v"] == compression(BLOCK, tables, bias, prediction["r_out_ohm"])
    assert prediction["op1db_swing_v"] == pytest.approx(4 * (bias.vout_v - bias.vs_v - vdsat), rel=1e-9)


# MISMATCH

@pytest.fixture(scope="module")
def block_mismatch(corner_tables, kit):
    tables = corner_tables["tt"]
    return mismatch(BLOCK, tables, solve_bias(BLOCK, tables), kit.mismatch("sg13_lv_nmos"),
                    kit.resistor_mismatch("rppd"))


def relative(value_db):
    return 10 ** (value_db / 20) - 1


def test_msb_step_sums_every_unit_error(block_mismatch):
    result = block_mismatch
    terms = result["dnl_terms_lsb"]

    assert list(terms) == ["tails", "pairs", "switches"]
    assert terms["tails"] > 0 and terms["pairs"] > 0
    assert result["dnl_sigma_lsb"] == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-12)
    assert terms["tails"] == pytest.approx(result["gm_exponent"] * result["tail_sigma"] * math.sqrt(UNITS), rel=1e-12)
    assert terms["pairs"] == pytest.approx(result["pair_gain_sigma"] * math.sqrt(UNITS), rel=1e-12)


def test_gain_spread_sums_the_relative_shares(block_mismatch):
    result = block_mismatch
    shares = result["spread_terms_db"]
    total = math.sqrt(sum(relative(value) ** 2 for value in shares.values()))

    assert list(shares) == ["mref", "tails", "pairs", "switches", "loads"]
    assert result["gain_spread_db"] == pytest.approx(20 * math.log10(1 + total), rel=1e-12)
    assert relative(shares["mref"]) == pytest.approx(result["current_sensitivity"] * result["ref_sigma"], rel=1e-9)
    assert relative(shares["tails"]) == pytest.approx(
        result["current_sensitivity"] * result["tail_sigma"] / math.sqrt(UNITS), rel=1e-9)
    assert relative(shares["pairs"]) == pytest.approx(
        result["pair_gain_sigma"] * math.sqrt((1 - 1 / math.pi) / UNITS), rel=1e-9)
    assert relative(shares["loads"]) == pytest.approx(result["load_sensitivity"] * result["load_sigma"] / math.sqrt(2),
                                                      rel=1e-9)


def test_switches_reach_neither_figure(block_mismatch):
    assert block_mismatch["dnl_terms_lsb"]["switches"] == 0.0
    assert block_mismatch["spread_terms_db"]["switches"] == 0.0


def test_longer_mirror_at_the_same_ratio_narrows_the_gain_spread(corner_tables, kit):
    tables = corner_tables["tt"]
    pelgrom, resistor = kit.mismatch("sg13_lv_nmos"), kit.resistor_mismatch("rppd")
    longer = replace(BLOCK, tail=nmos(32, 2.0), ref=nmos(16, 2.0))
    assert longer.tail.w_um / longer.tail.l_um == pytest.approx(BLOCK.tail.w_um / BLOCK.tail.l_um)
    assert longer.ref.w_um / longer.ref.l_um == pytest.approx(BLOCK.ref.w_um / BLOCK.ref.l_um)

    short = mismatch(BLOCK, tables, solve_bias(BLOCK, tables), pelgrom, resistor)
    long = mismatch(longer, tables, solve_bias(longer, tables), pelgrom, resistor)

    assert long["ref_sigma"] < short["ref_sigma"]
    assert long["tail_sigma"] < short["tail_sigma"]
    assert long["gain_spread_db"] < short["gain_spread_db"]
