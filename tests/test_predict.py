import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from gemsize import predict
from gemsize.predict import Block, PredictError, compression, invert, mismatch, predict_corner, solve_bias
from gemsize.sizing import load_corner_tables
from gemsize.spec import read_spec
from gemsize.unit import MosSize

UNITS = 31
FINGER_UM = 3.25
VINCM_V = 0.85
SWING_V = 0.3
CORNERS = ("tt", "ss_hot", "ff_cold")


def nmos(fingers, l_um):
    return MosSize("sg13_lv_nmos", round(fingers * FINGER_UM, 6), l_um, fingers)


# The sizes that the sizer gives the small spec for pair 6.5/0.13 um, load width 4 um and tail length 0.5 um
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
SQUARE_R_OUT = 1000.0


class SquareLaw:
    """An NMOS table stand-in with id = k/2 (vgs - vt)^2 per um above vt."""

    def __init__(self, falling=False):
        self.axes = {"vgs_v": np.linspace(0.0, 1.2, 25)}
        self.falling = falling

    def lookup(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        assert quantity == "id"
        overdrive = np.maximum(np.asarray(vgs_v, dtype=float) - SQUARE_VT, 0.0)
        current = SQUARE_K / 2 * overdrive ** 2
        if self.falling:
            current = np.where(np.asarray(vgs_v) > 1.0, 0.0, current)
        return current


def square_law_fundamental(amplitude, samples=8192):
    """Return the fundamental of the differential current of a square-law pair over one period, by FFT."""
    kw = SQUARE_K * SQUARE_WIDTH
    vid = amplitude * np.sin(2 * np.pi * np.arange(samples) / samples)
    steered = np.sqrt(2 * SQUARE_TAIL / kw)
    inside = np.abs(vid) < steered
    root = np.sqrt(np.where(inside, SQUARE_TAIL / kw - vid ** 2 / 4, 0.0))
    difference = np.where(inside, kw * vid * root, np.sign(vid) * SQUARE_TAIL)
    return 2 * abs(np.fft.rfft(difference)[1]) / samples


def square_law_parts(falling=False):
    tables = SimpleNamespace(nmos=SquareLaw(falling))
    block = SimpleNamespace(pair=SimpleNamespace(l_um=0.13, width_um=SQUARE_WIDTH))
    bias = SimpleNamespace(vout_v=0.6, vs_v=0.3, i_tail_a=SQUARE_TAIL)
    return block, tables, bias


def test_compression_of_a_square_law_pair_matches_its_closed_form():
    slope = math.sqrt(SQUARE_K * SQUARE_WIDTH * SQUARE_TAIL)
    target = 10 ** (-1 / 20)
    amplitude = brentq(lambda value: square_law_fundamental(value) / (slope * value) - target, 1e-3, 1.0, xtol=1e-9)
    expected = 2 * UNITS * square_law_fundamental(amplitude) * SQUARE_R_OUT

    assert compression(*square_law_parts(), SQUARE_R_OUT) == pytest.approx(expected, rel=0.01)


def test_compression_of_a_falling_curve_fails():
    with pytest.raises(PredictError, match=r"^the pair's ID\(VGS\) curve falls somewhere$"):
        compression(*square_law_parts(falling=True), SQUARE_R_OUT)


# MISMATCH

def test_msb_step_sums_every_unit_error(corner_tables, kit):
    tables = corner_tables["tt"]
    result = mismatch(BLOCK, tables, solve_bias(BLOCK, tables), kit.mismatch("sg13_lv_nmos"),
                      kit.resistor_mismatch("rppd"))

    assert result["unit_sigma"] > 0
    assert result["dnl_sigma_lsb"] == pytest.approx(math.sqrt(31) * result["unit_sigma"], rel=1e-12)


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
