import json
from dataclasses import dataclass
from pathlib import Path

from .kit import load_kit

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


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class MosSize:
    model: str
    w_um: float
    l_um: float
    ng: int

    @property
    def finger_um(self):
        return self.w_um / self.ng


def read_sizes(path, kit=None):
    """Read a sizes file and return {device: MosSize} for every device of the unit."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} not found")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SizesError(f"sizes file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizesError(f"sizes file {path} has no 'devices' table")
    kit = kit or load_kit(data.get("kit", "ihp-sg13g2"))

    entries = data["devices"]
    missing = [name for name in UNIT_DEVICES if name not in entries]
    if missing:
        raise SizesError(f"sizes file {path} lacks device(s) {', '.join(missing)}")
    unknown = [name for name in entries if name not in UNIT_DEVICES]
    if unknown:
        raise SizesError(f"sizes file {path} names device(s) the unit does not have: {', '.join(unknown)}")

    sizes = {}
    for name in UNIT_DEVICES:
        entry = entries[name]
        try:
            size = MosSize(str(entry["model"]), float(entry["w_um"]), float(entry["l_um"]), int(entry["ng"]))
        except (TypeError, KeyError, ValueError) as error:
            raise SizesError(f"sizes file {path}: device {name} needs model, w_um, l_um and ng ({error})") from None
        if size.model != "sg13_lv_nmos":
            raise SizesError(f"sizes file {path}: device {name} is {size.model}, the unit uses sg13_lv_nmos")
        kit.device(size.model)
        if size.l_um < kit.rule("Gat_a") - 1e-9:
            raise SizesError(f"sizes file {path}: device {name} l_um {size.l_um} is under the kit's {kit.rule('Gat_a')} um")
        try:
            kit.check_finger(size.w_um, size.ng)
        except ValueError as error:
            raise SizesError(f"sizes file {path}: device {name}: {error}") from None
        sizes[name] = size
    return sizes
