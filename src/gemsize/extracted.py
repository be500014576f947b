import re
from dataclasses import dataclass
from pathlib import Path

from .kit import Device
from .spec import SpecError, spice_number

# Spaces around '=' are closed up only where a plain value follows, so that 'w= l=0.13u' stays two
# words and is refused instead of being read as w='l=0.13u'.
ASSIGNMENT = re.compile(r"\s*=\s*(?=[^\s=]+(?:\s|$))")


class ExtractedError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    number: int  # first physical line
    text: str    # continuations joined, assignments closed up
    raw: tuple   # physical lines as written


@dataclass(frozen=True)
class Element:
    kind: str         # device, resistor or capacitor
    name: str
    nodes: tuple      # as written
    model: str        # devices only
    parameters: dict  # devices only, lower-case key: text
    value: float      # resistors and capacitors only
    device: Device    # devices only
    line: int         # index into Subcircuit.lines
    where: str

    @property
    def is_mos(self):
        return self.device is not None and self.device.polarity in ("n", "p")


@dataclass(frozen=True)
class Subcircuit:
    path: Path
    text: str
    cell: str
    ports: tuple
    lines: tuple     # every logical line of the file
    elements: tuple


def number(text, what, where):
    try:
        return spice_number(text, what)
    except SpecError as error:
        raise ExtractedError(f"{where}: {error}") from None


def logical_lines(physical, path):
    """Return a Line for each logical line of the physical lines, with every '+' line joined to the one before."""
    joined = []
    for number, raw in enumerate(physical, start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not joined or not joined[-1][1].strip() or joined[-1][1].lstrip().startswith("*"):
                raise ExtractedError(f"{path} line {number}: continuation with no element or card before it")
            first, text, block = joined[-1]
            joined[-1] = (first, f"{text} {stripped[1:].strip()}", block + [raw])
        else:
            joined.append((number, raw, [raw]))
    if joined and joined[-1][2] == [""]:
        joined.pop()
    return [Line(first, ASSIGNMENT.sub("=", text.rstrip()), tuple(block)) for first, text, block in joined]


def parameters(words, where):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or "=" in value:
            raise ExtractedError(f"{where}: '{word}' is no key=value parameter")
        if key.lower() in values:
            raise ExtractedError(f"{where}: parameter {key} is given twice")
        values[key.lower()] = value
    return values


def device_element(words, kit, index, where):
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    values = parameters(words[len(positional):], where)
    if len(positional) < 3:
        raise ExtractedError(f"{where}: unreadable device line: {' '.join(words)[:80]}")
    name, *nodes, model = positional
    device = kit.devices.get(model.lower())
    if device is None:
        raise ExtractedError(f"{where}: {name} names model {model}, which is no device of kit {kit.name}")
    if len(nodes) != len(device.pins):
        raise ExtractedError(f"{where}: {name} has {len(nodes)} nodes, and {model} has {len(device.pins)} "
                             f"({' '.join(device.pins)})")
    return Element("device", name, tuple(nodes), model, values, None, device, index, where)


def two_node_element(words, index, where):
    kind = "resistor" if words[0][0].lower() == "r" else "capacitor"
    if len(words) != 4:
        raise ExtractedError(f"{where}: unreadable {words[0][0].upper()} element, not a name, two nodes and a "
                             f"value: {' '.join(words)[:80]}")
    value = number(words[3], "value", where)
    if value <= 0:
        raise ExtractedError(f"{where}: {words[0]} has value {words[3]}, which is not positive")
    return Element(kind, words[0], tuple(words[1:3]), "", {}, value, None, index, where)


def read_subcircuit(path, kit, cell=None):
    """Read the one flat .subckt of a netlist as signoff extract writes it, of the named cell or, with no
    name, of whatever cell it holds: X lines of the kit's devices and R and C lines of two nodes and a value."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist {path} not found (signoff extract writes it)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ExtractedError(f"extracted netlist {path} is not text") from None

    lines = logical_lines(text.split("\n"), path)
    ports, closed, elements = None, False, []
    for index, line in enumerate(lines):
        words = line.text.split()
        where = f"{path} line {line.number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # OUTSIDE THE SUBCKT
        if ports is None:
            if keyword == ".subckt" and len(words) >= 2:
                if cell is not None and words[1].lower() != cell.lower():
                    raise ExtractedError(f"{where}: .subckt {words[1]}, where the netlist must hold the one flat "
                                         f".subckt {cell}")
                cell, ports = words[1], tuple(words[2:])
            elif keyword != ".global":
                raise ExtractedError(f"{where}: unreadable before the .subckt: {line.text.strip()[:80]}")
            continue
        if closed:
            if keyword != ".global" and not (keyword == ".end" and len(words) == 1):
                raise ExtractedError(f"{where}: unreadable after .ends, where the netlist must hold one flat "
                                     f".subckt: {line.text.strip()[:80]}")
            continue

        # ELEMENTS
        letter = keyword[0]
        if keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != cell.lower()):
                raise ExtractedError(f"{where}: {line.text.strip()} does not close .subckt {cell}")
            closed = True
        elif letter == "x":
            elements.append(device_element(words, kit, index, where))
        elif letter in "rc":
            elements.append(two_node_element(words, index, where))
        else:
            raise ExtractedError(f"{where}: unreadable line in .subckt {cell}: {line.text.strip()[:80]}")

    if ports is None:
        raise ExtractedError(f"extracted netlist {path} has no .subckt" + (f" {cell}" if cell else ""))
    if not closed:
        raise ExtractedError(f"extracted netlist {path}: .subckt {cell} has no .ends")
    return Subcircuit(path, text, cell, ports, tuple(lines), tuple(elements))
