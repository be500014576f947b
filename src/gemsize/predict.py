import math
from dataclasses import dataclass

import numpy as np

from .tables import Table
from .unit import MosSize

UNITS = 31
BOLTZMANN = 1.380649e-23
NOISE_HZ = 10e6
COMPRESSION_DB = 1.0

class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """A sized VGA: the unit's devices, the mirror, the inverters, the load and the interface values."""
    pair: MosSize
    switch: MosSize
    tail: MosSize
    ref: MosSize
    inverter_n: MosSize
    inverter_p: MosSize
    load_w_um: float
    load_l_um: float
    vincm_v: float
    iref_a: float
    cload_f: float
    wiring_f: float
    coupling_f: float


@dataclass
class CornerTables:
    corner: object
    nmos: Table
    rppd: object

    @classmethod
    def load(cls, folder, corner):
        from .resistors import ResistorTable

        return cls(corner, Table.load(folder, corner.name, "sg13_lv_nmos"), ResistorTable.load(folder, corner.name))


def invert(values, grid, target, what):
    """Return the grid point where a monotonic sampled curve reaches target, linear between samples."""
    values = np.asarray(values, dtype=float)
    if values[-1] < values[0]:
        values, grid = values[::-1], grid[::-1]
    if not np.all(np.diff(values) >= 0):
        raise PredictError(f"{what} is not monotonic over its search range")
    if not values[0] <= target <= values[-1]:
        raise PredictError(f"{what} of {target:.4g} lies outside the {values[0]:.4g} to {values[-1]:.4g} "
                           "that the tables reach")
    return float(np.interp(target, values, grid))


@dataclass(frozen=True)
class Bias:
    vdd_v: float
    r_load_ohm: float
    vgs_ref_v: float
    i_tail_a: float
    vout_v: float
    vs_v: float
    vt_v: float


def source_voltage(block, nmos, vout, vs_top, current, guess):
    """Return the on pair's common-source voltage at which each device carries current."""
    def pair_current(grid):
        return nmos.lookup("id", l_um=block.pair.l_um, vgs_v=block.vincm_v - grid, vds_v=vout - grid,
                           vsb_v=grid) * block.pair.width_um

    if guess is not None:
        grid = np.linspace(max(0.0, guess - 0.04), min(vs_top, guess + 0.04), 33)
        values = pair_current(grid)
        if values[-1] <= current <= values[0]:
            return invert(values, grid, current, "pair current")
    grid = np.linspace(0.0, vs_top, 321)
    return invert(pair_current(grid), grid, current, "pair current")


def solve_bias(block, tables, iterations=100):
    """Return the DC operating point of the block at one corner, every unit at its own tail current."""
    nmos = tables.nmos
    vdd = tables.corner.vdd_v
    r_load = tables.rppd.r_ohm(block.load_w_um, block.load_l_um)

    # MREF, diode connected
    vgs = np.linspace(0.1, vdd, 1101)
    i_ref = nmos.lookup("id", l_um=block.ref.l_um, vgs_v=vgs, vds_v=vgs) * block.ref.width_um
    vgs_ref = invert(i_ref, vgs, block.iref_a, "MREF current")

    vt, vs, last = 0.3, None, None
    for _ in range(iterations):
        i_tail = nmos.lookup("id", l_um=block.tail.l_um, vgs_v=vgs_ref, vds_v=vt) * block.tail.width_um
        vout = vdd - r_load * UNITS * i_tail / 2
        if vout <= 0:
            raise PredictError(f"the load drops {r_load * UNITS * i_tail / 2:.3f} V, more than the supply")

        # common source of the on pair, searched near its last value first
        vs_top = min(vout, block.vincm_v, float(nmos.axes["vsb_v"][-1]))
        vs = source_voltage(block, nmos, vout, vs_top, i_tail / 2, vs)

        # tail node below the on switch
        vt_grid = np.linspace(max(0.0, vs - 0.2), vs, 81)
        i_switch = nmos.lookup("id", l_um=block.switch.l_um, vgs_v=vdd - vt_grid, vds_v=vs - vt_grid,
                               vsb_v=vt_grid) * block.switch.width_um
        if i_switch[0] < i_tail:
            vt_grid = np.linspace(0.0, vs, 321)
            i_switch = nmos.lookup("id", l_um=block.switch.l_um, vgs_v=vdd - vt_grid, vds_v=vs - vt_grid,
                                   vsb_v=vt_grid) * block.switch.width_um
        vt_new = invert(i_switch, vt_grid, i_tail, "switch current")
        if abs(vt_new - vt) < 1e-5:
            vt = vt_new
            break
        # Secant steps on the residual after the first plain one, since a long load can make the
        # plain iteration swing from side to side and settle slowly.
        residual = vt_new - vt
        if last is not None and residual != last[1]:
            step = -residual * (vt - last[0]) / (residual - last[1])
        else:
            step = residual
        last = (vt, residual)
        vt = min(max(vt + step, 0.0), vs)
    else:
        raise PredictError(f"the bias at {tables.corner.name} did not settle in {iterations} steps")

    i_tail = nmos.lookup("id", l_um=block.tail.l_um, vgs_v=vgs_ref, vds_v=vt) * block.tail.width_um
    return Bias(vdd, r_load, vgs_ref, i_tail, vdd - r_load * UNITS * i_tail / 2, vs, vt)


def pair_lookup(block, tables, bias, quantity, off=False):
    """Return a quantity of one pair device, scaled to its width, on or off."""
    if off:
        # The off pair's common source floats, and its two devices carry only what the off switch
        # leaks, so it rises to the outputs and leaves them no drain-source voltage. Outputs above
        # VINCM would turn the pair off from both ends, so the source is then held at VINCM.
        vs = min(bias.vout_v, block.vincm_v)
        point = dict(vgs_v=block.vincm_v - vs, vds_v=bias.vout_v - vs, vsb_v=vs)
    else:
        point = dict(vgs_v=block.vincm_v - bias.vs_v, vds_v=bias.vout_v - bias.vs_v, vsb_v=bias.vs_v)
    value = tables.nmos.lookup(quantity, l_um=block.pair.l_um, **point)
    scaled = quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "sid", "sfl")
    return value * block.pair.width_um if scaled else value


def output_capacitance(block, tables, bias):
    """Return the capacitance of one output node to AC ground, term by term."""
    return {
        "on_drains": UNITS * pair_lookup(block, tables, bias, "cdd"),
        "off_drains": UNITS * pair_lookup(block, tables, bias, "cdd", off=True),
        # The switches meet the pairs at SA and SB, which stay at AC ground for a differential signal.
        "switches": 0.0,
        "load_resistor": tables.rppd.c_f(block.load_w_um, block.load_l_um),
        "cload": 2 * block.cload_f,
        "wiring": block.wiring_f + 2 * block.coupling_f,
    }


def compression(block, tables, bias, r_out):
    """Return the output 1 dB compression point (V peak-to-peak differential) of the pair at full scale.

    The pair steers a fixed tail current, and each device follows the table's ID(VGS) curve at the
    DC drain and source voltages. The fundamental is taken over one period of a sine input.
    """
    nmos = tables.nmos
    vgs_grid = np.linspace(0.0, float(nmos.axes["vgs_v"][-1]), 2401)
    vds = bias.vout_v - bias.vs_v
    curve = nmos.lookup("id", l_um=block.pair.l_um, vgs_v=vgs_grid, vds_v=vds, vsb_v=bias.vs_v) * block.pair.width_um
    if not np.all(np.diff(curve) >= 0):
        raise PredictError("the pair's ID(VGS) curve falls somewhere")
    i_tail = bias.i_tail_a

    def current(vgs):
        # Below the table's VGS of 0 the device is taken as off.
        return np.interp(vgs, vgs_grid, curve, left=0.0)

    def steered(vid):
        # VGS of the device on the negative input, found by bisection on the sum of both currents.
        # At large inputs the common source rises until that VGS falls below zero.
        low = np.full_like(vid, -1.0 - float(np.max(np.abs(vid))))
        high = np.full_like(vid, vgs_grid[-1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            total = current(middle) + current(np.minimum(middle + vid, vgs_grid[-1]))
            low = np.where(total < i_tail, middle, low)
            high = np.where(total < i_tail, high, middle)
        vgs_negative = 0.5 * (low + high)
        return current(np.minimum(vgs_negative + vid, vgs_grid[-1])) - current(vgs_negative)

    phase = (np.arange(256) + 0.5) * 2 * math.pi / 256
    small = 1e-4
    slope = float(steered(np.array([small]))[0] - steered(np.array([-small]))[0]) / (2 * small)

    def ratio(amplitude):
        fundamental = 2 * np.mean(steered(amplitude * np.sin(phase)) * np.sin(phase))
        return fundamental / (slope * amplitude), fundamental

    target = 10 ** (-COMPRESSION_DB / 20)
    low, high = 1e-3, 1.0
    if ratio(high)[0] > target:
        raise PredictError("the pair does not compress by 1 dB within 1 V of input")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if ratio(middle)[0] > target:
            low = middle
        else:
            high = middle
    fundamental = ratio(0.5 * (low + high))[1]
    return 2 * UNITS * fundamental * r_out


def gm_exponent(block, tables, bias):
    """Return d ln(gm) / d ln(ID) of a pair device at its bias, the way tail current errors reach the gain."""
    vds = bias.vout_v - bias.vs_v
    current = pair_lookup(block, tables, bias, "id") / block.pair.width_um
    values = []
    for scale in (0.99, 1.01):
        vgs = tables.nmos.vgs_for(l_um=block.pair.l_um, vds_v=vds, vsb_v=bias.vs_v, id_w=current * scale)
        values.append(tables.nmos.lookup("gm", l_um=block.pair.l_um, vgs_v=vgs, vds_v=vds, vsb_v=bias.vs_v))
    return math.log(values[1] / values[0]) / math.log(1.01 / 0.99)


def mos_sigma(mos, pelgrom, gm_id):
    """Return the relative sigma of a device's drain current at fixed gate voltage."""
    area = mos.area_um2
    return math.sqrt((gm_id * pelgrom["delvto_v_um"]) ** 2 / area + pelgrom["factuo_um"] ** 2 / area
                     + (pelgrom["dw_um"] / mos.width_um) ** 2 + (pelgrom["dl_um"] / mos.l_um) ** 2)


def resistor_sigma(w_um, l_um, coefficients):
    """Return the relative sigma of one rppd resistor, with W and L scaled as the r3_cmc model does."""
    return math.sqrt((0.01 * coefficients["rsh_pct_um"]) ** 2 / (w_um * l_um)
                     + (coefficients["w_um15"] / w_um) ** 2 / l_um + (coefficients["l_um15"] / l_um) ** 2 / w_um)


def mismatch(block, tables, bias, pelgrom, resistor):
    """Return the relative sigma of one unit's gain, the MSB step's DNL sigma and the full-scale gain spread."""
    nmos = tables.nmos
    gm_id_tail = nmos.lookup("gm_id", l_um=block.tail.l_um, vgs_v=bias.vgs_ref_v, vds_v=bias.vt_v)
    gm_id_ref = nmos.lookup("gm_id", l_um=block.ref.l_um, vgs_v=bias.vgs_ref_v, vds_v=bias.vgs_ref_v)
    exponent = gm_exponent(block, tables, bias)
    tail = mos_sigma(block.tail, pelgrom, gm_id_tail)
    ref = mos_sigma(block.ref, pelgrom, gm_id_ref)

    # A current-factor error in either pair device moves gm by (1 - exponent) of it, and the pair's
    # threshold offset only splits the current, which is second order in the gain.
    pair_factor = mos_sigma(block.pair, pelgrom, 0.0)
    unit = math.sqrt((exponent * tail) ** 2 + ((1 - exponent) * pair_factor) ** 2 / 2)
    load = resistor_sigma(block.load_w_um, block.load_l_um, resistor)
    full_scale = math.sqrt(unit ** 2 / UNITS + (exponent * ref) ** 2 + load ** 2 / 2)
    return {
        "unit_sigma": unit,
        "tail_sigma": tail,
        "ref_sigma": ref,
        "load_sigma": load,
        "gm_exponent": exponent,
        # The step from code 15 to 16 turns every unit round, so its error sums all 31 unit errors.
        "dnl_sigma_lsb": unit * math.sqrt(UNITS),
        "gain_spread_db": 20 * math.log10(1 + full_scale),
    }


def predict_corner(block, tables, swing_v, pelgrom=None, resistor=None):
    """Return the predictions and the terms behind them for one corner."""
    corner = tables.corner
    bias = solve_bias(block, tables)
    gm = pair_lookup(block, tables, bias, "gm")
    gds_on = pair_lookup(block, tables, bias, "gds")
    gds_off = pair_lookup(block, tables, bias, "gds", off=True)
    r_out = 1 / (1 / bias.r_load_ohm + UNITS * (gds_on + gds_off))
    gain = UNITS * gm * r_out
    cout_terms = output_capacitance(block, tables, bias)
    cout = sum(cout_terms.values())
    bandwidth = 1 / (2 * math.pi * r_out * cout)

    # Noise of both outputs, referred to the input by the gain
    kt = BOLTZMANN * (corner.temp_c + 273.15)
    on_noise = pair_lookup(block, tables, bias, "sid") + pair_lookup(block, tables, bias, "sfl") / NOISE_HZ
    off_noise = pair_lookup(block, tables, bias, "sid", off=True) + pair_lookup(block, tables, bias, "sfl", off=True) / NOISE_HZ
    output_noise = 2 * r_out ** 2 * (UNITS * (on_noise + off_noise) + 4 * kt / bias.r_load_ohm)
    noise = math.sqrt(output_noise) / gain

    # Headroom with the output at the low end of its swing
    vdsat_pair = pair_lookup(block, tables, bias, "vdsat")
    vdsat_tail = tables.nmos.lookup("vdsat", l_um=block.tail.l_um, vgs_v=bias.vgs_ref_v, vds_v=bias.vt_v)
    pair_headroom = bias.vout_v - swing_v / 4 - bias.vs_v - vdsat_pair
    swing_limit = 4 * (bias.vout_v - bias.vs_v - vdsat_pair)
    op1db_pair = compression(block, tables, bias, r_out)

    result = {
        "corner": corner.name,
        "gain_db": 20 * math.log10(gain),
        "gain": gain,
        "bw_hz": bandwidth,
        "gbw_hz": gain * bandwidth,
        "supply_a": block.iref_a + UNITS * bias.i_tail_a,
        "noise_v": noise,
        "op1db_v": min(op1db_pair, swing_limit),
        "op1db_pair_v": op1db_pair,
        "op1db_swing_v": swing_limit,
        "dnl_lsb": 0.0,
        "gm_s": gm,
        "gds_on_s": gds_on,
        "gds_off_s": gds_off,
        "r_load_ohm": bias.r_load_ohm,
        "r_out_ohm": r_out,
        "cout_f": cout,
        "cout_terms_f": cout_terms,
        "unit_current_a": bias.i_tail_a,
        "vgs_ref_v": bias.vgs_ref_v,
        "vout_v": bias.vout_v,
        "vs_v": bias.vs_v,
        "vt_v": bias.vt_v,
        "vdsat_pair_v": vdsat_pair,
        "vdsat_tail_v": vdsat_tail,
        "pair_headroom_v": pair_headroom,
        "tail_headroom_v": bias.vt_v - vdsat_tail,
        "switch_drop_v": bias.vs_v - bias.vt_v,
        "load_drop_v": bias.vdd_v - bias.vout_v,
    }
    if pelgrom is not None:
        result.update(mismatch(block, tables, bias, pelgrom, resistor))
    return result
