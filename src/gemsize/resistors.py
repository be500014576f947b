import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import KitError
from .spice import SpiceError, run_deck
from .table_files import TableError, check_shapes, open_raw, read_arrays, read_metadata, save_lines, write_files

RESISTOR_FORMAT = "gemsize-resistor-1"
RESISTOR_DEVICE = "rppd"
RESISTOR_AXES = ("w_um", "l_um")
RESISTOR_QUANTITIES = {"r_ohm": "Ohm", "c_f": "F"}

# Terminal 1 sits this far below VDD, about the load's drop at the first sizing.
DROP_V = 0.55
AC_FREQUENCY_HZ = 100e6
WIDTH_TOLERANCE_UM = 1e-9

OP_PLOT = "Operating Point"
AC_PLOT = "AC Analysis"
SI_PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


@dataclass(frozen=True)
class ResistorGrid:
    name: str
    w_um: tuple
    l_um: tuple

    @property
    def shape(self):
        return (len(self.w_um), len(self.l_um))


RESISTOR_GRIDS = {
    "full": ResistorGrid("full", w_um=(0.5, 1.0, 2.0, 4.0, 8.0), l_um=(0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)),
    # The small grid is committed in tests/cases/tables beside the small MOS tables.
    "small": ResistorGrid("small", w_um=(1.0, 2.0, 4.0), l_um=(0.5, 1.0, 2.0, 4.0, 8.0, 16.0)),
}


def resistor_grid(name):
    try:
        return RESISTOR_GRIDS[name]
    except KeyError:
        raise TableError(f"no {RESISTOR_DEVICE} grid named '{name}' (grids: {', '.join(RESISTOR_GRIDS)})") from None


# KIT LIMITS

def spice_length_um(kit, name):
    """Return a kit rule written as a SPICE length (0.50u, 1m) in um."""
    try:
        text = str(kit.rules[name]).strip()
    except KeyError:
        raise KitError(f"kit {kit.name} has no rule '{name}'") from None
    scale = SI_PREFIXES.get(text[-1:], None)
    try:
        value = float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise KitError(f"kit {kit.name}: rule {name} = '{text}' is no length") from None
    return value * 1e6


def rppd_limits(kit):
    """Return the least and greatest width and length in um that the kit's rppd PCell and DRC allow."""
    width_um = (max(kit.rule("Rppd_a"), spice_length_um(kit, "rppd_minW")), spice_length_um(kit, "rppd_maxW"))
    length_um = (spice_length_um(kit, "rppd_minL"), spice_length_um(kit, "rppd_maxL"))
    return width_um, length_um


def refused_size(kit, kind, value_um, limits):
    low, high = limits
    if not (math.isfinite(value_um) and low - 1e-9 <= value_um <= high + 1e-9):
        return f"{kind} {value_um:g} um is outside the kit's {low:g} to {high:g} um"
    if abs(kit.snap(value_um) - value_um) > 1e-9:
        return f"{kind} {value_um:g} um is off the kit's {kit.grid_um * 1000:g} nm grid"
    return None


def kit_widths(kit, widths_um):
    """Split widths into those the kit allows and those it does not."""
    limits = rppd_limits(kit)[0]
    kept = tuple(w_um for w_um in widths_um if refused_size(kit, "width", w_um, limits) is None)
    return kept, tuple(w_um for w_um in widths_um if w_um not in kept)


# DECK

def instance_name(w_index, l_index):
    return f"x{w_index}_{l_index}"


def source_name(w_index, l_index):
    return f"v{w_index}_{l_index}"


def terminal_name(w_index, l_index):
    return f"t{w_index}_{l_index}"


def check_axis(kit, kind, values_um, limits):
    if len(values_um) == 0:
        raise KitError(f"no {kind} was given for the {RESISTOR_DEVICE} deck")
    if any(b <= a for a, b in zip(values_um, values_um[1:])):
        raise KitError(f"{kind}s {list(values_um)} do not strictly increase")
    for value_um in values_um:
        reason = refused_size(kit, kind, value_um, limits)
        if reason:
            raise KitError(f"{RESISTOR_DEVICE} {reason}")


def resistor_deck(kit, corner, widths_um, lengths_um):
    """Return the deck of one corner: an rppd for every width and length, one operating point and one AC point."""
    pins = kit.device(RESISTOR_DEVICE).pins
    header = kit.corner_header(corner)
    width_limits, length_limits = rppd_limits(kit)
    check_axis(kit, "width", widths_um, width_limits)
    check_axis(kit, "length", lengths_um, length_limits)
    low_v = corner.vdd_v - DROP_V

    lines = [
        f"{RESISTOR_DEVICE} load table at corner {corner.name} ({corner.res}, {corner.temp_c:g} C, VDD {corner.vdd_v:g} V)",
        *header,
        "",
        "* SUPPLY",
        f"vdd top 0 dc {corner.vdd_v:g}",
        "",
        "* DEVICES, one for each width and length, terminal 1 on its own source",
    ]
    saves = ["v(top)"]
    for w_index, w_um in enumerate(widths_um):
        for l_index, l_um in enumerate(lengths_um):
            terminal = terminal_name(w_index, l_index)
            source = source_name(w_index, l_index)
            lines.append(f"{source} {terminal} 0 dc {low_v:.6g} ac 1")
            nodes = {"1": terminal, "2": "top", "bn": "0"}
            lines.append(f"{instance_name(w_index, l_index)} {' '.join(nodes[pin] for pin in pins)} {RESISTOR_DEVICE} "
                         f"w={w_um:g}u l={l_um:g}u b=0")
            saves += [f"v({terminal})", f"i({source})"]
    lines += ["", "* ANALYSIS"]
    lines += save_lines(saves)
    lines.append(".op")
    lines.append(f".ac lin 1 {AC_FREQUENCY_HZ / 1e6:g}meg {AC_FREQUENCY_HZ / 1e6:g}meg")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RAW FILE

def read_plots(raw_path):
    """Return {plot name: {vector name: array}} of every plot of a raw file, complex in an AC plot."""
    # read_traces reads the first plot only and keeps real parts, and this run writes two plots.
    raw = open_raw(raw_path)
    plots = {}
    for plot in raw.plots:
        name = plot.get_plot_name().strip()
        if name in plots:
            raise SpiceError(f"raw file {raw_path} holds two plots named '{name}'")
        plots[name] = {trace.lower(): np.asarray(plot.get_trace(trace).get_wave())
                       for trace in plot.get_trace_names()}
    if not plots:
        raise SpiceError(f"cannot read raw file {raw_path}: it holds no plot with data")
    return plots


def vector(plot, plot_name, name, complex_values=False):
    values = plot.get(name)
    if values is None:
        raise SpiceError(f"the {plot_name.lower()} saved no {name}")
    if values.shape != (1,):
        raise SpiceError(f"{name} of the {plot_name.lower()} has {values.size} points where 1 was asked")
    value = complex(values[0]) if complex_values else values[0]
    if not complex_values and np.iscomplexobj(values):
        raise SpiceError(f"{name} of the {plot_name.lower()} is complex")
    if not np.isfinite(value):
        raise SpiceError(f"{name} of the {plot_name.lower()} is not finite")
    return value if complex_values else float(value)


def resistor_arrays(plots, corner, grid):
    """Return R and the AC capacitance at terminal 1, shaped (W, L), from the two plots of a run."""
    for name in (OP_PLOT, AC_PLOT):
        if name not in plots:
            raise SpiceError(f"the run wrote no {name.lower()} (it wrote {', '.join(plots) or 'nothing'})")
    op, ac = plots[OP_PLOT], plots[AC_PLOT]
    # spicelib reads the frequency as complex, with an imaginary part of stray bits.
    frequency = vector(ac, AC_PLOT, "frequency", complex_values=True).real
    if not math.isclose(frequency, AC_FREQUENCY_HZ, rel_tol=1e-9):
        raise SpiceError(f"the AC point is at {frequency:g} Hz, not {AC_FREQUENCY_HZ:g} Hz")
    top_v = vector(op, OP_PLOT, "v(top)")
    if not math.isclose(top_v, corner.vdd_v, rel_tol=0, abs_tol=1e-9):
        raise SpiceError(f"terminal 2 is at {top_v:g} V, not VDD {corner.vdd_v:g} V")

    r_ohm, c_f = np.empty(grid.shape), np.empty(grid.shape)
    for w_index, l_index in np.ndindex(grid.shape):
        terminal = terminal_name(w_index, l_index)
        source = source_name(w_index, l_index)
        low_v = vector(op, OP_PLOT, f"v({terminal})")
        if not math.isclose(low_v, corner.vdd_v - DROP_V, rel_tol=0, abs_tol=1e-9):
            raise SpiceError(f"terminal 1 of {instance_name(w_index, l_index)} is at {low_v:g} V, "
                             f"not {corner.vdd_v - DROP_V:g} V")
        # The source's current flows into its positive node, which is terminal 1.
        current = vector(op, OP_PLOT, f"i({source})")
        if not current > 0:
            raise SpiceError(f"{instance_name(w_index, l_index)} carries {current:g} A from terminal 2 to 1")
        r_ohm[w_index, l_index] = (top_v - low_v) / current
        admittance = -vector(ac, AC_PLOT, f"i({source})", complex_values=True)
        c_f[w_index, l_index] = admittance.imag / (2 * math.pi * frequency)
        if not c_f[w_index, l_index] > 0:
            raise SpiceError(f"{instance_name(w_index, l_index)} shows {c_f[w_index, l_index]:g} F at terminal 1")
    return {"r_ohm": r_ohm, "c_f": c_f}


# STORAGE

def resistor_paths(folder, corner_name):
    base = Path(folder) / corner_name / RESISTOR_DEVICE
    return base.with_suffix(".npz"), base.with_suffix(".json")


def write_resistor_table(folder, corner_name, grid, stored, meta):
    npz_path, json_path = resistor_paths(folder, corner_name)
    npz_path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {"w_um": np.asarray(grid.w_um, dtype=float), "l_um": np.asarray(grid.l_um, dtype=float)}
    arrays.update({name: np.asarray(stored[name], dtype=float) for name in RESISTOR_QUANTITIES})

    return write_files(npz_path, json_path, arrays, meta)


def resistor_meta(kit, corner, grid, left_out, versions, command):
    library, section = kit.res_library(corner.res)
    return {
        "format": RESISTOR_FORMAT,
        "device": RESISTOR_DEVICE,
        "corner": corner.name,
        "res": corner.res,
        "temp_c": corner.temp_c,
        "vdd_v": corner.vdd_v,
        "bias": {"v2_v": corner.vdd_v, "v1_v": round(corner.vdd_v - DROP_V, 9), "vbn_v": 0.0,
                 "ac_v": 1.0, "ac_frequency_hz": AC_FREQUENCY_HZ},
        "b": 0,
        "library": [f"{library} {section}"],
        "kit": kit.name,
        "kit_release": versions["kit_release"],
        "kit_tool_versions": versions["kit"],
        "ngspice": versions["ngspice"],
        "grid": grid.name,
        "shape": list(grid.shape),
        "widths_left_out_um": list(left_out),
        "quantities": dict(RESISTOR_QUANTITIES),
        "command": command,
    }


# BUILD

def kit_grid(kit, grid):
    """Return the grid without the widths the kit does not allow, and those widths."""
    kept, left_out = kit_widths(kit, grid.w_um)
    if not kept:
        raise KitError(f"the kit allows none of the {RESISTOR_DEVICE} widths {list(grid.w_um)} um")
    return ResistorGrid(grid.name, kept, grid.l_um), left_out


def grid_lines(kit, grid):
    """Return the report lines that describe the rppd grid as built."""
    kept, left_out = kit_grid(kit, grid)
    lines = [f"gemsize tables: {RESISTOR_DEVICE} grid {grid.name} {'x'.join(str(n) for n in kept.shape)} (W, L)"]
    if left_out:
        lines.append(f"gemsize tables: {RESISTOR_DEVICE} widths {', '.join(f'{w:g}' for w in left_out)} um "
                     "are left out, the kit does not allow them")
    return lines


def build_resistor_one(kit, corner, grid, out, runs, versions, command):
    started = time.monotonic()
    grid, left_out = kit_grid(kit, grid)
    deck = resistor_deck(kit, corner, grid.w_um, grid.l_um)
    raw = run_deck(kit, deck, Path(runs) / corner.name / RESISTOR_DEVICE, "table")
    stored = resistor_arrays(read_plots(raw), corner, grid)
    raw.unlink()
    meta = resistor_meta(kit, corner, grid, left_out, versions, command)
    path = write_resistor_table(out, corner.name, grid, stored, meta)
    return path, time.monotonic() - started


# LOOKUP

def is_number(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool) \
        and math.isfinite(value)


class ResistorTable:
    """R and the capacitance at terminal 1 of rppd at one corner, linear in l at each grid width."""

    def __init__(self, axes, data, meta, path=None):
        self.axes = axes
        self.data = data
        self.meta = meta
        self.path = path

    @classmethod
    def load(cls, folder, corner):
        npz_path, json_path = resistor_paths(folder, corner)
        meta = read_metadata(npz_path, json_path, RESISTOR_FORMAT, corner, RESISTOR_DEVICE)

        axes, data = read_arrays(npz_path, RESISTOR_AXES, RESISTOR_QUANTITIES)

        for name, least in (("w_um", 1), ("l_um", 2)):
            values = axes[name]
            if values.ndim != 1 or len(values) < least or not np.all(np.diff(values) > 0):
                raise TableError(f"table {npz_path}: axis {name} needs {least} or more strictly increasing values")
            if not np.all(np.isfinite(values)) or values[0] <= 0:
                raise TableError(f"table {npz_path}: axis {name} holds a size that is not positive")
        check_shapes(npz_path, (len(axes["w_um"]), len(axes["l_um"])), meta, data)
        for name, values in data.items():
            if not np.all(np.isfinite(values)) or not np.all(values > 0):
                raise TableError(f"table {npz_path}: {name} holds values that are not positive and finite")
        # length_for inverts R in l, so R must rise with l at every width.
        rising = np.all(np.diff(data["r_ohm"], axis=1) > 0, axis=1)
        if not np.all(rising):
            width = axes["w_um"][int(np.flatnonzero(~rising)[0])]
            raise TableError(f"table {npz_path}: r_ohm does not rise with l at w {width:g} um")
        return cls(axes, data, meta, npz_path)

    def width_index(self, w_um):
        widths = self.axes["w_um"]
        if is_number(w_um):
            matches = np.flatnonzero(np.abs(widths - w_um) <= WIDTH_TOLERANCE_UM)
            if len(matches) == 1:
                return int(matches[0])
        raise TableError(f"width {w_um!r} um is not a width of the {RESISTOR_DEVICE} table at {self.meta['corner']} "
                         f"(widths {', '.join(f'{w:g}' for w in widths)} um)")

    def check_length(self, l_um):
        values = np.asarray(l_um, dtype=float)
        low, high = self.axes["l_um"][0], self.axes["l_um"][-1]
        if not np.all(np.isfinite(values)) or np.any(values < low) or np.any(values > high):
            raise TableError(f"l_um {values.tolist()} is outside the {RESISTOR_DEVICE} table's {low:g} to {high:g} um "
                             f"({self.meta['corner']})")
        return values

    def lookup(self, quantity, w_um, l_um):
        row = self.data[quantity][self.width_index(w_um)]
        values = np.interp(self.check_length(l_um), self.axes["l_um"], row)
        return float(values) if values.ndim == 0 else values

    def r_ohm(self, w_um, l_um):
        """Return R in ohm of an rppd of grid width w_um and length l_um."""
        return self.lookup("r_ohm", w_um, l_um)

    def c_f(self, w_um, l_um):
        """Return the capacitance in F at terminal 1 with terminal 2 at AC ground."""
        return self.lookup("c_f", w_um, l_um)

    def length_for(self, w_um, r_ohm):
        """Return the length in um that gives a resistance at a grid width."""
        row = self.data["r_ohm"][self.width_index(w_um)]
        if not is_number(r_ohm):
            raise TableError(f"R {r_ohm!r} ohm is not a number")
        if not row[0] <= r_ohm <= row[-1]:
            raise TableError(f"R {r_ohm!r} ohm is outside the {row[0]:.6g} to {row[-1]:.6g} ohm of w {w_um:g} um "
                             f"in the {RESISTOR_DEVICE} table ({self.meta['corner']})")
        # R is piecewise linear in l on the same knots, so the inverse is too.
        return float(np.interp(r_ohm, row, self.axes["l_um"]))
