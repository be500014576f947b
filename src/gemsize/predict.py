import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from .sizing_file import MosSize

UNITS = 31
BOLTZMANN = 1.380649e-23
NOISE_HZ = 10e6
COMPRESSION_DB = 1.0
TRANSFER_POINTS = 81
TRANSFER_STEPS = 40
TRANSFER_TOLERANCE_V = 1e-7
SLOPE_STEP_V = 1e-4
PHASES = 256
SENSITIVITY_STEP = 0.01
LENGTH_STEP_UM = 0.002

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


def solve_bias(block, tables, iterations=100, load_scale=1.0):
    """Return the DC operating point of the block at one corner, every unit at its own tail current.

    load_scale multiplies both loads, for the gain's sensitivity to them.
    """
    nmos = tables.nmos
    vdd = tables.corner.vdd_v
    r_load = tables.rppd.r_ohm(block.load_w_um, block.load_l_um) * load_scale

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


def on_point(block, bias):
    """Return the terminal voltages of an on pair device at the bias."""
    return {"vgs_v": block.vincm_v - bias.vs_v, "vds_v": bias.vout_v - bias.vs_v, "vsb_v": bias.vs_v}


def pair_lookup(block, tables, bias, quantity, off=False):
    """Return a quantity of one pair device, scaled to its width, on or off."""
    if off:
        # The off pair's common source floats, and its two devices carry only what the off switch
        # leaks, so it rises to the outputs and leaves them no drain-source voltage. Outputs above
        # VINCM would turn the pair off from both ends, so the source is then held at VINCM.
        vs = min(bias.vout_v, block.vincm_v)
        point = dict(vgs_v=block.vincm_v - vs, vds_v=bias.vout_v - vs, vsb_v=vs)
    else:
        point = on_point(block, bias)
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


def room(values, move, low, high):
    """Return the fraction of each move that takes values to low or high, whichever it heads for."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(move > 0, (high - values) / move, np.where(move < 0, (low - values) / move, np.inf))


def transfer(block, tables, bias, vid, drains_held=False):
    """Return the differential output (V) of the block at code 31 at each differential input in vid (V),
    and which of the points were solved inside the table's grid. Every input must leave both gates
    on the VGS axis at the bias.

    The on pair shares the tail's bias current, and each of its devices is looked up at its own VGS,
    VDS and VSB. MA1 (gate INP) drains into OUTN and MA2 (gate INN) into OUTP, and every output sits
    a load times 31 unit currents below VDD. The leakage of the off switch MSB is left out, so SB
    carries no current and settles where the currents of MB1 (gate INP, drain OUTP) and MB2 (gate
    INN, drain OUTN) cancel. At large swings the two conduct in series from the high output to the
    low one, and the device whose drain is below SB is looked up with drain and source exchanged,
    as ID = -f(VG - VD, VS - VD, VD), and its current counted from SB into its output. With
    drains_held, the outputs stay at their DC voltage and only the common source moves, which leaves
    no voltage across the off pair, so it is left out.

    The tail keeps its bias current. On build/tables, solving MT and MSA at every common source as
    well moved op1db by 0.12 % at most for the sized block and by 1.8 % at most for the first cut.
    """
    nmos = tables.nmos
    load_ohm = UNITS * bias.r_load_ohm
    names = ("vgs_v", "vds_v", "vsb_v")
    low = {name: float(nmos.axes[name][0]) for name in names}
    high = {name: float(nmos.axes[name][-1]) for name in names}

    # MA1, MA2, MB2 and MB1, in that order, so that the first and third drain into OUTN
    gates = block.vincm_v + np.stack([vid / 2, -vid / 2], axis=-1)
    devices = 2 if drains_held else 4
    device_gates = np.concatenate([gates, gates[:, ::-1]], axis=-1)[:, :devices]
    off_gates = gates[:, ::-1]

    def table_points(vs, outputs, sb):
        # MB1 and MB2 are looked up from whichever terminal is lower, MA1 and MA2 from SA always
        drains = np.concatenate([outputs, outputs], axis=-1)[:, :devices]
        sources = np.stack([vs, vs, sb, sb], axis=-1)[:, :devices]
        forward = (drains >= sources) | (np.arange(devices) < 2)
        lower = np.where(forward, sources, drains)
        point = {"vgs_v": device_gates - lower, "vds_v": np.where(forward, drains - sources, sources - drains),
                 "vsb_v": lower}
        return forward, point

    def inside(point):
        return np.all([np.all((values >= low[name]) & (values <= high[name]), axis=-1)
                       for name, values in point.items()], axis=0)

    # SB starts at the outputs, or lower where that would leave MB1 or MB2 off the grid
    vs = np.full(vid.shape, float(bias.vs_v))
    outputs = np.full(gates.shape, float(bias.vout_v))
    sb = np.minimum.reduce([outputs[:, 0], gates.min(axis=-1) - low["vgs_v"], np.full(vid.shape, high["vsb_v"])])
    if not np.all(inside(table_points(vs, outputs, sb)[1])):
        raise PredictError("the transfer starts outside the table's grid at the bias")
    failed = np.zeros(vid.shape, dtype=bool)

    for count in range(TRANSFER_STEPS + 1):
        forward, point = table_points(vs, outputs, sb)

        # load drops and their slopes on either terminal
        steps = {name: np.where(values + SLOPE_STEP_V > high[name], -SLOPE_STEP_V, SLOPE_STEP_V)
                 for name, values in point.items()}
        stacked = {name: np.stack([values] + [values + steps[name] if other == name else values
                                              for other in point], axis=-1)
                   for name, values in point.items()}
        drops = nmos.lookup("id", l_um=block.pair.l_um, **stacked) * block.pair.width_um * load_ohm
        slope_gate, slope_upper, slope_bulk = ((drops[..., index + 1] - drops[..., 0]) / steps[name]
                                               for index, name in enumerate(point))
        slope_lower = slope_bulk - slope_gate - slope_upper
        drop = np.where(forward, drops[..., 0], -drops[..., 0])
        slope_drain = np.where(forward, slope_upper, -slope_lower)
        slope_source = np.where(forward, slope_lower, -slope_upper)
        output_drop = drop[:, :2] + drop[:, 2:] if not drains_held else drop

        # residuals in volts of output
        device = output_drop - (bias.vdd_v - outputs)
        total = 2 * bias.vdd_v - outputs.sum(axis=-1) - load_ohm * bias.i_tail_a
        if drains_held:
            error = np.abs(device.sum(axis=-1) + total)
        else:
            floating = drop[:, 2:].sum(axis=-1)
            error = np.maximum.reduce([np.abs(device).max(axis=-1), np.abs(total), np.abs(floating)])
        solved = ~failed & (error < TRANSFER_TOLERANCE_V)
        if np.all(solved | failed) or count == TRANSFER_STEPS:
            break

        # Newton step, outputs eliminated
        if drains_held:
            vs_step = -(total + device.sum(axis=-1)) / slope_source.sum(axis=-1)
            sb_step = np.zeros(vid.shape)
            output_step = np.zeros_like(device)
        else:
            output_slope = 1 + slope_drain[:, :2] + slope_drain[:, 2:]
            source_slope, off_source, off_drain = slope_source[:, :2], slope_source[:, 2:], slope_drain[:, 2:]
            # Once MB1 and MB2 conduct in series, SB is solved on the log of the ratio of their
            # currents, which is nearly straight in SB. On their plain sum, Newton crept up the
            # exponential of the device below threshold a few tens of millivolts a step.
            series = drop[:, 2] * drop[:, 3] < 0
            with np.errstate(divide="ignore", invalid="ignore"):
                weight = np.where(series[:, None], 1 / np.abs(drop[:, 2:]), 1.0)
                ratio = np.log(drop[:, 2:].max(axis=-1) / -drop[:, 2:].min(axis=-1))
            floating_row = np.where(series, ratio, floating)
            m11 = (source_slope / output_slope).sum(axis=-1)
            m12 = (off_source / output_slope).sum(axis=-1)
            m21 = -(weight * off_drain * source_slope / output_slope).sum(axis=-1)
            m22 = (weight * off_source).sum(axis=-1) - (weight * off_drain * off_source / output_slope).sum(axis=-1)
            r1 = -(total + (device / output_slope).sum(axis=-1))
            r2 = -(floating_row - (weight * off_drain * device / output_slope).sum(axis=-1))
            # Where neither current moves with SB, as below the threshold of a square law, SB goes
            # half way to the output that brings their sum towards zero, because the sum falls as
            # SB rises. Without a current it stays.
            idle = m22 == 0
            toward = np.where(floating > 0, outputs.max(axis=-1), np.where(floating < 0, outputs.min(axis=-1), sb))
            with np.errstate(divide="ignore", invalid="ignore"):
                sb_step = np.where(idle, (toward - sb) / 2, (m11 * r2 - m21 * r1) / (m11 * m22 - m12 * m21))
                vs_step = (r1 - m12 * sb_step) / m11
            output_step = -(device + source_slope * vs_step[:, None] + off_source * sb_step[:, None]) / output_slope
        failed |= ~(np.isfinite(vs_step) & np.isfinite(sb_step) & np.all(np.isfinite(output_step), axis=-1))
        vs_step = np.where(failed, 0.0, vs_step)
        sb_step = np.where(failed, 0.0, sb_step)
        output_step = np.where(failed[:, None], 0.0, output_step)

        # Each step goes at most 90 % of the way to the edge of the grid, so that a point whose
        # solution lies outside creeps towards the edge and stays unsolved. The outputs and SA move
        # first, and SB then follows between the new outputs, so that an edge that SB meets on its
        # way does not hold the outputs back.
        rooms = [room(point["vgs_v"][:, :2], -vs_step[:, None], low["vgs_v"], high["vgs_v"]),
                 room(point["vds_v"][:, :2], output_step - vs_step[:, None], low["vds_v"], high["vds_v"]),
                 room(point["vsb_v"][:, :2], vs_step[:, None], low["vsb_v"], high["vsb_v"])]
        if not drains_held:
            # Both terminals of MB1 and MB2 stay above the lowest source that the grid holds, the
            # lower one below the highest, and the two within the VDS axis of each other.
            floor = np.maximum(off_gates - high["vgs_v"], low["vsb_v"])
            ceiling = np.minimum(off_gates - low["vgs_v"], high["vsb_v"])
            rooms += [room(outputs, output_step, floor, np.inf),
                      room(outputs, np.where(sb[:, None] > ceiling, output_step, 0.0), -np.inf, ceiling),
                      room(outputs - sb[:, None], output_step, -high["vds_v"], high["vds_v"])]
        fraction = np.minimum(1.0, 0.9 * np.min([values.min(axis=-1) for values in rooms], axis=0))
        next_vs = vs + fraction * vs_step
        next_outputs = outputs + fraction[:, None] * output_step
        next_sb = sb
        if not drains_held:
            # SB lies between the outputs, so a step that would leave them goes half way instead.
            target = sb + sb_step
            outside = (target - next_outputs.min(axis=-1)) * (next_outputs.max(axis=-1) - target) < 0
            move = np.where(outside, next_outputs.mean(axis=-1) - sb, sb_step)[:, None]
            rooms = [room(sb[:, None], move, floor, np.inf),
                     room(sb[:, None], np.where(next_outputs > ceiling, move, 0.0), -np.inf, ceiling),
                     room(sb[:, None] - next_outputs, move, -high["vds_v"], high["vds_v"])]
            next_sb = sb + np.minimum(1.0, 0.9 * np.min([values.min(axis=-1) for values in rooms], axis=0)) * move[:, 0]

        # A step that rounding carries off the grid is not taken, and its point stays unsolved.
        kept = inside(table_points(next_vs, next_outputs, next_sb)[1])
        failed |= ~kept
        vs = np.where(kept, next_vs, vs)
        outputs = np.where(kept[:, None], next_outputs, outputs)
        sb = np.where(kept, next_sb, sb)

    return output_drop[:, 0] - output_drop[:, 1], solved


def compression(block, tables, bias, r_out=None):
    """Return the output 1 dB compression point (V peak-to-peak differential) of the block at code 31.

    The transfer is solved once on a grid of differential inputs and taken as odd, and the
    fundamental of each amplitude is taken from it over one period of a sine input. With r_out,
    the drains are held at their DC voltage and the steered current reaches the outputs through
    r_out, which leaves the pair's steering as the only nonlinearity.
    """
    drains_held = r_out is not None
    nmos = tables.nmos
    starts = {"pair": on_point(block, bias)}
    if not drains_held:
        starts["off pair"] = {"vgs_v": block.vincm_v - bias.vout_v, "vds_v": 0.0, "vsb_v": bias.vout_v}
    for device, start in starts.items():
        for name, value in start.items():
            if not nmos.axes[name][0] <= value <= nmos.axes[name][-1]:
                raise PredictError(f"the {device}'s bias has {name} {value:.4g}, outside the table's "
                                   f"{nmos.axes[name][0]:g} to {nmos.axes[name][-1]:g}")

    # The small-signal gain comes from the table's gm and gds, with the off pair's gds beside the
    # on pair's, because MB1 and MB2 tie each output to SB. The slope of the solved curve at zero is
    # not used, because ID is linear between the table's grid lines and the cell around the bias can
    # be a few per cent off gm.
    load_ohm = UNITS * bias.r_load_ohm
    gm = pair_lookup(block, tables, bias, "gm")
    gds = 0.0
    if not drains_held:
        gds = pair_lookup(block, tables, bias, "gds") + pair_lookup(block, tables, bias, "gds", off=True)
    gain = load_ohm * gm / (1 + load_ohm * gds)
    full_swing = load_ohm * bias.i_tail_a
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(full_swing) and full_swing > 0):
        raise PredictError(f"the pair's gain of {gain:.4g} or its full swing of {full_swing:.4g} V "
                           "is not a positive number")

    # An output bounded by the full swing is 1 dB down before the amplitude reaches 1.43 times the
    # full swing over the gain. The transfer is solved up to twice that input, or up to where either
    # gate would start within one slope step of the ends of the VGS axis.
    top = min(2 * full_swing / gain, 2 * (block.vincm_v - bias.vs_v - nmos.axes["vgs_v"][0] - SLOPE_STEP_V),
              2 * (nmos.axes["vgs_v"][-1] - block.vincm_v + bias.vs_v - SLOPE_STEP_V))
    if not top > 0:
        raise PredictError("the pair's bias leaves no input range for the transfer")
    vid = np.linspace(0.0, top, TRANSFER_POINTS)
    vod, solved = transfer(block, tables, bias, vid, drains_held)
    inside = int(np.argmin(solved)) if not np.all(solved) else len(vid)
    if inside < 2:
        raise PredictError("the transfer has no solution inside the table's grid beside the bias")
    vid, vod = vid[:inside], vod[:inside]
    vod[0] = 0.0
    if np.any(np.diff(vod) < -2 * TRANSFER_TOLERANCE_V):
        raise PredictError(f"the transfer falls somewhere below a differential input of {vid[-1]:.3f} V")

    phase = (np.arange(PHASES) + 0.5) * 2 * math.pi / PHASES

    def fundamental(amplitude):
        wave = np.multiply.outer(amplitude, np.sin(phase))
        output = np.sign(wave) * np.interp(np.abs(wave), vid, vod)
        return 2 * np.mean(output * np.sin(phase), axis=-1)

    def ratio(amplitude):
        return fundamental(amplitude) / (gain * amplitude) - 10 ** (-COMPRESSION_DB / 20)

    # Where the curve starts more than 1 dB from the table's gain, its own gain at the smallest
    # amplitude is the reference instead. This happens on the small grid of tests/cases/tables, whose
    # 0.3 V steps of VDS bend the curve by up to 2.4 dB, and at every corner of build/tables under
    # tests/faults/swapped_axes.patch, whose gm is read at the wrong point. Without a fault, the
    # sized block and the first cut stay within 0.26 dB of it on build/tables.
    amplitudes = vid[1:]
    own = float(fundamental(amplitudes[0])) / amplitudes[0]
    if not own > 0:
        raise PredictError("the transfer does not rise from the bias")
    if abs(20 * math.log10(own / gain)) > COMPRESSION_DB:
        gain = own
    below = np.nonzero(ratio(amplitudes) < 0)[0]
    if below.size == 0:
        edge = "has no solution inside the table's grid" if inside < TRANSFER_POINTS else "ends"
        raise PredictError(f"the block does not compress by {COMPRESSION_DB:g} dB below a differential input "
                           f"of {vid[-1]:.3f} V, above which its transfer {edge}")
    amplitude = brentq(ratio, amplitudes[below[0] - 1], amplitudes[below[0]], xtol=1e-9)
    scale = r_out / bias.r_load_ohm if drains_held else 1.0
    return 2 * float(fundamental(amplitude)) * scale


# MISMATCH

def gm_exponent(block, tables, bias):
    """Return d ln(gm) / d ln(ID) of a pair device at its bias, with its drain and source held."""
    vds = bias.vout_v - bias.vs_v
    current = pair_lookup(block, tables, bias, "id") / block.pair.width_um
    values = []
    for scale in (0.99, 1.01):
        vgs = tables.nmos.vgs_for(l_um=block.pair.l_um, vds_v=vds, vsb_v=bias.vs_v, id_w=current * scale)
        values.append(tables.nmos.lookup("gm", l_um=block.pair.l_um, vgs_v=vgs, vds_v=vds, vsb_v=bias.vs_v))
    return math.log(values[1] / values[0]) / math.log(1.01 / 0.99)


def length_slope(tables, l_um, quantity, point):
    """Return d ln(quantity) / dL (1/um) of the NMOS at fixed terminal voltages, as the table's chord."""
    lengths = tables.nmos.axes["l_um"]
    step = LENGTH_STEP_UM if l_um + LENGTH_STEP_UM <= lengths[-1] else -LENGTH_STEP_UM
    values = [tables.nmos.lookup(quantity, l_um=length, **point) for length in (l_um, l_um + step)]
    return math.log(values[1] / values[0]) / step


def current_sigma(mos, tables, point, pelgrom):
    """Return the relative sigma of a device's drain current at fixed terminal voltages.

    The length term is the table's slope along L times sigma(L). Near the shortest length the
    kit's NMOS carries more current as L grows, which a current factor of 1/L gets wrong in sign and size.
    """
    area = mos.area_um2
    gm_id = tables.nmos.lookup("gm_id", l_um=mos.l_um, **point)
    length = length_slope(tables, mos.l_um, "id", point) * pelgrom["dl_um"]
    return math.sqrt((gm_id * pelgrom["delvto_v_um"]) ** 2 / area + pelgrom["factuo_um"] ** 2 / area
                     + (pelgrom["dw_um"] / mos.width_um) ** 2 + length ** 2)


def pair_gain_sigma(block, tables, bias, pelgrom, exponent):
    """Return the relative sigma that one on pair device gives its unit's gain.

    The tail holds the pair's current, so a device moves the unit's gm by half of its own
    d ln(gm) - exponent * d ln(ID). A threshold offset only splits the current and drops out.
    """
    point = on_point(block, bias)
    l_um = block.pair.l_um
    factor = (1 - exponent) * math.sqrt(pelgrom["factuo_um"] ** 2 / block.pair.area_um2
                                        + (pelgrom["dw_um"] / block.pair.width_um) ** 2)
    length = (length_slope(tables, l_um, "gm", point) - exponent * length_slope(tables, l_um, "id", point)) * pelgrom["dl_um"]
    return math.hypot(factor, length) / 2


def resistor_sigma(w_um, l_um, coefficients):
    """Return the relative sigma of one rppd resistor, with W and L scaled as the r3_cmc model does."""
    return math.sqrt((0.01 * coefficients["rsh_pct_um"]) ** 2 / (w_um * l_um)
                     + (coefficients["w_um15"] / w_um) ** 2 / l_um + (coefficients["l_um15"] / l_um) ** 2 / w_um)


def gain_sensitivities(block, tables):
    """Return d ln(gain) / d ln(unit current), d ln(gain) / d ln(RL) and d ln(unit current) / d ln(IREF),
    each with the bias solved again.

    A change common to every unit current or to both loads moves the outputs, and with them the
    drain conductance of the on pair and the channel of the off pair, whose VGS is VINCM - VOUT.
    At tt on build/tables the first two are 0.4 to 0.55, against gm's own exponent of 0.7 and 1
    for a fixed load.
    """
    def logs(trial, load_scale=1.0):
        bias = solve_bias(trial, tables, load_scale=load_scale)
        return math.log(small_signal_gain(trial, tables, bias)[0]), math.log(bias.i_tail_a)

    up, down = 1 + SENSITIVITY_STEP, 1 - SENSITIVITY_STEP
    (gain_up, current_up), (gain_down, current_down) = (logs(replace(block, iref_a=block.iref_a * scale))
                                                        for scale in (up, down))
    current = (gain_up - gain_down) / (current_up - current_down)
    load = (logs(block, up)[0] - logs(block, down)[0]) / math.log(up / down)
    follow = (current_up - current_down) / math.log(up / down)
    return current, load, follow


def mismatch(block, tables, bias, pelgrom, resistor):
    """Return the MSB step's DNL sigma and the full-scale gain spread, with the share of each device group.

    The step from code 15 to 16 turns every unit round, so its error sums the 31 units' own errors,
    each reaching the gain through gm's exponent. MREF, the units' average current and the loads
    move every unit together and reach the gain through the sensitivities of the whole bias.
    """
    exponent = gm_exponent(block, tables, bias)
    current, load_sensitivity, follow = gain_sensitivities(block, tables)
    tail_point = {"vgs_v": bias.vgs_ref_v, "vds_v": bias.vt_v}
    ref_point = {"vgs_v": bias.vgs_ref_v, "vds_v": bias.vgs_ref_v}

    # MREF's own current error reaches the tails as an error of IREF does. A tail's own error is held
    # back as the tails follow IREF, because node T falls as the current rises: the stack passes
    # follow times the ratio of MREF's gm/ID to the tail's, 0.93 at tt on build/tables.
    stack = follow * (tables.nmos.lookup("gm_id", l_um=block.ref.l_um, **ref_point)
                      / tables.nmos.lookup("gm_id", l_um=block.tail.l_um, **tail_point))
    tail = stack * current_sigma(block.tail, tables, tail_point, pelgrom)
    ref = follow * current_sigma(block.ref, tables, ref_point, pelgrom)
    pair = pair_gain_sigma(block, tables, bias, pelgrom, exponent) * math.sqrt(2)
    load = resistor_sigma(block.load_w_um, block.load_l_um, resistor)

    # Switches sit in series with the tail's current, so their mismatch reaches neither figure. The
    # gain row takes the lower of codes 0 and 31, which run on the B and the A pairs, and the lower
    # of two independent normal errors has sqrt(1 - 1/pi) of their sigma.
    step = {"tails": exponent * tail * math.sqrt(UNITS), "pairs": pair * math.sqrt(UNITS), "switches": 0.0}
    spread = {"mref": current * ref, "tails": current * tail / math.sqrt(UNITS),
              "pairs": pair * math.sqrt((1 - 1 / math.pi) / UNITS), "switches": 0.0,
              "loads": load_sensitivity * load / math.sqrt(2)}
    full_scale = math.sqrt(sum(value ** 2 for value in spread.values()))
    return {
        "tail_sigma": tail,
        "ref_sigma": ref,
        "load_sigma": load,
        "pair_gain_sigma": pair,
        "gm_exponent": exponent,
        "current_sensitivity": current,
        "load_sensitivity": load_sensitivity,
        "tail_follow": follow,
        "stack_share": stack,
        "dnl_sigma_lsb": math.sqrt(sum(value ** 2 for value in step.values())),
        "dnl_terms_lsb": step,
        "gain_spread_db": 20 * math.log10(1 + full_scale),
        "spread_terms_db": {group: 20 * math.log10(1 + value) for group, value in spread.items()},
    }


def small_signal_gain(block, tables, bias):
    """Return the full-scale gain (V/V) and the output resistance of a half circuit."""
    gm = pair_lookup(block, tables, bias, "gm")
    gds = pair_lookup(block, tables, bias, "gds") + pair_lookup(block, tables, bias, "gds", off=True)
    r_out = 1 / (1 / bias.r_load_ohm + UNITS * gds)
    return UNITS * gm * r_out, r_out


def predict_corner(block, tables, swing_v, pelgrom=None, resistor=None):
    """Return the predictions and the terms behind them for one corner."""
    corner = tables.corner
    bias = solve_bias(block, tables)
    gm = pair_lookup(block, tables, bias, "gm")
    gds_on = pair_lookup(block, tables, bias, "gds")
    gds_off = pair_lookup(block, tables, bias, "gds", off=True)
    gain, r_out = small_signal_gain(block, tables, bias)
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

    result = {
        "corner": corner.name,
        "gain_db": 20 * math.log10(gain),
        "gain": gain,
        "bw_hz": bandwidth,
        "gbw_hz": gain * bandwidth,
        "supply_a": block.iref_a + UNITS * bias.i_tail_a,
        "noise_v": noise,
        "op1db_v": compression(block, tables, bias),
        "op1db_pair_v": compression(block, tables, bias, r_out),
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
