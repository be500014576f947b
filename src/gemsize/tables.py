import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .kit import KitError
from .resistors import build_resistor_one, grid_lines, resistor_grid
from .spice import SpiceError, cores, ngspice_version, run_deck
from .table_files import TableError, check_shapes, read_arrays, read_metadata, read_traces, save_lines, write_files

TABLE_FORMAT = "gemsize-table-1"
TABLE_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_DEVICES = ("rppd",)
BUILD_DEVICES = TABLE_DEVICES + RESISTOR_DEVICES
AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")

# stored quantity: (unit, scales with width)
QUANTITIES = {
    "id": ("A", True),
    "gm": ("S", True),
    "gds": ("S", True),
    "gmb": ("S", True),
    "cgg": ("F", True),
    "cgs": ("F", True),
    "cgd": ("F", True),
    "cdd": ("F", True),
    "css": ("F", True),
    "vth": ("V", False),
    "vdsat": ("V", False),
    "sid": ("A2/Hz", True),
    "sfl": ("A2/Hz", True),
}
DERIVED = {"gm_id": ("1/V", ("gm", "id")), "gm_gds": ("", ("gm", "gds")), "ft": ("Hz", ("gm", "cgg"))}

# PSP operating-point variables saved for every instance
OP_VARIABLES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css",
                "cgsol", "cgdol", "cjs", "cjd", "vth", "vdss", "sid", "sfl")


def node_quantities(op):
    """Turn PSP operating-point variables into the stored quantities.

    PSP reports its intrinsic, overlap and junction capacitances apart, and the intrinsic
    drain terms are a hundred times smaller than the rest, so whole node capacitances
    are stored. PSP already reports PMOS currents and voltages as magnitudes.
    """
    return {
        "id": op["ids"],
        "gm": op["gm"],
        "gds": op["gds"],
        "gmb": op["gmb"],
        "cgg": op["cgg"] + op["cgsol"] + op["cgdol"],
        "cgs": op["cgs"] + op["cgsol"],
        "cgd": op["cgd"] + op["cgdol"],
        "cdd": op["cdd"] + op["cgdol"] + op["cjd"],
        "css": op["css"] + op["cgsol"] + op["cjs"],
        "vth": op["vth"],
        "vdsat": op["vdss"],
        "sid": op["sid"],
        "sfl": op["sfl"],
    }


# GRID

def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


@dataclass(frozen=True)
class Grid:
    name: str
    l_um: tuple
    vsb_v: tuple
    vds_v: tuple
    vgs_v: tuple

    @property
    def shape(self):
        return (len(self.l_um), len(self.vsb_v), len(self.vds_v), len(self.vgs_v))

    def sweep(self, values):
        start, stop = values[0], values[-1]
        return start, stop, round((stop - start) / (len(values) - 1), 6)


GRIDS = {
    "full": Grid(
        "full",
        l_um=(0.13, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, 3.0),
        vsb_v=axis(0.0, 0.8, 0.1),
        vds_v=axis(0.0, 1.2, 0.05),
        vgs_v=axis(0.0, 1.2, 0.01),
    ),
    # The small grid is committed in tests/cases/tables for tests that run without ngspice.
    "small": Grid(
        "small",
        l_um=(0.13, 0.5, 2.0),
        vsb_v=(0.0, 0.4, 0.8),
        vds_v=axis(0.0, 1.2, 0.3),
        vgs_v=axis(0.0, 1.2, 0.05),
    ),
}


# DECK

def instance_name(l_index, vsb_index):
    return f"x{l_index}_{vsb_index}"


def op_vector(kit, device, instance, variable):
    return f"@n.{instance}.n{kit.device(device).model}[{variable}]"


def sweep_deck(kit, device, corner, grid, finger_um, fingers):
    """Return the ngspice deck of one table: every (L, VSB) instance in one nested DC sweep."""
    model = kit.device(device)
    if device not in TABLE_DEVICES:
        raise KitError(f"no table is built for device '{device}' (tables exist for {', '.join(TABLE_DEVICES)})")
    sign = model.sign
    width_um = finger_um * fingers

    lines = [
        f"gm/ID table of {device} at corner {corner.name} ({corner.process}, {corner.temp_c:g} C)",
        *kit.corner_header(corner),
        "",
        "* SWEPT SOURCES",
    ]
    # PMOS sources are turned round, so the swept values are magnitudes.
    if sign > 0:
        lines += ["vgs g 0 dc 0", "vds d 0 dc 0"]
    else:
        lines += ["vgs 0 g dc 0", "vds 0 d dc 0"]
    lines += ["", "* DEVICES, one for each length and source-bulk voltage"]
    saves = ["v(g)", "v(d)"]
    for l_index, l_um in enumerate(grid.l_um):
        for vsb_index, vsb_v in enumerate(grid.vsb_v):
            instance = instance_name(l_index, vsb_index)
            bulk = f"b{l_index}_{vsb_index}"
            lines.append(f"vb{l_index}_{vsb_index} {bulk} 0 dc {-sign * vsb_v + 0.0:g}")
            lines.append(f"{instance} d g 0 {bulk} {device} w={width_um:.6g}u l={l_um:g}u ng={fingers}")
            saves += [op_vector(kit, device, instance, variable) for variable in OP_VARIABLES]
    lines += ["", "* ANALYSIS"]
    lines += save_lines(saves)
    vgs_start, vgs_stop, vgs_step = grid.sweep(grid.vgs_v)
    vds_start, vds_stop, vds_step = grid.sweep(grid.vds_v)
    lines.append(f".dc vgs {vgs_start:g} {vgs_stop:g} {vgs_step:g} vds {vds_start:g} {vds_stop:g} {vds_step:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# SWEEP VECTORS

def sweep_arrays(kit, device, grid, traces, sign):
    """Reshape the sweep's vectors into stored quantities of shape (L, VSB, VDS, VGS)."""
    n_l, n_vsb, n_vds, n_vgs = grid.shape
    points = n_vds * n_vgs
    for node, values, tiled in (("g", grid.vgs_v, True), ("d", grid.vds_v, False)):
        vector = traces.get(f"v({node})")
        if vector is None:
            raise SpiceError(f"the sweep saved no v({node})")
        if vector.size != points:
            raise SpiceError(f"the sweep has {vector.size} points where {points} were asked (an aborted sweep?)")
        expected = np.tile(values, n_vds) if tiled else np.repeat(values, n_vgs)
        if not np.allclose(sign * vector, expected, rtol=0, atol=1e-6):
            raise SpiceError(f"v({node}) of the sweep does not follow the table's axis")

    stored = {name: np.empty(grid.shape) for name in QUANTITIES}
    for l_index in range(n_l):
        for vsb_index in range(n_vsb):
            instance = instance_name(l_index, vsb_index)
            op = {}
            for variable in OP_VARIABLES:
                vector = traces.get(op_vector(kit, device, instance, variable).lower())
                if vector is None:
                    raise SpiceError(f"the sweep saved no {op_vector(kit, device, instance, variable)}")
                if vector.size != points:
                    raise SpiceError(f"{op_vector(kit, device, instance, variable)} has {vector.size} points "
                                     f"where {points} were asked")
                op[variable] = vector.reshape(n_vds, n_vgs)
            for name, values in node_quantities(op).items():
                if not np.all(np.isfinite(values)):
                    raise SpiceError(f"{instance} has non-finite {name} in the sweep")
                stored[name][l_index, vsb_index] = values
    return stored


# STORAGE

def table_paths(folder, corner_name, device):
    base = Path(folder) / corner_name / device
    return base.with_suffix(".npz"), base.with_suffix(".json")


def write_table(folder, corner_name, device, grid, stored, meta):
    npz_path, json_path = table_paths(folder, corner_name, device)
    npz_path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: np.asarray(values, dtype=float) for name, values in zip(AXES, (grid.l_um, grid.vsb_v, grid.vds_v, grid.vgs_v))}
    arrays.update(stored)

    return write_files(npz_path, json_path, arrays, meta)


def table_meta(kit, device, corner, grid, finger_um, fingers, versions, command):
    library, section = kit.mos_library(corner.process)
    return {
        "format": TABLE_FORMAT,
        "device": device,
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp_c,
        "library": [f"{library} {section}"],
        "kit": kit.name,
        "kit_release": versions["kit_release"],
        "kit_tool_versions": versions["kit"],
        "ngspice": versions["ngspice"],
        "finger_um": finger_um,
        "fingers": fingers,
        "width_um": round(finger_um * fingers, 6),
        "grid": grid.name,
        "shape": list(grid.shape),
        "quantities": {name: unit for name, (unit, _) in QUANTITIES.items()},
        "command": command,
    }


# BUILD

def build_one(kit, device, corner, grid, finger_um, fingers, out, runs, versions, command):
    started = time.monotonic()
    deck = sweep_deck(kit, device, corner, grid, finger_um, fingers)
    run_folder = Path(runs) / corner.name / device
    raw = run_deck(kit, deck, run_folder, "table")
    stored = sweep_arrays(kit, device, grid, read_traces(raw), kit.device(device).sign)
    raw.unlink()
    meta = table_meta(kit, device, corner, grid, finger_um, fingers, versions, command)
    path = write_table(out, corner.name, device, grid, stored, meta)
    return path, time.monotonic() - started


def build_tables(kit, spec, out, corners=None, devices=BUILD_DEVICES, grid=GRIDS["full"], runs="build/runs/tables",
                 jobs=None, command="gemsize tables", report=print):
    """Build one table per corner and device, each in its own ngspice run, and return their paths."""
    corners = spec.corners if corners is None else tuple(spec.corner(name) for name in corners)
    for device in devices:
        if device not in BUILD_DEVICES:
            raise KitError(f"no table is built for device '{device}' (tables exist for {', '.join(BUILD_DEVICES)})")
        kit.device(device)
    rppd_grid = resistor_grid(grid.name) if set(devices) & set(RESISTOR_DEVICES) else None
    for corner in corners:
        kit.corner_header(corner)
    versions = {"kit": kit.versions(), "kit_release": kit.release(), "ngspice": ngspice_version()}

    runs_asked = [(corner, device) for corner in corners for device in devices]
    if not runs_asked:
        raise KitError("no corner or no device was asked for, so there is no table to build")
    jobs = jobs or min(len(runs_asked), cores())
    report(f"gemsize tables: {len(runs_asked)} runs on {jobs} workers, grid {grid.name} "
           f"{'x'.join(str(n) for n in grid.shape)} (L, VSB, VDS, VGS)")
    if rppd_grid:
        for line in grid_lines(kit, rppd_grid):
            report(line)
    paths = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(corner.name, device): pool.submit(build_one, kit, device, corner, grid, spec.finger_um,
                                                      spec.table_fingers, out, runs, versions, command)
                   if device in TABLE_DEVICES else
                   pool.submit(build_resistor_one, kit, corner, rppd_grid, out, runs, versions, command)
                   for corner, device in runs_asked}
        failures = []
        for (corner_name, device), future in futures.items():
            try:
                path, seconds = future.result()
            except (SpiceError, KitError, OSError) as error:
                failures.append(f"{corner_name} {device}: {error}")
                report(f"gemsize tables: {corner_name} {device}: failed: {error}")
                continue
            report(f"gemsize tables: {corner_name} {device}: {path} ({seconds:.1f} s)")
            paths.append(path)
    if failures:
        raise SpiceError(f"{len(failures)} of {len(runs_asked)} table runs failed, first {failures[0]}")
    return paths


# LOOKUP

class Table:
    """A gm/ID table of one device at one corner. Lookups are per um of width."""

    def __init__(self, axes, data, meta, path=None):
        self.axes = axes
        self.data = data
        self.meta = meta
        self.path = path
        self.width_um = float(meta["width_um"])
        self.interpolators = {}

    @classmethod
    def load(cls, folder, corner, device):
        npz_path, json_path = table_paths(folder, corner, device)
        meta = read_metadata(npz_path, json_path, TABLE_FORMAT, corner, device)
        width_um = meta.get("width_um")
        if not (isinstance(width_um, (int, float)) and not isinstance(width_um, bool)
                and math.isfinite(width_um) and width_um > 0):
            raise TableError(f"table metadata {json_path}: width_um {width_um!r} is not a positive width")

        axes, data = read_arrays(npz_path, AXES, QUANTITIES)
        for name in AXES:
            values = axes[name]
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"table {npz_path}: axis {name} does not strictly increase")
        if axes["l_um"][0] <= 0:
            raise TableError(f"table {npz_path}: axis l_um starts at {axes['l_um'][0]:g}, and lengths must be positive")
        check_shapes(npz_path, tuple(len(axes[name]) for name in AXES), meta, data)
        for name, values in data.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"table {npz_path}: {name} holds non-finite values")
        return cls(axes, data, meta, npz_path)

    def check_point(self, l_um, vgs_v, vds_v, vsb_v):
        point = {"l_um": l_um, "vsb_v": vsb_v, "vds_v": vds_v, "vgs_v": vgs_v}
        for name in AXES:
            values = np.asarray(point[name], dtype=float)
            low, high = self.axes[name][0], self.axes[name][-1]
            if not np.all(np.isfinite(values)) or np.any(values < low) or np.any(values > high):
                raise TableError(f"{name} {values.tolist()} is outside the table's {low:g} to {high:g} "
                                 f"({self.meta['corner']} {self.meta['device']})")
        return np.broadcast_arrays(*(np.asarray(point[name], dtype=float) for name in AXES))

    def raw(self, quantity, points):
        # The voltages are interpolated linearly at the two grid lengths on either side, and the two
        # values are then joined geometrically in log(L) where both are positive. The length steps
        # grow to a factor of 2, and currents, conductances and charges go as powers of L, which a
        # geometric join follows exactly. Values of mixed sign are joined linearly in log(L).
        if quantity not in self.interpolators:
            grid = (np.arange(len(self.axes["l_um"]), dtype=float),) + tuple(self.axes[name] for name in AXES[1:])
            self.interpolators[quantity] = RegularGridInterpolator(
                grid, self.data[quantity], method="linear", bounds_error=True)
        interpolator = self.interpolators[quantity]
        shape = points[0].shape
        lengths = self.axes["l_um"]
        l_um = points[0].ravel()
        lower = np.clip(np.searchsorted(lengths, l_um, side="right") - 1, 0, len(lengths) - 2)
        fraction = (np.log(l_um) - np.log(lengths[lower])) / (np.log(lengths[lower + 1]) - np.log(lengths[lower]))
        voltages = [p.ravel() for p in points[1:]]
        # Lengths on the grid need one slice only, which halves the work of a sizing search.
        if np.all(fraction == 0.0):
            return interpolator(np.stack([lower.astype(float)] + voltages, axis=-1)).reshape(shape)
        if np.all(fraction == 1.0):
            return interpolator(np.stack([(lower + 1).astype(float)] + voltages, axis=-1)).reshape(shape)
        below = interpolator(np.stack([lower.astype(float)] + voltages, axis=-1))
        above = interpolator(np.stack([(lower + 1).astype(float)] + voltages, axis=-1))
        values = below + fraction * (above - below)
        positive = (below > 0) & (above > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = below * np.power(above / below, fraction)
        values = np.where(positive, geometric, values)
        values = np.where(fraction == 1.0, above, values)
        return values.reshape(shape)

    def lookup(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        """Return a quantity per um of width (or a ratio, or a voltage) at one or more points."""
        points = self.check_point(l_um, vgs_v, vds_v, vsb_v)
        if quantity in DERIVED:
            numerator, denominator = (self.raw(name, points) for name in DERIVED[quantity][1])
            with np.errstate(divide="ignore", invalid="ignore"):
                values = numerator / denominator
            if not np.all(np.isfinite(values)):
                raise TableError(f"{quantity} is undefined where {DERIVED[quantity][1][1]} is zero "
                                 f"(l_um {l_um}, vgs_v {vgs_v}, vds_v {vds_v}, vsb_v {vsb_v})")
            if quantity == "ft":
                values = values / (2 * math.pi)
        elif quantity in QUANTITIES:
            values = self.raw(quantity, points)
            if QUANTITIES[quantity][1]:
                values = values / self.width_um
        else:
            raise TableError(f"no quantity '{quantity}' (known: {', '.join(list(QUANTITIES) + list(DERIVED))})")
        return float(values) if values.ndim == 0 else values

    def vgs_for(self, *, l_um, vds_v, vsb_v=0.0, gm_id=None, id_w=None):
        """Return the VGS above the gm/ID peak that gives a gm/ID (1/V) or an ID/W (A/um)."""
        if (gm_id is None) == (id_w is None):
            raise TableError("vgs_for takes exactly one of gm_id and id_w")
        quantity, target = ("gm_id", gm_id) if gm_id is not None else ("id", id_w)
        if not (isinstance(target, (int, float)) and not isinstance(target, bool) and math.isfinite(target)
                and target > 0):
            raise TableError(f"{quantity} target {target!r} is not a positive number")
        vgs = self.axes["vgs_v"]
        self.check_point(l_um, vgs[0], vds_v, vsb_v)

        current = self.lookup("id", l_um=l_um, vgs_v=vgs, vds_v=vds_v, vsb_v=vsb_v)
        gm = self.lookup("gm", l_um=l_um, vgs_v=vgs, vds_v=vds_v, vsb_v=vsb_v)
        valid = (current > 0) & (gm > 0)
        if not np.any(valid):
            raise TableError(f"no conducting point at l_um {l_um}, vds_v {vds_v}, vsb_v {vsb_v}")
        gm_id_values = np.where(valid, gm / np.where(valid, current, 1.0), -np.inf)
        peak = int(np.argmax(gm_id_values))

        def value(vgs_v):
            return self.lookup(quantity, l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v)

        # Above the peak, gm/ID falls and ID/W rises with VGS.
        samples = gm_id_values[peak:] if quantity == "gm_id" else current[peak:]
        direction = -1 if quantity == "gm_id" else 1
        ordered = direction * samples
        if not np.all(np.diff(ordered) > 0):
            raise TableError(f"{quantity} is not monotonic above the gm/ID peak at l_um {l_um}, vds_v {vds_v}, vsb_v {vsb_v}")
        low, high = min(samples[0], samples[-1]), max(samples[0], samples[-1])
        if not low <= target <= high:
            raise TableError(f"{quantity} {target:g} is outside the {low:.4g} to {high:.4g} reachable above the "
                             f"gm/ID peak at l_um {l_um}, vds_v {vds_v}, vsb_v {vsb_v}")
        index = int(np.searchsorted(ordered, direction * target))
        index = min(max(index, 1), len(samples) - 1)
        left, right = vgs[peak + index - 1], vgs[peak + index]
        if value(left) == target:
            return float(left)
        return float(brentq(lambda vgs_v: value(vgs_v) - target, left, right, xtol=1e-9, rtol=1e-12))
