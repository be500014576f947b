import csv
import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .kit import load_kit
from .predict import UNITS, Block, CornerTables, PredictError, predict_corner, solve_bias
from .spec import SpecError
from .spice import cores
from .tables import TableError
from .unit import CELL_WEIGHTS, SIZING_FORMAT, UNIT_DEVICES, MosSize
PAIR_FINGERS = (2, 4, 6, 8)
SWITCH_FINGERS = tuple(range(2, 33, 2))
TAIL_FINGERS = tuple(range(2, 257, 2))
INVERTER_FINGERS = 1
# Share of the unit current that a narrower mirror may give up against the best whole-finger ratio,
# since every extra tail finger is repeated 31 times
MIRROR_TOLERANCE = 0.02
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
    rows = (gain, bandwidth, current, op1db, noise, dnl) + ((spread,) if spread is not None else ())
    return Targets(
        gain_db=gain.min,
        bw_hz=bandwidth.min * 1e9,
        supply_a=current.max * 1e-3,
        op1db_v=op1db.min * 1e-3,
        noise_v=noise.max * 1e-9,
        dnl_lsb=dnl.max,
        gain_spread_db=spread.max if spread is not None else None,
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
    from .predict import pair_lookup

    bias = solve_bias(block, tables)
    gm = pair_lookup(block, tables, bias, "gm")
    gds = pair_lookup(block, tables, bias, "gds") + pair_lookup(block, tables, bias, "gds", off=True)
    r_out = 1 / (1 / bias.r_load_ohm + UNITS * gds)
    return 20 * math.log10(UNITS * gm * r_out)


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


def size_candidate(spec, design, targets, corner_tables, pair_l_um, pair_fingers, load_w_um, tail_l_um):
    """Size one candidate and return its block, or raise NoDesign."""
    finger_um = spec.finger_um
    unit_current = (targets.supply_a * (1 - design.current_margin) - design.iref_a) / UNITS
    if unit_current <= 0:
        raise NoDesign(f"the current limit of {targets.supply_a * 1e3:g} mA leaves no current for the units "
                       f"beside IREF of {design.iref_a * 1e6:g} uA")
    tail, ref = nmos(16, tail_l_um, finger_um), nmos(8, tail_l_um, finger_um)
    # The first load drops half the supply at the unit current at the corner of highest sheet
    # resistance, which is the shortest such load and does not hang on the order of the corners.
    first_load = min(first_length(tables.rppd, load_w_um, 0.5 * tables.corner.vdd_v / (UNITS * unit_current / 2))
                     for tables in corner_tables)
    block = Block(
        pair=nmos(pair_fingers, pair_l_um, finger_um),
        switch=nmos(8, min(design.switch_l_um), finger_um),
        tail=tail,
        ref=ref,
        inverter_n=nmos(INVERTER_FINGERS, min(design.inverter_l_um), finger_um),
        inverter_p=MosSize("sg13_lv_pmos", finger_um, min(design.inverter_l_um), INVERTER_FINGERS),
        load_w_um=load_w_um,
        load_l_um=first_load,
        vincm_v=design.vincm_v,
        iref_a=design.iref_a,
        cload_f=spec.cload_f,
        wiring_f=design.wiring_f,
        coupling_f=design.coupling_f,
    )

    def biases(trial):
        try:
            return [solve_bias(trial, tables) for tables in corner_tables]
        except (PredictError, TableError) as error:
            raise NoDesign(str(error)) from None

    def exact_ref(trial):
        # MREF first takes the exact width that puts the worst corner's tail current on budget, so
        # that the tail and switch are sized at their full current.
        for _ in range(3):
            found = biases(trial)
            highest = max(bias.i_tail_a for bias in found)
            if abs(highest / unit_current - 1) < 1e-4:
                break
            trial = replace(trial, ref=MosSize("sg13_lv_nmos", trial.ref.width_um * highest / unit_current, tail_l_um, 1))
        return trial, found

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

    def headroom_holds(trial):
        found = biases(trial)
        for bias, tables in zip(found, corner_tables):
            vdsat = tables.nmos.lookup("vdsat", l_um=tail_l_um, vgs_v=bias.vgs_ref_v, vds_v=bias.vt_v)
            if bias.vt_v - vdsat < design.tail_vds_margin_v - 1e-6:
                return False
            if bias.vs_v - bias.vt_v > design.switch_drop_v + 1e-6:
                return False
        return True

    def whole_mirror(trial):
        # Whole fingers for both: of the tail widths from the fewest fingers that hold up to four
        # times as many, the narrowest whose MREF in whole fingers brings the unit current within
        # MIRROR_TOLERANCE of the best of them wins. MREF then grows until no corner is over budget.
        count = trial.tail.ng
        ratio = trial.ref.width_um / trial.tail.width_um
        options = []
        for tail_count in range(count, min(4 * count, TAIL_FINGERS[-1]) + 1, 2):
            ref_count = max(1, math.ceil(tail_count * ratio - 1e-9))
            options.append((tail_count * ratio / ref_count, tail_count, ref_count))
        highest = max(share for share, _, _ in options)
        _, tail_count, ref_count = next(option for option in options if option[0] >= highest - MIRROR_TOLERANCE)
        for _ in range(32):
            whole = replace(trial, tail=nmos(tail_count, tail_l_um, finger_um), ref=nmos(ref_count, tail_l_um, finger_um))
            if max(bias.i_tail_a for bias in biases(whole)) <= unit_current * (1 + 1e-9):
                return whole
            ref_count += 1
        raise NoDesign(f"no whole-finger mirror of a {tail_count}-finger tail stays within the current budget")

    # The tail, the switch and the load each move the others' bias a little, so they are sized in
    # turn until the finger counts stop changing.
    block = replace(block, ref=MosSize("sg13_lv_nmos", block.tail.width_um * design.iref_a / unit_current, tail_l_um, 1))
    for _ in range(4):
        block, found = exact_ref(block)
        tail_count = even_fingers(tail_width(found), TAIL_FINGERS)
        switch_count = even_fingers(switch_width(found), SWITCH_FINGERS)
        changed = (tail_count, switch_count) != (block.tail.ng, block.switch.ng)
        ratio = block.ref.width_um / block.tail.width_um
        block = replace(block, tail=nmos(tail_count, tail_l_um, finger_um),
                        switch=nmos(switch_count, block.switch.l_um, finger_um),
                        ref=MosSize("sg13_lv_nmos", ratio * tail_count * finger_um, tail_l_um, 1))
        block, _ = exact_ref(block)
        length = load_length(block, corner_tables, targets, design.gain_margin_db)
        changed = changed or abs(length - block.load_l_um) > 0.005
        block = replace(block, load_l_um=length)
        if not changed:
            break

    block = whole_mirror(block)
    # Whole fingers give a little less current, which only adds headroom, so the check rarely moves.
    for _ in range(8):
        if headroom_holds(block):
            break
        block = whole_mirror(replace(block, tail=nmos(block.tail.ng + 2, tail_l_um, finger_um),
                                     switch=nmos(min(block.switch.ng + 2, SWITCH_FINGERS[-1]), block.switch.l_um, finger_um)))
    else:
        raise NoDesign("the whole-finger tail and switch do not keep their headroom")
    return replace(block, load_l_um=load_length(block, corner_tables, targets, design.gain_margin_db))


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


def admissible(candidate, design, targets):
    """Return the reason a candidate cannot be built, or None."""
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
    spec, design, targets, folder, pair_l_um, pair_fingers, load_w_um, tail_l_um = arguments
    # Each worker loads the tables once and keeps them for its next candidates.
    key = (str(spec.path), str(folder))
    if key not in WORKER_TABLES:
        WORKER_TABLES[key] = load_corner_tables(spec, folder)
    corner_tables = WORKER_TABLES[key]
    kit = load_kit(spec.kit)
    label = f"pair {pair_fingers * spec.finger_um:g}/{pair_l_um:g} um, load width {load_w_um:g} um, tail length {tail_l_um:g} um"
    try:
        block = size_candidate(spec, design, targets, corner_tables, pair_l_um, pair_fingers, load_w_um, tail_l_um)
        candidate = evaluate(targets, corner_tables, block, kit.mismatch("sg13_lv_nmos"),
                             kit.resistor_mismatch("rppd"))
    except (NoDesign, PredictError, TableError) as error:
        return label, None, str(error)
    return label, candidate, admissible(candidate, design, targets)


def load_corner_tables(spec, folder):
    tables = []
    for corner in spec.binding_corners:
        tables.append(CornerTables.load(folder, corner))
        meta = tables[-1].nmos.meta
        if meta.get("finger_um") != spec.finger_um or meta.get("fingers") != spec.table_fingers:
            raise TableError(f"table {tables[-1].nmos.path} holds {meta.get('fingers')} fingers of "
                             f"{meta.get('finger_um')} um, and the spec draws {spec.table_fingers} of {spec.finger_um} um")
    return tables


def size(spec, folder, jobs=None, report=print):
    """Search the design space at every binding corner at once and return the winning candidate."""
    design = spec.sizing()
    targets = read_targets(spec)
    corner_tables = load_corner_tables(spec, folder)
    widths = [float(width) for width in corner_tables[0].rppd.axes["w_um"]]

    # The tail's length hardly moves gain or bandwidth, so the pair is chosen with the shortest tail.
    # MT, MREF and the loads set the gain spread, so the winner's tail length and load width are
    # chosen together for it afterwards.
    work = [(spec, design, targets, folder, pair_l, fingers, width, design.tail_l_um[0])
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
    work = [(spec, design, targets, folder, pair.l_um, pair.ng, width, tail_l)
            for tail_l in design.tail_l_um for width in widths]
    report(f"gemsize size: {len(work)} mirror and load candidates for pair {pair.w_um:g}/{pair.l_um:g} um")
    candidates, _ = run_all(work, jobs, report)
    # The shortest tail that holds the spread wins, since each micron of it is repeated in 31 units
    # at a constant W/L, and the load width is then chosen by rank.
    holding = [candidate for candidate in candidates if spread_margin(candidate, targets) >= 0]
    if holding:
        shortest = min(candidate["block"].tail.l_um for candidate in holding)
        return best_candidate([candidate for candidate in holding if candidate["block"].tail.l_um == shortest]), targets
    report("gemsize size: no mirror and load meet the gain-spread row, so the least spread is taken")
    return max(candidates, key=lambda candidate: spread_margin(candidate, targets)), targets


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
        raise ValueError("the unit's devices are out of step with gemsize.unit")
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
    from .unit import read_sizing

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
