import csv
import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .corner_tables import load_corner_tables
from .kit import load_kit
from .predict import UNITS, Block, PredictError, current_sigma, mismatch, predict_corner, small_signal_gain, solve_bias
from .sizing_file import CELL_WEIGHTS, SIZING_FORMAT, UNIT_DEVICES, MosSize
from .spec import SpecError
from .spice import cores
from .table_files import TableError
PAIR_FINGERS = (2, 4, 6, 8)
SWITCH_FINGERS = tuple(range(2, 33, 2))
TAIL_FINGERS = tuple(range(2, 257, 2))
INVERTER_FINGERS = 1
SWITCH_SEARCH = (2, 4, 6, 8)
SETTLE_PASSES = 6
BUDGET_TOLERANCE = 1e-5
IREF_STEP_A = 1e-7
# A sigma this many times the DNL sigma of the MSB step must fit inside the DNL limit.
DNL_SIGMAS = 3.0


class NoDesign(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    gain_db: float
    bw_hz: float
    supply_a: float
    op1db_v: float
    noise_v: float
    dnl_lsb: float
    gain_spread_db: float | None
    area_um2: float | None
    corners: tuple
    row_corners: dict


def read_targets(spec):
    """Return what the sizer aims at, read from the rows of the limits file."""
    gain = spec.row("gain_max", "ac.gain_max_db")
    bandwidth = spec.row("bandwidth", "ac.bw_ghz")
    current = spec.row("supply_current", "codes.idd_ma")
    op1db = spec.row("op1db", "p1db.op1db_mvppd")
    noise = spec.row("noise", "noise.vn_in_nv")
    dnl = spec.row("dnl_mismatch", "codes.dnl_lsb")
    for row, bound in ((gain, "min"), (bandwidth, "min"), (current, "max"), (op1db, "min"), (noise, "max"),
                       (dnl, "max")):
        if getattr(row, bound) is None:
            raise SpecError(f"limits file {spec.limits_path}: row {row.name} has no {bound}, which the sizer needs")
    spread = next((row for row in spec.rows if row.name == "gain_spread"), None)
    area = next((row for row in spec.rows if row.name == "area" and row.max is not None), None)
    rows = (gain, bandwidth, current, op1db, noise, dnl) + ((spread,) if spread is not None else ())
    return Targets(
        gain_db=gain.min,
        bw_hz=bandwidth.min * 1e9,
        supply_a=current.max * 1e-3,
        op1db_v=op1db.min * 1e-3,
        noise_v=noise.max * 1e-9,
        dnl_lsb=dnl.max,
        gain_spread_db=spread.max if spread is not None else None,
        area_um2=area.max if area is not None else None,
        corners=tuple(corner.name for corner in spec.binding_corners),
        row_corners={row.name: row.corners for row in rows},
    )


# MARGINS

def row_margins(prediction, targets):
    """Return the relative margin of each binding row that runs at this corner (negative where it misses)."""
    margins = {
        "gain_max": 10 ** ((prediction["gain_db"] - targets.gain_db) / 20) - 1,
        "bandwidth": prediction["bw_hz"] / targets.bw_hz - 1,
        "supply_current": 1 - prediction["supply_a"] / targets.supply_a,
        "op1db": prediction["op1db_v"] / targets.op1db_v - 1,
        "noise": 1 - prediction["noise_v"] / targets.noise_v,
        "dnl_mismatch": 1 - DNL_SIGMAS * prediction["dnl_sigma_lsb"] / targets.dnl_lsb,
    }
    return {row: value for row, value in margins.items() if prediction["corner"] in targets.row_corners[row]}


def spread_margin(candidate, targets):
    """Return the relative margin of the gain-spread row at its corners, or None without the row."""
    if targets.gain_spread_db is None:
        return None
    spread = max(candidate["predictions"][corner]["gain_spread_db"] for corner in targets.row_corners["gain_spread"])
    return 1 - spread / targets.gain_spread_db


def smallest_margin(margins):
    """Return (row, corner, margin) of the smallest margin in {corner: {row: margin}}; the first one on a tie."""
    found = None
    for corner, rows in margins.items():
        for row, value in rows.items():
            if found is None or value < found[2]:
                found = (row, corner, value)
    if found is None:
        raise ValueError("no margins to compare")
    return found


def rank(candidate):
    """Sort key of a candidate: the gain row ahead of the rest, then the smallest margin of all rows."""
    gain_margin = min(rows["gain_max"] for rows in candidate["margins"].values() if "gain_max" in rows)
    return (gain_margin >= 0, smallest_margin(candidate["margins"])[2])


def best_candidate(candidates):
    """Return the candidate of the highest rank; the first one on a tie."""
    if not candidates:
        raise ValueError("no candidates to compare")
    best = candidates[0]
    for candidate in candidates[1:]:
        if rank(candidate) > rank(best):
            best = candidate
    return best


# SIZES

def nmos(w_fingers, l_um, finger_um):
    return MosSize("sg13_lv_nmos", round(w_fingers * finger_um, 6), l_um, w_fingers)


def gain_db_at(block, tables):
    """Return the full-scale gain in dB at one corner, the quick way the load search needs it."""
    return 20 * math.log10(small_signal_gain(block, tables, solve_bias(block, tables))[0])


def load_length(block, corner_tables, targets, margin_db):
    """Return the shortest rppd length at the block's load width that holds the gain row at every corner.

    The gain rises with the load only until the pair nears triode at the slow corner, and then falls,
    so the search walks from the block's present length towards more gain until the row holds, walks
    back down until it fails, and refines between the two. Where a walk cannot go on, a scan of the
    whole range of lengths finds the first that holds. A shorter load whose bias leaves the tables
    (the off pair's source, which sits at the outputs, above the VSB axis) counts as one that fails.
    """
    lengths = corner_tables[0].rppd.axes["l_um"]
    shortest, longest = float(lengths[0]), float(lengths[-1])
    goal = targets.gain_db + margin_db
    step = 1.05

    def excess(l_um):
        if not shortest <= l_um <= longest:
            return None
        trial = replace(block, load_l_um=l_um)
        try:
            return min(gain_db_at(trial, tables) for tables in corner_tables) - goal
        except (PredictError, TableError):
            return None

    def holds(value):
        return value is not None and value >= 0

    def walk_up():
        length = min(max(block.load_l_um, shortest), longest)
        value = excess(length)
        if holds(value):
            return length, value
        if value is None:
            return None
        for _ in range(80):
            following = excess(length * step)
            if following is None or following < value:
                return None
            length, value = length * step, following
            if value >= 0:
                return length, value
        return None

    def scan():
        series = [float(length) for length in np.geomspace(shortest, longest, 25)]
        values = [excess(length) for length in series]
        for index, value in enumerate(values):
            if holds(value):
                if index == 0:
                    return None, None, series[0], value
                return series[index - 1], values[index - 1], series[index], value
        best = max((value for value in values if value is not None), default=None)
        raise NoDesign(f"no load of width {block.load_w_um:g} um reaches {goal:.2f} dB at every corner"
                       + (f" (the best is {best + goal:.2f} dB)" if best is not None else ""))

    found = walk_up()
    if found is None:
        low, low_value, high, high_value = scan()
    else:
        # down from a length that holds to one that fails
        high, high_value = found
        while True:
            low = max(high / step, shortest)
            low_value = excess(low)
            if not holds(low_value) or low == high:
                break
            high, high_value = low, low_value
        if holds(low_value):
            low = None

    # regula falsi between a length that fails and one that holds
    if low is not None and low_value is not None:
        for _ in range(20):
            if high - low < 0.005:
                break
            fraction = min(max(-low_value / (high_value - low_value), 0.1), 0.9)
            middle = low + fraction * (high - low)
            value = excess(middle)
            if holds(value):
                high, high_value = middle, value
            elif value is not None:
                low, low_value = middle, value
            else:
                low = middle
    # Rounded up to 10 nm, which keeps the gain on the rising side of its peak.
    rounded = math.ceil(high * 100 - 1e-6) / 100
    return rounded if holds(excess(rounded)) else high


def first_length(rppd, w_um, r_ohm):
    """Return the length that gives r_ohm at a width, held inside the table's lengths."""
    lengths = rppd.axes["l_um"]
    shortest, longest = (rppd.r_ohm(w_um, float(lengths[index])) for index in (0, -1))
    return rppd.length_for(w_um, min(max(r_ohm, shortest), longest))


def size_candidate(spec, design, targets, corner_tables, pair_l_um, pair_fingers, load_w_um, tail_l_um,
                   coefficients, switch_fingers=None):
    """Size one candidate and return its block, or raise NoDesign.

    IREF is solved so that the corner of highest supply current spends the budget, so the mirror
    needs no exact width ratio and MREF and MT are whole fingers throughout. switch_fingers, where
    given, is the least switch, which the drop budget may raise.
    """
    finger_um = spec.finger_um
    budget = targets.supply_a * (1 - design.current_margin)
    low_iref, high_iref = design.iref_range_a
    unit_current = (budget - high_iref) / UNITS
    if unit_current <= 0:
        raise NoDesign(f"the current limit of {targets.supply_a * 1e3:g} mA leaves no current for the units "
                       f"beside IREF of {high_iref * 1e6:g} uA")
    # The first load drops half the supply at the unit current at the corner of highest sheet
    # resistance, which is the shortest such load and does not hang on the order of the corners.
    first_load = min(first_length(tables.rppd, load_w_um, 0.5 * tables.corner.vdd_v / (UNITS * unit_current / 2))
                     for tables in corner_tables)
    tail = nmos(16, tail_l_um, finger_um)
    block = Block(
        pair=nmos(pair_fingers, pair_l_um, finger_um),
        switch=nmos(switch_fingers or SWITCH_FINGERS[0], min(design.switch_l_um), finger_um),
        tail=tail,
        ref=nmos(max(1, round(tail.ng * high_iref / unit_current)), tail_l_um, finger_um),
        inverter_n=nmos(INVERTER_FINGERS, min(design.inverter_l_um), finger_um),
        inverter_p=MosSize("sg13_lv_pmos", finger_um, min(design.inverter_l_um), INVERTER_FINGERS),
        load_w_um=load_w_um,
        load_l_um=first_load,
        vincm_v=design.vincm_v,
        iref_a=high_iref,
        cload_f=spec.cload_f,
        wiring_f=design.wiring_f,
        coupling_f=design.coupling_f,
    )

    def biases(trial):
        try:
            return [solve_bias(trial, tables) for tables in corner_tables]
        except (PredictError, TableError) as error:
            raise NoDesign(str(error)) from None

    def fill_budget(trial):
        # The supply current is nearly proportional to IREF, so each step scales IREF by the
        # ratio of the budget to the highest corner's current.
        for _ in range(20):
            found = biases(trial)
            highest = max(trial.iref_a + UNITS * bias.i_tail_a for bias in found)
            if abs(highest / budget - 1) < BUDGET_TOLERANCE:
                return trial, found
            trial = replace(trial, iref_a=trial.iref_a * budget / highest)
        raise NoDesign(f"IREF did not bring the highest corner to the {budget * 1e3:.4g} mA budget in 20 steps")

    def tail_width(found):
        # The widest current density whose VDSAT leaves the margin below the tail's VDS, at every corner
        width = 0.0
        for bias, tables in zip(found, corner_tables):
            ceiling = bias.vt_v - design.tail_vds_margin_v
            vgs = np.linspace(0.05, tables.corner.vdd_v, 231)
            vdsat = tables.nmos.lookup("vdsat", l_um=tail_l_um, vgs_v=vgs, vds_v=bias.vt_v)
            allowed = vgs[vdsat <= ceiling]
            if allowed.size == 0:
                raise NoDesign(f"no tail of length {tail_l_um:g} um keeps {design.tail_vds_margin_v:g} V above "
                               f"VDSAT at {tables.corner.name}, where its VDS is {bias.vt_v:.3f} V")
            density = tables.nmos.lookup("id", l_um=tail_l_um, vgs_v=float(allowed.max()), vds_v=bias.vt_v)
            width = max(width, bias.i_tail_a / density)
        return width

    def switch_width(found):
        # The width whose drop at the unit current stays within the budget, at every corner
        width = 0.0
        for bias, tables in zip(found, corner_tables):
            density = tables.nmos.lookup("id", l_um=block.switch.l_um, vgs_v=tables.corner.vdd_v - bias.vt_v,
                                         vds_v=design.switch_drop_v, vsb_v=bias.vt_v)
            width = max(width, bias.i_tail_a / density)
        return width

    def even_fingers(width_um, options):
        count = next((count for count in options if count * finger_um >= width_um * (1 - 1e-9)), None)
        if count is None:
            raise NoDesign(f"a width of {width_um:.1f} um needs more than {options[-1]} fingers")
        return count

    def headroom_holds(found):
        for bias, tables in zip(found, corner_tables):
            vdsat = tables.nmos.lookup("vdsat", l_um=tail_l_um, vgs_v=bias.vgs_ref_v, vds_v=bias.vt_v)
            if bias.vt_v - vdsat < design.tail_vds_margin_v - 1e-6:
                return False
            if bias.vs_v - bias.vt_v > design.switch_drop_v + 1e-6:
                return False
        return True

    def mirror_fingers(trial, found):
        # The fewest MREF fingers whose share keeps the gain spread within the row less its reserve,
        # and the most that keep IREF inside its range. MREF and MT share one current density, and
        # the budget is shared between IREF and the tails, so n fingers take n B / (n + 31 k),
        # with k the tail's fingers over the ratio of MREF's current per finger to a tail's.
        highest = max(found, key=lambda bias: bias.i_tail_a)
        ratio = (trial.iref_a / trial.ref.ng) / (highest.i_tail_a / trial.tail.ng)
        total = trial.iref_a + UNITS * highest.i_tail_a

        def iref(count):
            return count * total / (count + UNITS * trial.tail.ng / ratio)

        fewest = next((count for count in range(1, TAIL_FINGERS[-1] + 1) if iref(count) >= low_iref * (1 - 1e-9)), None)
        most = next((count - 1 for count in range(1, TAIL_FINGERS[-1] + 2) if iref(count) > high_iref * (1 + 1e-9)), None)
        if fewest is None or most is None or most < fewest:
            raise NoDesign(f"no whole MREF keeps IREF inside {low_iref * 1e6:g} to {high_iref * 1e6:g} uA")
        if targets.gain_spread_db is None:
            return fewest, most
        goal = 10 ** (targets.gain_spread_db * (1 - design.spread_margin) / 20) - 1
        for tables, bias in zip(corner_tables, found):
            if tables.corner.name not in targets.row_corners["gain_spread"]:
                continue
            shares = mismatch(trial, tables, bias, *coefficients)
            others = sum((10 ** (value / 20) - 1) ** 2 for group, value in shares["spread_terms_db"].items()
                         if group != "mref")
            point = {"vgs_v": bias.vgs_ref_v, "vds_v": bias.vgs_ref_v}
            reach = shares["current_sensitivity"] * shares["tail_follow"]
            while fewest < most and (reach * current_sigma(nmos(fewest, tail_l_um, finger_um), tables, point,
                                                           coefficients[0])) ** 2 + others > goal ** 2:
                fewest += 1
        return fewest, most

    def settle(trial):
        # The tail, the switch and the load each move the others' bias a little, so they are sized
        # in turn until the finger counts and the load stop changing.
        for _ in range(SETTLE_PASSES):
            trial, found = fill_budget(trial)
            tail_count = even_fingers(tail_width(found), TAIL_FINGERS)
            switch_count = max(even_fingers(switch_width(found), SWITCH_FINGERS), switch_fingers or 0)
            # IREF moves with the tail's fingers, so that the unit current stays near the budget.
            following = replace(trial, tail=nmos(tail_count, tail_l_um, finger_um),
                                switch=nmos(switch_count, trial.switch.l_um, finger_um),
                                iref_a=trial.iref_a * trial.tail.ng / tail_count)
            following, found = fill_budget(following)
            following = replace(following, load_l_um=load_length(following, corner_tables, targets,
                                                                 design.gain_margin_db))
            settled = ((tail_count, switch_count) == (trial.tail.ng, trial.switch.ng)
                       and abs(following.load_l_um - trial.load_l_um) <= 0.005)
            trial = following
            if settled:
                return fill_budget(trial)
        raise NoDesign(f"the tail, switch and load did not settle in {SETTLE_PASSES} passes")

    # MREF's fingers may only grow after the first choice, unless IREF's range asks for fewer,
    # because a wider tail at a smaller IREF can hand the choice back and forth between two counts.
    block, found = settle(block)
    ref_count = mirror_fingers(block, found)[0]
    for _ in range(SETTLE_PASSES):
        if ref_count == block.ref.ng:
            break
        block = replace(block, iref_a=block.iref_a * ref_count / block.ref.ng, ref=nmos(ref_count, tail_l_um, finger_um))
        block, found = settle(block)
        fewest, most = mirror_fingers(block, found)
        ref_count = min(max(ref_count, fewest), most)
    else:
        raise NoDesign(f"MREF's fingers did not settle in {SETTLE_PASSES} passes")

    # IREF is rounded down to 0.1 uA, as a reference is set, which stays inside the budget.
    block = replace(block, iref_a=math.floor(block.iref_a / IREF_STEP_A + 1e-6) * IREF_STEP_A)
    found = biases(block)
    if not headroom_holds(found):
        raise NoDesign("the whole-finger tail and switch do not keep their headroom")
    if not low_iref * (1 - 1e-6) <= block.iref_a <= high_iref * (1 + 1e-6):
        raise NoDesign(f"IREF of {block.iref_a * 1e6:.1f} uA lies outside {low_iref * 1e6:g} to {high_iref * 1e6:g} uA")
    return block


def evaluate(targets, corner_tables, block, pelgrom, resistor):
    """Return a candidate: the block, its predictions per corner and its row margins."""
    predictions, margins = {}, {}
    for tables in corner_tables:
        prediction = predict_corner(block, tables, targets.op1db_v, pelgrom, resistor)
        # gm of each pair device that the gain and bandwidth rows need together with this Cout
        prediction["gm_needed_s"] = (10 ** (targets.gain_db / 20) * 2 * math.pi * targets.bw_hz
                                     * prediction["cout_f"] / UNITS)
        predictions[tables.corner.name] = prediction
        margins[tables.corner.name] = row_margins(prediction, targets)
    return {"block": block, "predictions": predictions, "margins": margins}


def mirror_area_um2(block):
    """Return the gate area of the 31 tails and MREF."""
    return UNITS * block.tail.area_um2 + block.ref.area_um2


def admissible(candidate, design, targets):
    """Return the reason a candidate cannot be built, or None."""
    if targets.area_um2 is not None:
        area, allowed = mirror_area_um2(candidate["block"]), design.mirror_area_share * targets.area_um2
        if area > allowed:
            return (f"gives the tails and MREF {area:.0f} um2 of gate area, over {design.mirror_area_share:.0%} of "
                    f"the {targets.area_um2:g} um2 area row")
    for corner, prediction in candidate["predictions"].items():
        if prediction["supply_a"] > targets.supply_a:
            return f"draws {prediction['supply_a'] * 1e3:.3f} mA at {corner}, over the {targets.supply_a * 1e3:g} mA limit"
        if prediction["pair_headroom_v"] < design.pair_vds_margin_v:
            return f"leaves the pair {prediction['pair_headroom_v'] * 1e3:.0f} mV above VDSAT at {corner}"
        if prediction["bw_hz"] < targets.bw_hz * (1 - design.bandwidth_shortfall):
            return (f"reaches {prediction['bw_hz'] / 1e9:.3f} GHz at {corner}, more than "
                    f"{design.bandwidth_shortfall:.0%} under the bandwidth row")
    return None


WORKER_TABLES = {}


def sized_candidate(arguments):
    spec, design, targets, folder, pair_l_um, pair_fingers, load_w_um, tail_l_um, switch_fingers = arguments
    # Each worker loads the tables once and keeps them for its next candidates.
    key = (str(spec.path), str(folder))
    if key not in WORKER_TABLES:
        WORKER_TABLES[key] = load_corner_tables(spec, folder)
    corner_tables = WORKER_TABLES[key]
    kit = load_kit(spec.kit)
    label = (f"pair {pair_fingers * spec.finger_um:g}/{pair_l_um:g} um, load width {load_w_um:g} um, "
             f"tail length {tail_l_um:g} um, switch {switch_fingers or 'least'} fingers")
    coefficients = (kit.mismatch("sg13_lv_nmos"), kit.resistor_mismatch("rppd"))
    try:
        block = size_candidate(spec, design, targets, corner_tables, pair_l_um, pair_fingers, load_w_um, tail_l_um,
                                coefficients, switch_fingers)
        candidate = evaluate(targets, corner_tables, block, *coefficients)
    except (NoDesign, PredictError, TableError) as error:
        return label, None, str(error)
    return label, candidate, admissible(candidate, design, targets)


def size(spec, folder, jobs=None, report=print):
    """Search the design space at every binding corner at once and return the winning candidate, with
    its stretch rows at the crossed corners and its layout budget."""
    best, targets = search(spec, folder, jobs, report)
    best["stretch"] = crossed_predictions(spec, folder, best["block"], targets)
    best["layout_budget"] = layout_budget(best, targets)
    return best, targets


def search(spec, folder, jobs, report):
    design = spec.sizing()
    targets = read_targets(spec)
    corner_tables = load_corner_tables(spec, folder)
    widths = [float(width) for width in corner_tables[0].rppd.axes["w_um"]]

    # The tail's length and the switch hardly move gain or bandwidth, so the pair is chosen with the
    # shortest tail and the least switch. MT, MREF and the loads set the gain spread, and MREF's
    # current comes out of the units' budget, so the winner's tail length, load width and switch are
    # chosen together afterwards.
    work = [(spec, design, targets, folder, pair_l, fingers, width, design.tail_l_um[0], None)
            for pair_l in design.pair_l_um for fingers in PAIR_FINGERS for width in widths]
    jobs = jobs or min(len(work), cores())
    report(f"gemsize size: {len(work)} pair candidates on {jobs} workers at {', '.join(targets.corners)}")
    candidates, reasons = run_all(work, jobs, report)
    if not candidates:
        raise NoDesign(f"no design: none of the {len(work)} candidates is admissible; {reason_summary(reasons)}")
    best = best_candidate(candidates)
    if targets.gain_spread_db is None:
        return best, targets

    pair = best["block"].pair
    work = [(spec, design, targets, folder, pair.l_um, pair.ng, width, tail_l, switch)
            for tail_l in design.tail_l_um for width in widths for switch in SWITCH_SEARCH]
    report(f"gemsize size: {len(work)} mirror, load and switch candidates for pair {pair.w_um:g}/{pair.l_um:g} um")
    candidates, _ = run_all(work, jobs, report)
    holding = [candidate for candidate in candidates if spread_margin(candidate, targets) >= 0]
    if holding:
        return best_candidate(holding), targets
    report("gemsize size: no mirror, load and switch meet the gain-spread row, so the least spread is taken")
    return max(candidates, key=lambda candidate: spread_margin(candidate, targets)), targets


# STRETCH ROWS AND LAYOUT BUDGET

# Stretch-row figures that the sizer predicts, with the prediction's key and its scale to the row's unit
STRETCH_FIGURES = {"ac.gain_max_db": ("gain_db", 1.0), "ac.bw_ghz": ("bw_hz", 1e-9)}
BUDGET_CORNERS = ("tt", "ss_hot")
BUDGET_STEP_F = 10e-15


def crossed_predictions(spec, folder, block, targets):
    """Return {row: {corner: value}} of the stretch rows that run at corners outside the binding ones."""
    binding = set(targets.corners)
    rows = [row for row in spec.rows if row.stretch and row.figure in STRETCH_FIGURES and row.corners
            and not binding.issuperset(row.corners)]
    predictions = {}
    for name in sorted({name for row in rows for name in row.corners if name not in binding}):
        try:
            tables = load_corner_tables(spec, folder, [name])[0]
        except TableError as error:
            predictions[name] = str(error)
            continue
        predictions[name] = predict_corner(block, tables, targets.op1db_v)
    found = {}
    for row in rows:
        key, scale = STRETCH_FIGURES[row.figure]
        found[row.name] = {name: predictions[name][key] * scale if isinstance(predictions[name], dict)
                           else predictions[name] for name in row.corners if name in predictions}
    return found


def stretch_table(spec, crossed):
    """Return the printed stretch rows at the crossed corners, each with its limit and smallest margin."""
    lines = [f"{'stretch row':<20}{'limit':<10}{'corner':<16}{'value':>10}{'margin':>10}"]
    for row in spec.rows:
        for corner, value in crossed.get(row.name, {}).items():
            if isinstance(value, str):
                lines.append(f"{row.name:<20}{'':<10}{corner:<16}  not predicted: {value}")
                continue
            if row.min is not None:
                limit, margin = f">= {row.min:g}", value / row.min - 1
            else:
                limit, margin = f"<= {row.max:g}", 1 - value / row.max
            lines.append(f"{row.name:<20}{limit:<10}{corner:<16}{value:>10.4g}{margin:>+10.1%}")
    return "\n".join(lines)


def layout_budget(candidate, targets):
    """Return {corner: terms} of the wiring each output can take before the bandwidth row is missed.

    Taken on the tables' schematic model (pre_layout = 1) with the block's own wiring term left out.
    """
    budget = {}
    for corner in BUDGET_CORNERS:
        prediction = candidate["predictions"].get(corner)
        if prediction is None:
            continue
        bare = prediction["cout_f"] - prediction["cout_terms_f"]["wiring"]
        room = 1 / (2 * math.pi * prediction["r_out_ohm"] * targets.bw_hz) - bare
        budget[corner] = {"bare_cout_f": bare, "bare_bw_hz": 1 / (2 * math.pi * prediction["r_out_ohm"] * bare),
                          "loss_per_step": BUDGET_STEP_F / (bare + BUDGET_STEP_F), "wiring_room_f": room}
    return budget


def budget_table(budget):
    lines = ["layout budget per output, schematic model (pre_layout = 1), no wiring",
             f"{'corner':<10}{'Cout (fF)':>11}{'bandwidth (GHz)':>17}{'loss per 10 fF':>16}{'wiring to the row (fF)':>24}"]
    for corner, terms in budget.items():
        lines.append(f"{corner:<10}{terms['bare_cout_f'] * 1e15:>11.1f}{terms['bare_bw_hz'] * 1e-9:>17.4f}"
                     f"{terms['loss_per_step']:>16.2%}{terms['wiring_room_f'] * 1e15:>24.1f}")
    return "\n".join(lines)


def reason_summary(reasons):
    """Return the kinds of rejection, most frequent first, with their counts."""
    kinds = {}
    for reason in reasons:
        kind = re.sub(r"-?\d+(\.\d+)?", "N", reason)
        kinds.setdefault(kind, [0, reason])[0] += 1
    ordered = sorted(kinds.values(), key=lambda item: -item[0])
    return "; ".join(f"{count} like '{example}'" for count, example in ordered[:3])


def run_all(work, jobs, report):
    """Size every candidate of work and return the admissible ones and the reasons of the rest."""
    candidates, reasons = [], []
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(sized_candidate, work))
    else:
        results = [sized_candidate(item) for item in work]
    for label, candidate, reason in results:
        if candidate is None or reason:
            report(f"gemsize size: {label}: rejected, {reason}")
            reasons.append(reason)
            continue
        row, corner, margin = smallest_margin(candidate["margins"])
        report(f"gemsize size: {label}: smallest margin {margin:+.1%} ({row} at {corner})")
        candidates.append(candidate)
    return candidates, reasons


# OUTPUT

PREDICTION_COLUMNS = (
    ("gain_max", "gain_db", "gain_db", 1.0, "dB"),
    ("bandwidth", "bw_ghz", "bw_hz", 1e-9, "GHz"),
    ("supply_current", "idd_ma", "supply_a", 1e3, "mA"),
    ("op1db", "op1db_mvppd", "op1db_v", 1e3, "mVppd"),
    ("noise", "vn_in_nv", "noise_v", 1e9, "nV/rtHz"),
    ("dnl_mismatch", "dnl_sigma_lsb", "dnl_sigma_lsb", 1.0, "LSB sigma"),
    ("gain_spread", "gain_spread_db", "gain_spread_db", 1.0, "dB sigma"),
)


def mos_entry(mos):
    return {"model": mos.model, "w_um": mos.w_um, "l_um": mos.l_um, "ng": mos.ng, "m": mos.m}


def corner_entry(prediction):
    entry = {}
    for key, value in prediction.items():
        if isinstance(value, dict):
            entry[key] = {name: float(item) for name, item in value.items()}
        elif isinstance(value, (int, float)):
            entry[key] = float(value)
        else:
            entry[key] = value
    return entry


def sizing_data(spec, candidate, command, root):
    """Return the sizing file's contents: every device, the load, the interface and each corner's operating point."""
    block = candidate["block"]
    unit = {name: mos_entry(block.pair) for name in ("MA1", "MA2", "MB1", "MB2")}
    unit.update({name: mos_entry(block.switch) for name in ("MSA", "MSB")})
    unit["MT"] = mos_entry(block.tail)
    if list(unit) != list(UNIT_DEVICES):
        raise ValueError("the unit's devices are out of step with gemsize.sizing_file")
    return {
        "format": SIZING_FORMAT,
        "generator": command,
        "spec": relative(spec.path, root),
        "limits": relative(spec.limits_path, root),
        "kit": spec.kit,
        "vincm_v": block.vincm_v,
        "iref_a": block.iref_a,
        "cells": list(CELL_WEIGHTS),
        "unit": unit,
        "bias": {"MREF": mos_entry(block.ref)},
        "inverter": {"MN": mos_entry(block.inverter_n), "MP": mos_entry(block.inverter_p)},
        "load": {"model": "rppd", "w_um": block.load_w_um, "l_um": block.load_l_um, "b": 0, "m": 1},
        "estimates": {"cload_f": block.cload_f, "wiring_f": block.wiring_f, "coupling_f": block.coupling_f},
        "corners": {corner: corner_entry(prediction) for corner, prediction in candidate["predictions"].items()},
        "margins": candidate["margins"],
        "stretch": candidate.get("stretch", {}),
        "layout_budget": {corner: {name: float(value) for name, value in terms.items()}
                          for corner, terms in candidate.get("layout_budget", {}).items()},
    }


def relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def prediction_rows(candidate):
    """Return the rows of predictions.csv, one a corner."""
    rows = []
    for corner, prediction in candidate["predictions"].items():
        row = {"corner": corner}
        for _, column, key, scale, _ in PREDICTION_COLUMNS:
            row[column] = f"{prediction[key] * scale:.6g}"
        rows.append(row)
    return rows


def margin_table(candidate, targets):
    """Return the printed table: each row's limit, its prediction at every corner and its smallest margin."""
    corners = list(candidate["predictions"])
    limits = {"gain_max": f">= {targets.gain_db:g}", "bandwidth": f">= {targets.bw_hz * 1e-9:g}",
              "supply_current": f"<= {targets.supply_a * 1e3:g}", "op1db": f">= {targets.op1db_v * 1e3:g}",
              "noise": f"<= {targets.noise_v * 1e9:g}", "dnl_mismatch": f"3 sigma <= {targets.dnl_lsb:g}",
              "gain_spread": f"<= {targets.gain_spread_db:g}" if targets.gain_spread_db is not None else "none"}
    lines = [f"{'row':<16}{'unit':<11}{'limit':<14}" + "".join(f"{corner:>10}" for corner in corners) + f"{'margin':>10}"]
    for row, _, key, scale, unit in PREDICTION_COLUMNS:
        values = "".join(f"{candidate['predictions'][corner][key] * scale:>10.4g}" for corner in corners)
        if row == "gain_spread":
            margin = spread_margin(candidate, targets)
        else:
            found = [rows[row] for rows in candidate["margins"].values() if row in rows]
            margin = min(found) if found else None
        text = f"{margin:+.1%}" if margin is not None else "-"
        lines.append(f"{row:<16}{unit:<11}{limits[row]:<14}{values}{text:>10}")
    return "\n".join(lines)


def write_outputs(spec, candidate, targets, out, command, root="."):
    """Write sizing.json, predictions.csv and the block's netlist, and return their paths."""
    from .netlist import write_vga_netlist
    from .sizing_file import read_sizing

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizing_path = out / "sizing.json"
    sizing_path.write_text(json.dumps(sizing_data(spec, candidate, command, root), indent=1) + "\n")

    predictions_path = out / "predictions.csv"
    rows = prediction_rows(candidate)
    with open(predictions_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    netlist_path = out / "vga.spice"
    write_vga_netlist(read_sizing(sizing_path), netlist_path, relative(spec.path, root))
    return sizing_path, predictions_path, netlist_path


def block_summary(candidate):
    """Return the chosen sizes as a few lines of text."""
    block = candidate["block"]
    lines = [
        f"pair    {block.pair.w_um:g}/{block.pair.l_um:g} um, {block.pair.ng} fingers (MA1, MA2, MB1, MB2)",
        f"switch  {block.switch.w_um:g}/{block.switch.l_um:g} um, {block.switch.ng} fingers (MSA, MSB)",
        f"tail    {block.tail.w_um:g}/{block.tail.l_um:g} um, {block.tail.ng} fingers (MT)",
        f"mirror  {block.ref.w_um:g}/{block.ref.l_um:g} um, {block.ref.ng} fingers (MREF), IREF {block.iref_a * 1e6:g} uA",
        f"load    rppd {block.load_w_um:g}/{block.load_l_um:g} um",
        f"VINCM   {block.vincm_v:g} V",
    ]
    return "\n".join(lines)
