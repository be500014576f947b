import ast
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .agree import simulate
from .extracted import ExtractedError, Subcircuit, number, read_subcircuit
from .kit import load_kit
from .sizing_file import read_sizing
from .spec import SpecError, spice_number
from .spice import cores

CELL = "vga"
BENCH = "ac"
BANDWIDTH_ROW = ("bandwidth", "ac.bw_ghz")
FIGURES = ("gain_max_db", "bw_ghz")
PRE_LAYOUT = (0, 1)
INPUTS = ("INP", "INN")
OUTPUTS = ("OUTP", "OUTN")
GROUND = "0"

# PSP's vacuum permittivity (EPSO in the model's common macro definitions)
EPSO = 8.8541878176e-12
PARAMETER_FILE = "sg13g2_moslv_parm.lib"

# The only card parameters whose text names pre_layout on the lv cards with rfmode = 0. dlq sets the
# channel length of the intrinsic charge model, which moves the gate's charge to the channel and hardly
# the capacitance of the drain, so the hand calculation leaves it out.
PRE_LAYOUT_PARAMETERS = {"lov", "dlq"}

ASSIGNMENT = re.compile(r"\s*=\s*")
CARD_VALUE = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


class PostlayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_m: float
    ng: int
    m: float


@dataclass(frozen=True)
class Extracted:
    subcircuit: Subcircuit
    mos: tuple
    capacitors: tuple  # capacitor elements

    @property
    def text(self):
        return self.subcircuit.text

    def with_pre_layout(self, value):
        """Return the netlist text, continuations joined, with pre_layout set to value on every MOS line."""
        lines = [line.text for line in self.subcircuit.lines]
        for element in self.subcircuit.elements:
            if element.is_mos:
                lines[element.line] = re.sub(r"(?i)\bpre_layout=\S+", f"pre_layout={value}", lines[element.line])
        return "\n".join(lines) + "\n"


# EXTRACTED NETLIST

def read_mos(element):
    name, values, where = element.name, element.parameters, element.where
    if "pre_layout" not in values or number(values["pre_layout"], "pre_layout", where) != 0:
        raise PostlayoutError(f"{where}: MOS {name} lacks pre_layout=0, which signoff sets on every MOS it extracts")
    for key in ("w", "l"):
        if key not in values:
            raise PostlayoutError(f"{where}: MOS {name} has no {key}")
    texts = {"w": values["w"], "l": values["l"], "ng": values.get("ng", "1"), "m": values.get("m", "1")}
    numbers = {key: number(text, key, where) for key, text in texts.items()}
    for key, value in numbers.items():
        if value <= 0:
            raise PostlayoutError(f"{where}: {key} {texts[key]} is not positive")
    if numbers["ng"] != int(numbers["ng"]):
        raise PostlayoutError(f"{where}: MOS {name} has ng {texts['ng']}, which is no whole number")
    drain, gate, source, bulk = (node.lower() for node in element.nodes)
    return Mos(name, drain, gate, source, bulk, element.model, numbers["w"], int(numbers["ng"]), numbers["m"])


def read_extracted(path, kit, cell=CELL):
    """Read the flat .subckt of a cell as signoff extract writes it, with pre_layout=0 on every MOS finger."""
    try:
        subcircuit = read_subcircuit(path, kit, cell)
        mos = tuple(read_mos(element) for element in subcircuit.elements if element.is_mos)
    except ExtractedError as error:
        raise PostlayoutError(str(error)) from None

    missing = [port for port in INPUTS + OUTPUTS if port.lower() not in {name.lower() for name in subcircuit.ports}]
    if missing:
        raise PostlayoutError(f"extracted netlist {path}: .subckt {cell} has no port {', '.join(missing)}")
    if not mos:
        raise PostlayoutError(f"extracted netlist {path}: .subckt {cell} holds no MOS")

    # NETS OF THE CAPACITORS
    nets = {GROUND} | {port.lower() for port in subcircuit.ports}
    capacitors = []
    for element in subcircuit.elements:
        if element.kind == "capacitor":
            capacitors.append(element)
        else:
            nets |= {node.lower() for node in element.nodes}
    for capacitor in capacitors:
        for node in capacitor.nodes:
            if node.lower() not in nets:
                raise PostlayoutError(f"{capacitor.where}: capacitor {capacitor.name} is on net {node.lower()}, which "
                                      f"no port or device of .subckt {cell} has")
    return Extracted(subcircuit, mos, tuple(capacitors))


def write_copies(extracted, runs):
    """Write the netlist as extracted and with pre_layout = 1 into the run folder, and return their paths."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    copies = {}
    for value in PRE_LAYOUT:
        copies[value] = runs / f"{CELL}_pre_layout_{value}.spice"
        copies[value].write_text(extracted.text if value == 0 else extracted.with_pre_layout(value))
    return copies


# OVERLAP OF THE MODEL

def evaluate(text, names, what):
    """Return the value of a card's arithmetic expression, such as '2.9e-08 -((1-pre_layout)*9e-09 )'."""
    expression = text.strip().strip("'").strip()
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise PostlayoutError(f"{what} '{expression}' names {node.id}, which has no value here")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        raise PostlayoutError(f"{what} '{expression}' is no plain arithmetic")

    try:
        return value(ast.parse(expression, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise PostlayoutError(f"cannot evaluate {what} '{expression}': {error}") from None


def card_parameters(kit, model):
    """Return {parameter: text} of the PSP card that the kit's subcircuit of a MOS model uses with rfmode = 0."""
    if kit.device(model).polarity not in ("n", "p"):
        raise PostlayoutError(f"device {model} of kit {kit.name} is no MOS device")
    path = kit.model_folder / PARAMETER_FILE
    if not path.is_file():
        raise PostlayoutError(f"kit {kit.name}: no MOS parameter file at {path}")
    card = "sg13g2_" + model.lower().removeprefix("sg13_") + "_psp"
    text, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not inside and [word.lower() for word in words[:2]] == [".model", card]:
            inside = True
            text.append(" ".join(words[3:]))
        elif inside and line.lstrip().startswith("+"):
            text.append(line.lstrip()[1:])
        elif inside and words and not line.lstrip().startswith("*"):
            break
    if not inside:
        raise PostlayoutError(f"kit {kit.name}: {path} has no card {card}")
    return {key.lower(): value for key, value in CARD_VALUE.findall(" ".join(text))}


def corner_parameters(kit, corner):
    """Return the .param values of the corner's section of the kit's MOS corner library, by lower-case name."""
    file, section = kit.mos_library(corner.process)
    path = kit.model_folder / file
    if not path.is_file():
        raise PostlayoutError(f"kit {kit.name}: no MOS corner library at {path}")
    values, inside = {}, False
    for line in path.read_text().splitlines():
        words = ASSIGNMENT.sub(" = ", line).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param" and len(words) == 4 and words[2] == "=":
            try:
                values[words[1].lower()] = spice_number(words[3], words[1])
            except SpecError as error:
                raise PostlayoutError(f"{path} section {section}: {error}") from None
    if not values:
        raise PostlayoutError(f"kit {kit.name}: {path} has no section {section} with parameters")
    return values


@dataclass(frozen=True)
class Overlap:
    model: str
    corner: str
    farads_per_m: float    # removed by pre_layout = 0, on each side of a finger, per metre of charge-model width
    width_offset_m: float  # width of the charge model less the drawn finger width

    def removed_f(self, device):
        """Return the overlap capacitance that pre_layout = 0 removes from one side (drain or source) of a device."""
        return device.m * device.ng * (device.w_m / device.ng + self.width_offset_m) * self.farads_per_m


def overlap(kit, corner, model):
    """Return the overlap that pre_layout = 0 removes from a MOS model at a corner, from the kit's model text.

    The lv cards shorten lov, the gate-source and gate-drain overlap length, by a fixed step when
    pre_layout is 0. PSP makes CGOV = EPSO epsroxo WEcv lov / toxovo on each side, with
    WEcv = W/NF + delWOD - 2 wot + dwq. toxovdo and lovd stand in for the drain side only with
    swjunasym = 1, and the lv cards set swjunasym = 0, so both sides take toxovo. For sg13_lv_nmos
    the step is 9 nm, toxovo is 2.2404 nm times the corner section's sg13g2_lv_nmos_toxovo (1.04 at
    ss, 0.96 at ff) and WEcv is the finger width plus 10 nm, so a 3.25 um finger loses 0.452 fF on
    each side at tt.
    """
    card = card_parameters(kit, model)
    varying = {key for key, text in card.items() if re.search(r"(?i)\bpre_layout\b", text)}
    if varying != PRE_LAYOUT_PARAMETERS:
        raise PostlayoutError(f"kit {kit.name}: pre_layout acts on {', '.join(sorted(varying)) or 'nothing'} of "
                              f"{model}, and the overlap calculation knows {', '.join(sorted(PRE_LAYOUT_PARAMETERS))}")
    missing = sorted({"lov", "toxovo", "epsroxo", "wot", "dwq", "wvaro", "swjunasym"} - set(card))
    if missing:
        raise PostlayoutError(f"kit {kit.name}: the card of {model} gives no {', '.join(missing)}")
    names = corner_parameters(kit, corner)

    def value(key, **more):
        return evaluate(card[key], names | more, f"{model} {key}")

    if value("swjunasym") != 0:
        raise PostlayoutError(f"kit {kit.name}: {model} has asymmetric overlaps (swjunasym 1)")
    if value("wvaro") != 0:
        raise PostlayoutError(f"kit {kit.name}: {model} has a width variation (wvaro), which the calculation leaves out")
    step_m = value("lov", pre_layout=1.0) - value("lov", pre_layout=0.0)
    return Overlap(model, corner.name, EPSO * value("epsroxo") * step_m / value("toxovo"),
                   value("dwq") - 2 * value("wot"))


@dataclass(frozen=True)
class Coupling:
    output: str
    devices: int
    removed_f: dict   # corner name: overlap that pre_layout = 0 removes between the output and the inputs
    extracted_f: float


def couplings(extracted, kit, corners):
    """Return, for each output, the input devices on it, the overlap that pre_layout = 0 removes from them at
    each corner, and Magic's capacitance between the output and the inputs."""
    inputs = {name.lower() for name in INPUTS}
    models = {}
    found = []
    for output in OUTPUTS:
        node = output.lower()
        removed = {corner.name: 0.0 for corner in corners}
        devices = 0
        for device in extracted.mos:
            sides = (device.drain == node) + (device.source == node)
            if device.gate not in inputs or not sides:
                continue
            devices += 1
            for corner in corners:
                key = (corner.name, device.model.lower())
                if key not in models:
                    models[key] = overlap(kit, corner, device.model.lower())
                removed[corner.name] += sides * models[key].removed_f(device)
        pairs = {frozenset((node, name)) for name in inputs}
        extracted_f = sum(capacitor.value for capacitor in extracted.capacitors
                          if frozenset(node.lower() for node in capacitor.nodes) in pairs)
        found.append(Coupling(output, devices, removed, extracted_f))
    return found


def coupling_table(found, corners):
    names = [corner.name for corner in corners]
    lines = ["overlap that pre_layout = 0 removes between the inputs and each output, against Magic's "
             "capacitance from that output to INP and INN (fF)",
             f"{'output':<8}{'devices':>8}" + "".join(f"{'removed ' + name:>18}" for name in names) + f"{'Magic':>9}"]
    for coupling in found:
        lines.append(f"{coupling.output:<8}{coupling.devices:>8}"
                     + "".join(f"{coupling.removed_f[name] * 1e15:>18.3f}" for name in names)
                     + f"{coupling.extracted_f * 1e15:>9.3f}")
    return "\n".join(lines)


# BENCH RUNS

def run_copies(kit, corners, copies, bench_path, cload_f, interface, runs, jobs=None):
    """Run the ac bench on both copies at every corner, one ngspice run and folder per worker, and return
    {(corner name, pre_layout): {figure: value}}."""
    if jobs is not None and jobs < 1:
        raise PostlayoutError(f"--jobs {jobs}: must be 1 or more")
    work = [(corner, value) for corner in corners for value in PRE_LAYOUT]
    workers = max(1, min(len(work), jobs or cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(corner.name, value): pool.submit(simulate, kit, corner, BENCH, bench_path, copies[value], cload_f,
                                                     interface, Path(runs) / f"pre_layout_{value}")
                   for corner, value in work}
        results = {key: future.result() for key, future in futures.items()}
    for (corner, value), figures in results.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise PostlayoutError(f"{corner}, pre_layout {value}: the post script gave no {', '.join(missing)}")
    return results


def meets(row, value):
    return (row.min is None or value >= row.min) and (row.max is None or value <= row.max)


def limit_text(row):
    return ", ".join(f"{key} {getattr(row, key):g}" for key in ("min", "max") if getattr(row, key) is not None)


def bandwidth_table(results, corners, row):
    lines = [f"{'corner':<10}{'gain dB (0)':>13}{'gain dB (1)':>13}{'bw GHz (0)':>12}{'bw GHz (1)':>12}"
             f"  {row.name} row"]
    for corner in corners:
        zero, one = results[(corner.name, 0)], results[(corner.name, 1)]
        lines.append(f"{corner.name:<10}{zero['gain_max_db']:>13.3f}{one['gain_max_db']:>13.3f}"
                     f"{zero['bw_ghz']:>12.4f}{one['bw_ghz']:>12.4f}  {limit_text(row)}")
    return "\n".join(lines)


def turned_misses(results, corners, row):
    """Return one line for each corner where the bandwidth meets its row with pre_layout 0 and misses it with 1."""
    lines = []
    for corner in corners:
        zero, one = results[(corner.name, 0)]["bw_ghz"], results[(corner.name, 1)]["bw_ghz"]
        if meets(row, zero) and not meets(row, one):
            lines.append(f"postlayout: {corner.name}: the {row.name} row ({limit_text(row)}) is met with pre_layout 0 "
                         f"({zero:.4f} GHz) and missed with pre_layout 1 ({one:.4f} GHz)")
    return lines


# RUN

def postlayout(spec, netlist, sizing, benches, runs, corners=None, jobs=None, report=print):
    """Run the ac bench on the extracted block as extracted and with pre_layout = 1, print both with the
    overlap that pre_layout = 0 removes, and return the figures by (corner name, pre_layout)."""
    row = spec.row(*BANDWIDTH_ROW)
    corners = tuple(spec.corner(name) for name in (corners or row.corners))
    design = read_sizing(sizing)
    if Path(design.spec).resolve() != Path(spec.path).resolve():
        raise PostlayoutError(f"sizing file {sizing} was made from {design.spec}, not from {spec.path}")
    kit = load_kit(spec.kit)
    bench_path = Path(benches) / f"{BENCH}.sp"
    if not bench_path.is_file():
        raise PostlayoutError(f"bench {bench_path} not found")

    extracted = read_extracted(netlist, kit)
    found = couplings(extracted, kit, corners)
    copies = write_copies(extracted, runs)
    report(coupling_table(found, corners))
    report("")

    interface = {"vincm": design.vincm_v, "iref": design.iref_a}
    results = run_copies(kit, corners, copies, bench_path, spec.cload_f, interface, runs, jobs)
    report(f"ac bench on {netlist} as extracted (0) and with pre_layout 1 on every MOS (1)")
    report(bandwidth_table(results, corners, row))
    lines = turned_misses(results, corners, row)
    for line in lines or [f"postlayout: no corner where pre_layout 0 meets the {row.name} row and pre_layout 1 "
                          "misses it"]:
        report(line)
    return results
