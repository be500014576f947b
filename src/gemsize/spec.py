import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC_KEYS = {"limits", "finger_um", "table_fingers"}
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
class Spec:
    path: Path
    limits_path: Path
    kit: str
    finger_um: float
    table_fingers: int
    corners: tuple
    rows: tuple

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


def read_spec(path):
    """Read a spec file and the limits file it names."""
    path = Path(path)
    data = read_toml(path, "spec file")
    unknown = sorted(set(data) - SPEC_KEYS)
    if unknown:
        raise SpecError(f"spec file {path}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(SPEC_KEYS - set(data))
    if missing:
        raise SpecError(f"spec file {path} lacks {', '.join(missing)}")

    limits_path = path.parent / str(data["limits"])
    kit, corners, rows = read_limits(limits_path)

    finger_um = data["finger_um"]
    table_fingers = data["table_fingers"]
    if not (is_number(finger_um) and finger_um > 0):
        raise SpecError(f"spec file {path}: finger_um {finger_um!r} is not a positive width")
    if not isinstance(table_fingers, int) or isinstance(table_fingers, bool) or table_fingers < 1:
        raise SpecError(f"spec file {path}: table_fingers {table_fingers!r} is not a whole number of 1 or more")
    return Spec(path, limits_path, kit, float(finger_um), table_fingers, corners, rows)
