import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from spicelib import RawRead

from .kit import KitError, load_kit
from .spice import SpiceError, cores, run_deck
from .table_files import TableError, read_traces, save_lines
from .tables import OP_VARIABLES, TABLE_DEVICES, Table, node_quantities, op_vector

COMPARED = ("id", "gm", "gds", "cgg", "cdd")
AC_QUANTITY = "cdd_ac"
TOLERANCE_KEYS = COMPARED + (AC_QUANTITY,)
COLUMNS = ("name", "device", "corner", "l_um", "vgs_v", "vds_v", "vsb_v")
PENDING_PREFIX = "gemsize:check_lookup:"

# PSP runs quasi-static (the kit sets swnqs to 0 unless rfmode is set), so the drain's imaginary admittance
# is 2 pi f C at every frequency and one point is enough.
AC_FREQUENCY_HZ = 100e6

TOLERANCE_LINE = re.compile(r"#\s*tolerance\s+(\S+)\s+(\S+)\s*%\s*:\s*(\S.*)$")
AC_LINE = re.compile(r"#\s*ac point\s+(\S+)\s*$")
POINT_NAME = re.compile(r"[A-Za-z0-9_.+-]+$")


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    device: str
    corner: str
    l_um: float
    vgs_v: float
    vds_v: float
    vsb_v: float

    @property
    def bias(self):
        return {"l_um": self.l_um, "vgs_v": self.vgs_v, "vds_v": self.vds_v, "vsb_v": self.vsb_v}


@dataclass(frozen=True)
class PointList:
    points: tuple
    tolerances: dict
    ac_point: Point


@dataclass(frozen=True)
class Comparison:
    point: str
    corner: str
    device: str
    quantity: str
    table: float
    direct: float
    tolerance_pct: float

    @property
    def error_pct(self):
        return relative_error_pct(self.table, self.direct)

    @property
    def ok(self):
        return abs(self.error_pct) <= self.tolerance_pct


def relative_error_pct(table, direct):
    """Return the table's error against the direct value in %, infinite when only the direct value is zero."""
    if direct == 0:
        return 0.0 if table == 0 else math.inf
    return 100.0 * (table - direct) / abs(direct)


# POINTS FILE

def read_number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {column} '{text}' is not finite")
    return value


def read_tolerance(line, where, tolerances):
    match = TOLERANCE_LINE.match(line)
    if not match:
        raise CheckError(f"{where}: garbled tolerance line (expected '# tolerance QUANTITY N % : reason')")
    key, value, _ = match.groups()
    if key not in TOLERANCE_KEYS:
        raise CheckError(f"{where}: tolerance for unknown quantity '{key}' (known: {', '.join(TOLERANCE_KEYS)})")
    if key in tolerances:
        raise CheckError(f"{where}: second tolerance for {key}")
    tolerance = read_number(value, f"tolerance of {key}", where)
    if tolerance <= 0:
        raise CheckError(f"{where}: tolerance of {key} must be above 0 %")
    tolerances[key] = tolerance


def read_point(line, where):
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != len(COLUMNS):
        raise CheckError(f"{where}: {len(fields)} fields where {len(COLUMNS)} ({','.join(COLUMNS)}) are expected")
    name, device, corner = fields[:3]
    if not POINT_NAME.match(name):
        raise CheckError(f"{where}: point name '{name}' must be one word of letters, digits and _.+-")
    if device not in TABLE_DEVICES:
        raise CheckError(f"{where}: unknown device '{device}' (tables exist for {', '.join(TABLE_DEVICES)})")
    if not POINT_NAME.match(corner):
        raise CheckError(f"{where}: corner '{corner}' is not a corner name")
    values = [read_number(text, column, where) for text, column in zip(fields[3:], COLUMNS[3:])]
    return Point(name, device, corner, *values)


def read_points(path):
    """Read the points file: tolerance and ac lines in its comments, then a column header and one point a line."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"points file {path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CheckError(f"points file {path} is not text") from None

    tolerances = {}
    ac_name = None
    header_seen = False
    points = []
    for number, text in enumerate(lines, start=1):
        line = text.strip()
        where = f"{path} line {number}"
        if not line:
            continue
        if line.startswith("#"):
            if re.match(r"#\s*tolerance\b", line):
                read_tolerance(line, where, tolerances)
            elif re.match(r"#\s*ac\b", line):
                match = AC_LINE.match(line)
                if not match or ac_name is not None:
                    raise CheckError(f"{where}: garbled or second ac line (expected one '# ac point NAME')")
                ac_name = match.group(1)
            continue
        if not header_seen:
            if [field.strip() for field in line.split(",")] != list(COLUMNS):
                raise CheckError(f"{where}: expected the column header '{','.join(COLUMNS)}'")
            header_seen = True
            continue
        points.append(read_point(line, where))

    if not points:
        raise CheckError(f"points file {path} holds no points")
    names = [point.name for point in points]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CheckError(f"points file {path} names point(s) {', '.join(twice)} twice")
    missing = [key for key in TOLERANCE_KEYS if key not in tolerances]
    if missing:
        raise CheckError(f"points file {path} states no tolerance for {', '.join(missing)} "
                         f"(a line '# tolerance {missing[0]} N % : reason')")
    if ac_name is None:
        raise CheckError(f"points file {path} names no ac point (a line '# ac point NAME')")
    if ac_name not in names:
        raise CheckError(f"points file {path}: ac point {ac_name} is not one of its points")
    return PointList(tuple(points), tolerances, points[names.index(ac_name)])


def listing(comparison):
    return f"{comparison.point}:{comparison.quantity}"


def read_pending(path):
    """Return the POINT:QUANTITY items that the pending file lists under gemsize:check_lookup:."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending file {path} not found")
    listed = set()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0].startswith(PENDING_PREFIX):
            name = words[0][len(PENDING_PREFIX):]
            point, _, quantity = name.rpartition(":")
            if not POINT_NAME.match(point) or quantity not in TOLERANCE_KEYS:
                raise CheckError(f"{path} line {number}: row {words[0]} names no point and quantity "
                                 f"(POINT:QUANTITY, the quantity one of {', '.join(TOLERANCE_KEYS)})")
            listed.add(name)
    return listed


# TABLES

def load_tables(folder, point_list):
    """Load the table of every (corner, device) that the points use, and hold every point to its table's grid."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"table folder {folder} not found (run gemsize tables)")
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir())
    for point in point_list.points:
        if point.corner not in corners:
            raise CheckError(f"point {point.name}: unknown corner '{point.corner}', "
                             f"{folder} has tables for {', '.join(corners) or 'no corner'}")

    tables = {}
    for point in point_list.points:
        key = (point.corner, point.device)
        if key not in tables:
            tables[key] = Table.load(folder, *key)
        try:
            tables[key].check_point(**point.bias)
        except TableError as error:
            raise CheckError(f"point {point.name}: {error}") from None
    for table in tables.values():
        missing = [key for key in ("kit", "process", "temp_c", "library", "fingers") if key not in table.meta]
        if missing:
            raise CheckError(f"table {table.path}: its metadata lacks {', '.join(missing)}")
    return tables


# DECKS

def spice_number(value):
    return f"{value:.6g}"


def instance_lines(kit, table, index, point, drain_ac=False):
    """Return one point's bias sources and device. PMOS sources are turned round, so the values are magnitudes."""
    device = table.meta["device"]
    sign = kit.device(device).sign
    gate, drain, bulk = f"g{index}", f"d{index}", f"b{index}"
    gate_nodes, drain_nodes = (f"{gate} 0", f"{drain} 0") if sign > 0 else (f"0 {gate}", f"0 {drain}")
    return [
        f"* {point.name}",
        f"vg{index} {gate_nodes} dc {spice_number(point.vgs_v)}",
        f"vd{index} {drain_nodes} dc {spice_number(point.vds_v)}" + (" ac 1" if drain_ac else ""),
        f"vb{index} {bulk} 0 dc {spice_number(-sign * point.vsb_v)}",
        f"x{index} {drain} {gate} 0 {bulk} {device} w={spice_number(table.width_um)}u l={spice_number(point.l_um)}u "
        f"ng={table.meta['fingers']}",
    ]


def table_library(kit, table):
    library, section = kit.mos_library(table.meta["process"])
    if table.meta["library"] != [f"{library} {section}"]:
        raise CheckError(f"table {table.path} was built with {table.meta['library']}, the kit gives {library} {section}")


def deck_head(kit, table, what):
    meta = table.meta
    table_library(kit, table)
    # A MOS table records no resistor corner, and these decks hold no resistor, so the typical
    # resistor section stands in.
    corner = SimpleNamespace(process=meta["process"], res="typ", temp_c=meta["temp_c"])
    return [
        f"check-lookup {what} of {meta['device']} at corner {meta['corner']} ({meta['process']}, {meta['temp_c']:g} C)",
        *kit.corner_header(corner),
        "",
    ]


def operating_point_deck(kit, table, points):
    lines = deck_head(kit, table, "operating points")
    saves = []
    for index, point in enumerate(points):
        lines += instance_lines(kit, table, index, point)
        saves += [f"v(g{index})", f"v(d{index})", f"v(b{index})"]
        saves += [op_vector(kit, table.meta["device"], f"x{index}", variable) for variable in OP_VARIABLES]
    lines += ["", "* ANALYSIS", *save_lines(saves), ".op", ".end"]
    return "\n".join(lines) + "\n"


def drain_admittance_deck(kit, table, point):
    lines = deck_head(kit, table, "drain admittance")
    lines += instance_lines(kit, table, 0, point, drain_ac=True)
    frequency = spice_number(AC_FREQUENCY_HZ)
    lines += ["", "* ANALYSIS", ".save i(vd0)", f".ac lin 1 {frequency} {frequency}", ".end"]
    return "\n".join(lines) + "\n"


# DIRECT VALUES

def single_value(traces, name):
    vector = traces.get(name.lower())
    if vector is None:
        raise SpiceError(f"the run saved no {name}")
    if vector.size != 1 or not np.all(np.isfinite(vector)):
        raise SpiceError(f"{name} holds {vector.size} values where one finite value is expected")
    return float(vector[0])


def operating_points(kit, table, points, raw_path):
    """Return {point name: stored quantities} read from an operating-point run."""
    traces = read_traces(raw_path)
    sign = kit.device(table.meta["device"]).sign
    direct = {}
    for index, point in enumerate(points):
        for node, value in (("g", point.vgs_v), ("d", point.vds_v), ("b", -point.vsb_v)):
            applied = sign * single_value(traces, f"v({node}{index})")
            if not math.isclose(applied, value, rel_tol=0, abs_tol=1e-6):
                raise SpiceError(f"point {point.name}: v({node}{index}) is {applied:g} V, the deck asked {value:g} V")
        op = {variable: single_value(traces, op_vector(kit, table.meta["device"], f"x{index}", variable))
              for variable in OP_VARIABLES}
        direct[point.name] = node_quantities(op)
    return direct


def drain_capacitance(raw_path):
    """Return the drain capacitance -Im(I(vd0))/(2 pi f) of a drain admittance run."""
    try:
        raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
        frequency = np.real(np.asarray(raw.get_trace("frequency").get_wave()))
        current = np.asarray(raw.get_trace("i(vd0)").get_wave())
    except Exception as error:  # spicelib raises bare exceptions on a damaged raw file or a missing trace
        raise SpiceError(f"cannot read the ac run {raw_path}: {error}") from None
    if frequency.size != 1 or current.size != 1 or not np.isclose(frequency[0], AC_FREQUENCY_HZ, rtol=1e-6):
        raise SpiceError(f"the ac run {raw_path} holds {frequency.size} points, not one at {AC_FREQUENCY_HZ:g} Hz")
    capacitance = -float(np.imag(current[0])) / (2 * math.pi * AC_FREQUENCY_HZ)
    if not math.isfinite(capacitance):
        raise SpiceError(f"the ac run {raw_path} gives a non-finite drain capacitance")
    return capacitance


# RUNS

def run_operating_points(kit, table, points, runs):
    started = time.monotonic()
    folder = Path(runs) / table.meta["corner"] / table.meta["device"] / "op"
    raw = run_deck(kit, operating_point_deck(kit, table, points), folder, "op")
    return operating_points(kit, table, points, raw), time.monotonic() - started


def run_drain_admittance(kit, table, point, runs):
    started = time.monotonic()
    folder = Path(runs) / table.meta["corner"] / table.meta["device"] / "ac"
    raw = run_deck(kit, drain_admittance_deck(kit, table, point), folder, "ac")
    return drain_capacitance(raw), time.monotonic() - started


def run_direct(kit, tables, point_list, runs, jobs=None, report=print):
    """Run one operating-point deck per (corner, device) and the ac deck in parallel, one ngspice process each."""
    groups = {}
    for point in point_list.points:
        groups.setdefault((point.corner, point.device), []).append(point)
    ac_point = point_list.ac_point
    if jobs is not None and jobs < 1:
        raise CheckError(f"--jobs {jobs}: must be 1 or more")
    jobs = jobs or min(len(groups) + 1, cores())
    report(f"check-lookup: {len(point_list.points)} points, {len(groups) + 1} ngspice runs on {jobs} workers")

    direct = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_operating_points, kit, tables[key], group, runs) for key, group in groups.items()}
        ac_key = (ac_point.corner, ac_point.device)
        ac_future = pool.submit(run_drain_admittance, kit, tables[ac_key], ac_point, runs)
        for (corner, device), future in futures.items():
            try:
                values, seconds = future.result()
            except (SpiceError, KitError, OSError) as error:
                failures.append(f"{corner} {device}: {error}")
                continue
            direct.update(values)
            report(f"check-lookup: {corner} {device}: "
                   f"{counted(len(groups[(corner, device)]), 'operating point')} ({seconds:.1f} s)")
        try:
            ac_capacitance, seconds = ac_future.result()
            report(f"check-lookup: {ac_point.corner} {ac_point.device}: ac point {ac_point.name} ({seconds:.1f} s)")
        except (SpiceError, KitError, OSError) as error:
            failures.append(f"ac point {ac_point.name}: {error}")
    if failures:
        raise SpiceError(f"{len(failures)} of {len(groups) + 1} ngspice runs failed, first {failures[0]}")
    return direct, ac_capacitance


# COMPARISON

def compare(tables, point_list, direct, ac_capacitance):
    """Return the comparisons of every point and quantity, and the ac comparison."""
    comparisons = []
    for point in point_list.points:
        table = tables[(point.corner, point.device)]
        for quantity in COMPARED:
            looked_up = table.lookup(quantity, **point.bias) * table.width_um
            comparisons.append(Comparison(point.name, point.corner, point.device, quantity, looked_up,
                                          direct[point.name][quantity], point_list.tolerances[quantity]))
    ac_point = point_list.ac_point
    table = tables[(ac_point.corner, ac_point.device)]
    ac = Comparison(ac_point.name, ac_point.corner, ac_point.device, AC_QUANTITY,
                    table.lookup("cdd", **ac_point.bias) * table.width_um, ac_capacitance,
                    point_list.tolerances[AC_QUANTITY])
    return comparisons, ac


def worst(comparisons):
    """Return the comparison with the largest error magnitude (the first of equals), or None."""
    chosen = None
    for comparison in comparisons:
        if chosen is None or abs(comparison.error_pct) > abs(chosen.error_pct):
            chosen = comparison
    return chosen


def judge(comparisons, listed):
    """Return each comparison's result, the stale pending names and the exit status."""
    missed = {listing(comparison) for comparison in comparisons if not comparison.ok}
    results = []
    for comparison in comparisons:
        if comparison.ok:
            results.append("ok")
        else:
            results.append("listed miss" if listing(comparison) in listed else "MISS")
    stale = sorted(name for name in listed if name not in missed)
    status = 1 if "MISS" in results or stale else 0
    return results, stale, status


# REPORT

def counted(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


ROW = "{:<18} {:<8} {:<13} {:<8} {:>12} {:>12} {:>9} {:>6}  {}"


def report_results(comparisons, ac, listed, pending_name=None, report=print, ac_direct=None):
    """Print the comparison table, the worst errors, the ac line and the verdict, and return the exit status."""
    results, stale, status = judge(list(comparisons) + [ac], listed)

    report(ROW.format("point", "corner", "device", "quantity", "table", "direct", "error %", "tol %", "result"))
    for comparison, result in zip(comparisons, results):
        report(ROW.format(comparison.point, comparison.corner, comparison.device, comparison.quantity,
                          f"{comparison.table:.4e}", f"{comparison.direct:.4e}", f"{comparison.error_pct:+.3f}",
                          f"{comparison.tolerance_pct:g}", result))
    report("")

    for quantity in COMPARED:
        chosen = worst([comparison for comparison in comparisons if comparison.quantity == quantity])
        if chosen is not None:
            report(f"worst {quantity}: {chosen.error_pct:+.3f} % at {chosen.point} ({chosen.corner} {chosen.device}), "
                   f"tolerance {chosen.tolerance_pct:g} %")
    op_sum = f", op-var sum {ac_direct * 1e15:.3f} fF" if ac_direct is not None else ""
    report(f"ac cdd at {ac.point} ({ac.corner} {ac.device}, {AC_FREQUENCY_HZ / 1e6:g} MHz): "
           f"table {ac.table * 1e15:.3f} fF, ac {ac.direct * 1e15:.3f} fF{op_sum}, error {ac.error_pct:+.3f} %, "
           f"tolerance {ac.tolerance_pct:g} %: {results[-1]}")

    for name in stale:
        report(f"check-lookup: stale pending row {PENDING_PREFIX}{name}: nothing misses at {name}: remove it")
    everything = list(comparisons) + [ac]
    missed = [comparison for comparison, result in zip(everything, results) if result != "ok"]
    missed_points = {comparison.point for comparison in missed}
    unlisted = sorted({listing(comparison) for comparison, result in zip(everything, results) if result == "MISS"})
    checked = f"{len(comparisons)} comparisons and the ac point"
    if not missed and not stale:
        verdict = f"pass, {checked} within tolerance"
    else:
        verdict = f"{counted(len(missed), 'miss', 'misses')} in {checked}, at {counted(len(missed_points), 'point')}"
        if status == 0:
            verdict = f"open, {verdict}, every one listed in {pending_name}"
        else:
            reasons = [f"unlisted at {', '.join(unlisted)}"] if unlisted else []
            reasons += [counted(len(stale), "stale pending row")] if stale else []
            verdict = f"fail, {verdict}, {' and '.join(reasons)}"
    report(f"check-lookup: {verdict}")
    return status


def check_lookup(tables_folder, points_path, runs, pending=None, jobs=None, report=print):
    """Hold the tables' lookups to direct ngspice operating points and return the exit status (0 or 1)."""
    point_list = read_points(points_path)
    listed = read_pending(pending) if pending is not None else set()
    tables = load_tables(tables_folder, point_list)
    kit_names = sorted({str(table.meta["kit"]) for table in tables.values()})
    if len(kit_names) != 1:
        raise CheckError(f"the tables name kits {', '.join(kit_names)}, one kit is expected")
    kit = load_kit(kit_names[0])
    for table in tables.values():
        table_library(kit, table)

    direct, ac_capacitance = run_direct(kit, tables, point_list, runs, jobs=jobs, report=report)
    comparisons, ac = compare(tables, point_list, direct, ac_capacitance)
    for comparison in comparisons + [ac]:
        if not math.isfinite(comparison.table):
            raise CheckError(f"point {comparison.point}: the table gives {comparison.table} for {comparison.quantity}")
    return report_results(comparisons, ac, listed, pending_name=pending, report=report,
                          ac_direct=direct[ac.point]["cdd"])
