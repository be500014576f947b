import json
import math
from dataclasses import dataclass
from pathlib import Path

from .kit import load_kit

SIZING_FORMAT = "gemsize-sizing-1"

UNIT_CELL = "vga_unit"
UNIT_PORTS = ("OUTP", "OUTN", "INP", "INN", "B", "BN", "VBN", "VSS")

# device: (drain, gate, source, bulk)
UNIT_DEVICES = {
    "MA1": ("OUTN", "INP", "SA", "VSS"),
    "MA2": ("OUTP", "INN", "SA", "VSS"),
    "MB1": ("OUTP", "INP", "SB", "VSS"),
    "MB2": ("OUTN", "INN", "SB", "VSS"),
    "MSA": ("SA", "B", "T", "VSS"),
    "MSB": ("SB", "BN", "T", "VSS"),
    "MT": ("T", "VBN", "VSS", "VSS"),
}

CELL_WEIGHTS = (1, 2, 4, 8, 16)

# table: {device: (model, what uses it)}
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BIAS_DEVICES = {"MREF": (NMOS, "the bias")}
INVERTER_DEVICES = {"MN": (NMOS, "the inverter's pull-down"), "MP": (PMOS, "the inverter's pull-up")}
LOAD_MODEL = "rppd"


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class MosSize:
    model: str
    w_um: float
    l_um: float
    ng: int
    m: int = 1

    @property
    def finger_um(self):
        return self.w_um / self.ng

    @property
    def width_um(self):
        """Return the width of all multiples together."""
        return self.w_um * self.m

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.m


@dataclass(frozen=True)
class ResSize:
    model: str
    w_um: float
    l_um: float
    b: int
    m: int = 1


@dataclass(frozen=True)
class Design:
    unit: dict
    mref: MosSize
    inverter: dict
    load: ResSize
    vincm_v: float
    iref_a: float
    cells: tuple
    spec: str
    kit: str


def number(value):
    """Return a JSON number as a finite float, or None for anything else."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    value = float(value)
    return value if math.isfinite(value) else None


def whole(value):
    """Return a JSON number that is a whole number as an int, or None for anything else."""
    value = number(value)
    return int(value) if value is not None and value == int(value) else None


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizing file {path} not found")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SizesError(f"sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise SizesError(f"sizing file {path} holds no JSON object")
    return data


def sizing_kit(path, data, kit):
    if kit is not None:
        return kit
    name = data.get("kit", "ihp-sg13g2")
    if not isinstance(name, str):
        raise SizesError(f"sizing file {path}: kit {name!r} is no kit name")
    return load_kit(name)


def device_table(path, data, key, devices, owner):
    entries = data.get(key)
    if not isinstance(entries, dict):
        raise SizesError(f"sizing file {path} has no '{key}' table")
    missing = [name for name in devices if name not in entries]
    if missing:
        raise SizesError(f"sizing file {path} lacks device(s) {', '.join(missing)}")
    unknown = [name for name in entries if name not in devices]
    if unknown:
        raise SizesError(f"sizing file {path} names device(s) {owner} does not have: {', '.join(unknown)}")
    return entries


def read_multiplier(path, label, entry):
    m = whole(entry.get("m", 1))
    if m is None or m < 1:
        raise SizesError(f"sizing file {path}: {label} m {entry.get('m')!r} must be a whole number of 1 or more")
    return m


def width_and_length(path, label, entry):
    """Return an entry's w_um and l_um, each a positive number."""
    values = []
    for key in ("w_um", "l_um"):
        value = number(entry[key])
        if value is None or value <= 0:
            raise SizesError(f"sizing file {path}: {label} {key} {entry[key]!r} must be a positive number")
        values.append(value)
    return tuple(values)


def read_mos(path, label, entry, model, owner, kit):
    """Check one MOS entry against the kit and return its MosSize."""
    if not isinstance(entry, dict) or any(key not in entry for key in ("model", "w_um", "l_um", "ng")):
        absent = "no entry" if not isinstance(entry, dict) else \
            "no " + ", ".join(key for key in ("model", "w_um", "l_um", "ng") if key not in entry)
        raise SizesError(f"sizing file {path}: {label} needs model, w_um, l_um and ng ({absent})")
    if entry["model"] != model:
        raise SizesError(f"sizing file {path}: {label} is {entry['model']}, {owner} uses {model}")
    w_um, l_um = width_and_length(path, label, entry)
    ng = whole(entry["ng"])
    if ng is None:
        raise SizesError(f"sizing file {path}: {label} ng {entry['ng']!r} must be a whole number")
    size = MosSize(model, w_um, l_um, ng, read_multiplier(path, label, entry))

    kit.device(size.model)
    if size.l_um < kit.rule("Gat_a") - 1e-9:
        raise SizesError(f"sizing file {path}: {label} l_um {size.l_um:g} is under the kit's {kit.rule('Gat_a'):g} um")
    try:
        kit.check_finger(size.w_um, size.ng)
    except ValueError as error:
        raise SizesError(f"sizing file {path}: {label}: {error}") from None
    return size


def read_unit(path, data, kit):
    entries = device_table(path, data, "unit", UNIT_DEVICES, "the unit")
    return {name: read_mos(path, f"device {name}", entries[name], NMOS, "the unit", kit) for name in UNIT_DEVICES}


def read_load(path, data):
    entry = data.get("load")
    if not isinstance(entry, dict):
        raise SizesError(f"sizing file {path} has no 'load' entry")
    absent = [key for key in ("model", "w_um", "l_um", "b") if key not in entry]
    if absent:
        raise SizesError(f"sizing file {path}: load needs model, w_um, l_um and b (no {', '.join(absent)})")
    if entry["model"] != LOAD_MODEL:
        raise SizesError(f"sizing file {path}: load is {entry['model']}, the load uses {LOAD_MODEL}")
    w_um, l_um = width_and_length(path, "load", entry)
    b = whole(entry["b"])
    if b is None or b < 0:
        raise SizesError(f"sizing file {path}: load b {entry['b']!r} must be a whole number of 0 or more")
    if b >= 2:
        raise SizesError(f"sizing file {path}: load b {b}: the kit's rppd PCell draws b 2 at a poly space "
                         "of 0.4 um with one contact, so the load takes b 0 or 1")
    return ResSize(LOAD_MODEL, w_um, l_um, b, read_multiplier(path, "load", entry))


def read_positive(path, data, key):
    if key not in data:
        raise SizesError(f"sizing file {path} has no {key}")
    value = number(data[key])
    if value is None or value <= 0:
        raise SizesError(f"sizing file {path}: {key} {data[key]!r} must be a positive number")
    return value


def read_sizes(path, kit=None):
    """Read the unit table of a sizing file and return {device: MosSize} for every device of the unit."""
    data = load_sizing(path)
    return read_unit(path, data, sizing_kit(path, data, kit))


def read_sizing(path, kit=None):
    """Read every entry of a sizing file that the block's netlist needs and return a Design."""
    data = load_sizing(path)
    if data.get("format") != SIZING_FORMAT:
        raise SizesError(f"sizing file {path} has format {data.get('format')!r}, gemsize reads {SIZING_FORMAT}")
    kit = sizing_kit(path, data, kit)
    unit = read_unit(path, data, kit)

    bias = device_table(path, data, "bias", BIAS_DEVICES, "the bias")
    mref = read_mos(path, "bias device MREF", bias["MREF"], NMOS, "the bias", kit)
    inverter_entries = device_table(path, data, "inverter", INVERTER_DEVICES, "the inverter")
    inverter = {name: read_mos(path, f"inverter device {name}", inverter_entries[name], model, owner, kit)
                for name, (model, owner) in INVERTER_DEVICES.items()}
    load = read_load(path, data)

    vincm_v = read_positive(path, data, "vincm_v")
    iref_a = read_positive(path, data, "iref_a")
    if "cells" not in data:
        raise SizesError(f"sizing file {path} has no cells")
    cells = data["cells"]
    if not isinstance(cells, list) or [whole(weight) for weight in cells] != list(CELL_WEIGHTS):
        raise SizesError(f"sizing file {path}: cells {cells!r} must be exactly {list(CELL_WEIGHTS)}")
    spec = data.get("spec")
    if not isinstance(spec, str) or not spec:
        raise SizesError(f"sizing file {path} names no spec file")

    return Design(unit=unit, mref=mref, inverter=inverter, load=load, vincm_v=vincm_v, iref_a=iref_a,
                  cells=CELL_WEIGHTS, spec=spec, kit=kit.name)
