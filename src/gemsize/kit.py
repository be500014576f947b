import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    pcell: str
    pins: tuple
    polarity: str = ""

    @property
    def sign(self):
        """Return +1 for NMOS and -1 for PMOS, the sign that turns magnitudes into node voltages."""
        if self.polarity not in ("n", "p"):
            raise KitError(f"device {self.model} is no MOS device")
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    pcell_library: str
    devices: dict
    layers: dict
    min_contacted_finger_um: float
    finger_step_um: float
    grid_um: float
    rules: dict = field(repr=False)

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def layer_properties(self):
        return self.klayout_path / "tech" / "sg13g2.lyp"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def model_folder(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    def mos_library(self, process):
        """Return the (file, section) of the low-voltage MOS models at a process corner."""
        if process not in MOS_PROCESSES:
            raise KitError(f"kit {self.name} has no MOS corner '{process}' (it has {', '.join(MOS_PROCESSES)})")
        return ("cornerMOSlv.lib", f"mos_{process}")

    def res_library(self, res):
        """Return the (file, section) of the resistor models at a resistor corner."""
        if res not in RES_CORNERS:
            raise KitError(f"kit {self.name} has no resistor corner '{res}' (it has {', '.join(RES_CORNERS)})")
        return ("cornerRES.lib", f"res_{res}")

    def corner_header(self, corner, mismatch=False):
        """Return the .lib lines of the MOS and resistor models and the .temp line of a deck at a corner.

        With mismatch, both libraries are loaded in their sections with local variation.
        """
        suffix = "_mismatch" if mismatch else ""
        lines = []
        for file, section in (self.mos_library(corner.process), self.res_library(corner.res)):
            lines.append(f".lib {self.model_folder / file} {section}{suffix}")
        return lines + [f".temp {corner.temp_c:g}"]

    def mismatch(self, model):
        """Return the Pelgrom coefficients of a MOS model from the kit's mismatch library.

        delvto_v_um is sigma(VTO) times sqrt(W L), factuo_um the relative sigma of the
        mobility factor times sqrt(W L), dw_um and dl_um the absolute sigma of W and L.
        """
        if self.device(model).polarity not in ("n", "p"):
            raise KitError(f"device {model} is no MOS device, so it has no Pelgrom coefficients")
        path = self.model_folder / "sg13g2_moslv_mismatch.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no mismatch library at {path}")
        prefix = "sg13g2_" + model.removeprefix("sg13_") + "_"
        values = {}
        for line in path.read_text().splitlines():
            words = line.replace("=", " = ").split()
            if len(words) == 4 and words[0] == ".param" and words[2] == "=" and words[1].startswith(prefix):
                try:
                    values[words[1][len(prefix):]] = float(words[3])
                except ValueError:
                    raise KitError(f"kit {self.name}: {path}: unreadable value in '{line.strip()}'") from None
        names = {"delvto_mm": ("delvto_v_um", 1.0), "factuo_mm": ("factuo_um", 1.0),
                 "dw_mm": ("dw_um", 1e6), "dl_mm": ("dl_um", 1e6)}
        missing = [name for name in names if name not in values]
        if missing:
            raise KitError(f"kit {self.name}: {path} gives no {', '.join(prefix + name for name in missing)}")
        return {key: values[name] * scale for name, (key, scale) in names.items()}

    def resistor_mismatch(self, model):
        """Return the local-variation coefficients of a resistor model in the kit's mismatch library.

        rsh_pct_um is the relative sigma of the sheet resistance in % times sqrt(W L), w_um15 and
        l_um15 the sigma of W times sqrt(L) and of L times sqrt(W), as the r3_cmc model scales them.
        """
        if model not in self.devices or self.devices[model].polarity:
            raise KitError(f"device {model} is no resistor of kit {self.name}")
        path = self.model_folder / "resistors_mod_mismatch.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no resistor mismatch library at {path}")
        values, inside = {}, False
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:2] == [".model", f"res_{model}"]:
                inside = True
                continue
            if inside and words and words[0].startswith(".") and words[0] != ".model":
                break
            if inside and line.startswith("+") and "=" in line:
                key, _, rest = line[1:].partition("=")
                if key.strip() in ("smm_rsh", "smm_w", "smm_l"):
                    try:
                        values[key.strip()] = float(rest.split(";")[0])
                    except ValueError:
                        raise KitError(f"kit {self.name}: {path}: unreadable value in '{line.strip()}'") from None
        missing = [name for name in ("smm_rsh", "smm_w", "smm_l") if name not in values]
        if missing:
            raise KitError(f"kit {self.name}: {path} gives no {', '.join(missing)} for res_{model}")
        return {"rsh_pct_um": values["smm_rsh"], "w_um15": values["smm_w"], "l_um15": values["smm_l"]}

    def release(self):
        """Return the newest release heading of the kit's changelog, which is all the revision it carries."""
        path = self.root / "CHANGELOG.md"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no changelog at {path}")
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("## ["):
                return line[3:].strip()
        raise KitError(f"kit {self.name}: changelog {path} has no release heading")

    def versions(self):
        """Return the tool versions that the kit's versions file lists."""
        path = self.root / "versions.txt"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no versions file at {path}")
        versions = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) >= 2:
                versions[" ".join(words[:-1])] = words[-1]
        return versions

    def device(self, model):
        try:
            return self.devices[model]
        except KeyError:
            raise KitError(f"kit {self.name} has no device '{model}'") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def check_layers(self):
        """Raise KitError unless every layer of the table has the number that the kit's layer properties give it."""
        properties = read_layer_properties(self.layer_properties)
        faults = []
        for name, layer in self.layers.items():
            entry = properties_name(name)
            if entry not in properties:
                faults.append(f"{name} has no entry {entry}")
            elif properties[entry] != tuple(layer):
                found = "/".join(map(str, properties[entry]))
                faults.append(f"{name} is {layer[0]}/{layer[1]} where {entry} is {found}")
        if faults:
            raise KitError(f"kit {self.name}: layers differ from {self.layer_properties}: {'; '.join(faults)}")

    def rule(self, name):
        try:
            return float(self.rules[name])
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def snap(self, value_um):
        return round(round(value_um / self.grid_um) * self.grid_um, 6)

    def check_finger(self, w_um, ng):
        """Raise ValueError for a MOS finger that the kit's PCell would draw without contacts."""
        if ng < 1 or int(ng) != ng:
            raise ValueError(f"ng = {ng}: must be a whole number of 1 or more")
        finger_um = w_um / ng
        wmin_um = self.rule("Act_a")
        if finger_um < wmin_um - 1e-9:
            raise ValueError(f"finger width {finger_um:.4g} um (w {w_um} um / ng {ng}) is under the kit's {wmin_um} um")
        steps = finger_um / self.finger_step_um
        if finger_um < self.min_contacted_finger_um and not math.isclose(steps, round(steps), abs_tol=1e-6):
            raise ValueError(
                f"finger width {finger_um:.4g} um (w {w_um} um / ng {ng}) is under "
                f"{self.min_contacted_finger_um} um and no multiple of {self.finger_step_um * 1000:.0f} nm, "
                "so the PCell draws it without contacts")
        return finger_um


# KIT FACTS

SG13G2_DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "nmos", ("d", "g", "s", "b"), "n"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "pmos", ("d", "g", "s", "b"), "p"),
    "rppd": Device("rppd", "rppd", ("1", "2", "bn")),
}

# (layer, datatype); labels go on the metal's text datatype 25 beside a pin box on datatype 2
SG13G2_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "PWell.block": (46, 21),
    "TEXT": (63, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}

# A bare name is the drawing purpose in the kit's layer properties. prBoundary is drawn on its boundary purpose.
PROPERTIES_NAMES = {"prBoundary": "prBoundary.boundary"}

MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")

KNOWN_KITS = ("ihp-sg13g2",)


def properties_name(name):
    """Return the name that the kit's KLayout layer properties give a layer of the table."""
    if name in PROPERTIES_NAMES:
        return PROPERTIES_NAMES[name]
    return name if "." in name else f"{name}.drawing"


def read_layer_properties(path):
    """Return the (layer, datatype) of every entry of a KLayout layer properties file, by name."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no layer properties file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    if root.tag != "layer-properties":
        raise KitError(f"{path} holds <{root.tag}>, not <layer-properties>")

    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not name or not match:
            raise KitError(f"{path}: unreadable entry (name '{name}', source '{source}')")
        layer = (int(match[1]), int(match[2]))
        if layers.get(name, layer) != layer:
            raise KitError(f"{path}: {name} is given twice, as {source} and {layers[name][0]}/{layers[name][1]}")
        layers[name] = layer
    if not layers:
        raise KitError(f"{path} has no layer entries")
    return layers


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load_kit(name="ihp-sg13g2", root=None):
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}': gemsize knows {', '.join(KNOWN_KITS)}")
    kit_root = Path(root) if root else pdk_root() / name
    tech_json = kit_root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not tech_json.is_file():
        raise KitError(f"kit {name}: no technology file at {tech_json} (is PDK_ROOT set?)")
    try:
        rules = json.loads(tech_json.read_text())["techParams"]
    except (ValueError, KeyError) as error:
        raise KitError(f"kit {name}: cannot read {tech_json}: {error}") from None
    return Kit(
        name=name,
        root=kit_root,
        pcell_library="SG13_dev",
        devices=dict(SG13G2_DEVICES),
        layers=dict(SG13G2_LAYERS),
        min_contacted_finger_um=0.3,
        finger_step_um=0.01,
        grid_um=float(rules.get("grid", 0.005)),
        rules=rules,
    )
