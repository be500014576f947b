import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC_KEYS = {"limits", "finger_um", "table_fingers"}

# Sections that only the sizer reads, each key with the kind of value it takes
DESIGN_SECTIONS = {
    "interface": {"vincm_v": "voltage", "iref_ua": "range"},
    "lengths": {"pair_um": "lengths", "tail_um": "lengths", "switch_um": "lengths", "inverter_um": "lengths"},
    "margins": {"current_reserve": "fraction", "gain_db": "positive", "spread_reserve": "fraction", "mirror_area_share": "fraction", "pair_vds_v": "voltage",
                "tail_vds_v": "voltage", "switch_drop_v": "voltage", "bandwidth_shortfall": "fraction",
                "wiring_ff": "capacitance", "coupling_ff": "capacitance"},
}
# Budgets of gemsize drops, each key with the kind of value it takes
DROPS_SECTION = "drops"
DROPS_KEYS = {"mirror_mv": "voltage", "source_lead_ohm": "resistance", "vss_mv": "voltage", "tail_mv": "voltage",
              "vdd_mv": "voltage", "output_mv": "voltage"}
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LIMIT_KEYS = {"min", "max"}
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    stretch: bool
    corners: tuple
    at: dict


@dataclass(frozen=True)
class Design:
    vincm_v: float
    iref_range_a: tuple
    pair_l_um: tuple
    tail_l_um: tuple
    switch_l_um: tuple
    inverter_l_um: tuple
    current_margin: float
    gain_margin_db: float
    spread_margin: float
    mirror_area_share: float
    pair_vds_margin_v: float
    tail_vds_margin_v: float
    switch_drop_v: float
    bandwidth_shortfall: float
    wiring_f: float
    coupling_f: float


@dataclass(frozen=True)
class Drops:
    mirror_v: float
    source_lead_ohm: float
    vss_v: float
    tail_v: float
    vdd_v: float
    output_v: float


@dataclass(frozen=True)
class Spec:
    path: Path
    limits_path: Path
    kit: str
    finger_um: float
    table_fingers: int
    corners: tuple
    rows: tuple
    design: Design | None = None
    drops: Drops | None = None

    def row(self, name, figure):
        """Return the row of that name, which must read that figure."""
        for row in self.rows:
            if row.name == name:
                if row.figure != figure:
                    raise SpecError(f"limits file {self.limits_path}: row {name} reads {row.figure}, "
                                    f"and the sizer aims it at {figure}")
                return row
        raise SpecError(f"limits file {self.limits_path} has no row {name} ({figure}), which the sizer aims at")

    def sizing(self):
        if self.design is None:
            raise SpecError(f"spec file {self.path} has no [interface], [lengths] and [margins], "
                            "so it cannot be sized")
        return self.design

    def drop_budget(self):
        if self.drops is None:
            raise SpecError(f"spec file {self.path} has no [{DROPS_SECTION}], so the rail drops have no budget")
        return self.drops

    @property
    def cload_f(self):
        """Return the load between OUTP and OUTN that every row with a load names."""
        values = {row.at["cload"] for row in self.rows if "cload" in row.at}
        if not values:
            raise SpecError(f"limits file {self.limits_path}: no row sets cload")
        if len(values) > 1:
            raise SpecError(f"limits file {self.limits_path}: rows set cload to {', '.join(sorted(map(str, values)))}, "
                            "and the sizer needs one load")
        return spice_number(values.pop(), f"limits file {self.limits_path}: cload")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"limits file {self.limits_path} has no corner '{name}' "
                        f"(it has {', '.join(corner.name for corner in self.corners)})")

    @property
    def binding_corners(self):
        names = []
        for row in self.rows:
            if not row.stretch:
                names.extend(name for name in row.corners if name not in names)
        return tuple(self.corner(name) for name in names)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def spice_number(value, what):
    """Return a SPICE value such as 300f or 1.5meg as a float."""
    if is_number(value):
        return float(value)
    text = str(value).strip().lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            text, scale = text[:-len(suffix)], SPICE_SCALE[suffix]
            break
    else:
        scale = 1.0
    try:
        number = float(text) * scale
    except ValueError:
        raise SpecError(f"{what} {value!r} is not a SPICE number") from None
    if not math.isfinite(number):
        raise SpecError(f"{what} {value!r} is not finite")
    return number


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{what} {path} is not valid TOML: {error}") from None


def read_corner(entry, path):
    if not isinstance(entry, dict):
        raise SpecError(f"limits file {path}: a [[corner]] entry is not a table")
    missing = [key for key in CORNER_KEYS if key not in entry]
    if missing:
        raise SpecError(f"limits file {path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
    try:
        corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                        float(entry["temp"]), str(entry["res"]), str(entry["cap"]))
    except (TypeError, ValueError) as error:
        raise SpecError(f"limits file {path}: corner {entry['name']}: {error}") from None
    if not (math.isfinite(corner.vdd_v) and math.isfinite(corner.temp_c)):
        raise SpecError(f"limits file {path}: corner {corner.name} has a non-finite vdd or temp")
    return corner


def read_row(entry, corners, path):
    if not isinstance(entry, dict) or "name" not in entry or "figure" not in entry:
        raise SpecError(f"limits file {path}: a [[spec]] entry lacks its name or figure")
    if not LIMIT_KEYS & set(entry):
        raise SpecError(f"limits file {path}: row {entry['name']} has neither min nor max")
    # A row with samples and no corners runs at the typical corner only, as signoff runs it.
    corner_names = tuple(corner.name for corner in corners)
    typical = tuple(corner.name for corner in corners if corner.process == "tt")[:1]
    default = typical if "samples" in entry else corner_names
    corners = entry.get("corners", default)
    if not isinstance(corners, (list, tuple)):
        raise SpecError(f"limits file {path}: row {entry['name']}: corners is not a list")
    corners = tuple(corners)
    unknown = [name for name in corners if name not in corner_names]
    if unknown:
        raise SpecError(f"limits file {path}: row {entry['name']} names unknown corner(s) "
                        f"{', '.join(map(str, unknown))}")
    if not corners:
        raise SpecError(f"limits file {path}: row {entry['name']} runs at no corner "
                        "(a row with samples and no corners needs a corner of process tt)")
    for key in LIMIT_KEYS & set(entry):
        if not is_number(entry[key]):
            raise SpecError(f"limits file {path}: row {entry['name']}: {key} {entry[key]!r} is not a number")
    if not isinstance(entry.get("stretch", False), bool):
        raise SpecError(f"limits file {path}: row {entry['name']}: stretch is not true or false")
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"limits file {path}: row {entry['name']}: 'at' is not a table")
    return Row(str(entry["name"]), str(entry["figure"]), entry.get("min"), entry.get("max"),
               entry.get("stretch", False), corners, dict(at))


def read_limits(path):
    data = read_toml(path, "limits file")
    raw_corners = data.get("corner")
    if not isinstance(raw_corners, list) or not raw_corners:
        raise SpecError(f"limits file {path} has no [[corner]] entries")
    corners = tuple(read_corner(entry, path) for entry in raw_corners)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"limits file {path} names a corner twice")
    rows = tuple(read_row(entry, corners, path) for entry in data.get("spec", []))
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise SpecError(f"limits file {path} names no kit")
    return kit, corners, rows


def repeated_limits(data, rows):
    """Return the keys of a spec file that restate a row's limit or the load."""
    names = {"cload", "load", "min", "max"}
    for row in rows:
        names.add(row.name)
        names.add(row.figure.rsplit(".", 1)[-1])
    keys = []
    for key, value in data.items():
        keys.append(key)
        if isinstance(value, dict):
            keys.extend(value)
    return sorted({key for key in keys if key in names})


def read_value(path, section, key, kind, value):
    where = f"spec file {path}: [{section}] {key}"
    if kind == "lengths":
        if not isinstance(value, list) or not value or not all(is_number(item) and item > 0 for item in value):
            raise SpecError(f"{where} {value!r} is not a list of positive lengths")
        if sorted(set(value)) != list(value):
            raise SpecError(f"{where} {value!r} does not strictly increase")
        return tuple(float(item) for item in value)
    if kind == "range":
        if not (isinstance(value, list) and len(value) == 2 and all(is_number(item) and item > 0 for item in value)
                and value[0] < value[1]):
            raise SpecError(f"{where} {value!r} is not a range [low, high] of positive numbers")
        return tuple(float(item) for item in value)
    if not is_number(value):
        raise SpecError(f"{where} {value!r} is not a number")
    if kind == "fraction" and not 0 <= value < 1:
        raise SpecError(f"{where} {value!r} is not a fraction from 0 to below 1")
    if kind == "positive" and value <= 0:
        raise SpecError(f"{where} {value!r} is not positive")
    if kind in ("voltage", "capacitance", "resistance") and value < 0:
        raise SpecError(f"{where} {value!r} is negative")
    return float(value)


def read_table(path, data, section, keys):
    """Return {key: value} of one table of the spec file, refusing an unknown, a missing or a garbled key."""
    table = data[section]
    if not isinstance(table, dict):
        raise SpecError(f"spec file {path}: {section} is not a [{section}] table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SpecError(f"spec file {path}: [{section}] unknown key(s) {', '.join(unknown)}")
    absent = sorted(set(keys) - set(table))
    if absent:
        raise SpecError(f"spec file {path}: [{section}] lacks {', '.join(absent)}")
    return {key: read_value(path, section, key, kind, table[key]) for key, kind in keys.items()}


def read_design(path, data):
    present = [name for name in DESIGN_SECTIONS if name in data]
    if not present:
        return None
    missing = [name for name in DESIGN_SECTIONS if name not in data]
    if missing:
        raise SpecError(f"spec file {path} lacks section(s) {', '.join('[' + name + ']' for name in missing)}")
    values = {}
    for section, keys in DESIGN_SECTIONS.items():
        for key, value in read_table(path, data, section, keys).items():
            values[(section, key)] = value
    return Design(
        vincm_v=values[("interface", "vincm_v")],
        iref_range_a=tuple(value * 1e-6 for value in values[("interface", "iref_ua")]),
        pair_l_um=values[("lengths", "pair_um")],
        tail_l_um=values[("lengths", "tail_um")],
        switch_l_um=values[("lengths", "switch_um")],
        inverter_l_um=values[("lengths", "inverter_um")],
        current_margin=values[("margins", "current_reserve")],
        gain_margin_db=values[("margins", "gain_db")],
        spread_margin=values[("margins", "spread_reserve")],
        mirror_area_share=values[("margins", "mirror_area_share")],
        pair_vds_margin_v=values[("margins", "pair_vds_v")],
        tail_vds_margin_v=values[("margins", "tail_vds_v")],
        switch_drop_v=values[("margins", "switch_drop_v")],
        bandwidth_shortfall=values[("margins", "bandwidth_shortfall")],
        wiring_f=values[("margins", "wiring_ff")] * 1e-15,
        coupling_f=values[("margins", "coupling_ff")] * 1e-15,
    )


def read_drops(path, data):
    if DROPS_SECTION not in data:
        return None
    values = read_table(path, data, DROPS_SECTION, DROPS_KEYS)
    return Drops(
        mirror_v=values["mirror_mv"] * 1e-3,
        source_lead_ohm=values["source_lead_ohm"],
        vss_v=values["vss_mv"] * 1e-3,
        tail_v=values["tail_mv"] * 1e-3,
        vdd_v=values["vdd_mv"] * 1e-3,
        output_v=values["output_mv"] * 1e-3,
    )


def read_spec(path):
    """Read a spec file and the limits file it names."""
    path = Path(path)
    data = read_toml(path, "spec file")
    if "limits" not in data:
        raise SpecError(f"spec file {path} lacks limits")
    limits_path = path.parent / str(data["limits"])
    kit, corners, rows = read_limits(limits_path)

    # Targets and the load come from the limits file alone, so that the sizer aims at what sign-off judges.
    repeated = repeated_limits(data, rows)
    if repeated:
        raise SpecError(f"spec file {path} repeats {', '.join(repeated)} of limits file {limits_path}; "
                        "limits and the load are read from the limits file only")
    unknown = sorted(set(data) - SPEC_KEYS - set(DESIGN_SECTIONS) - {DROPS_SECTION})
    if unknown:
        raise SpecError(f"spec file {path}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(SPEC_KEYS - set(data))
    if missing:
        raise SpecError(f"spec file {path} lacks {', '.join(missing)}")

    finger_um = data["finger_um"]
    table_fingers = data["table_fingers"]
    if not (is_number(finger_um) and finger_um > 0):
        raise SpecError(f"spec file {path}: finger_um {finger_um!r} is not a positive width")
    if not isinstance(table_fingers, int) or isinstance(table_fingers, bool) or table_fingers < 1:
        raise SpecError(f"spec file {path}: table_fingers {table_fingers!r} is not a whole number of 1 or more")
    design = read_design(path, data)
    drops = read_drops(path, data)
    return Spec(path, limits_path, kit, float(finger_um), table_fingers, corners, rows, design, drops)
