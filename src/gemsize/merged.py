from dataclasses import dataclass
from pathlib import Path

from .extracted import ExtractedError, number, read_subcircuit
from .kit import load_kit

FINGER_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l", "pre_layout")
SIDES = (("ad", "as"), ("pd", "ps"))


class MergeError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    nodes: tuple   # drain, gate, source, bulk as written
    model: str
    values: dict   # parameter: float, pre_layout too
    pre_layout: str
    where: str

    def oriented(self, drain):
        """Return ad, pd, as and ps with the drain side on the net drain, swapped for a finger listed the other way."""
        values = dict(self.values)
        if self.nodes[0].lower() != drain.lower():
            for drain_key, source_key in SIDES:
                values[drain_key], values[source_key] = values[source_key], values[drain_key]
        return values


@dataclass(frozen=True)
class Summary:
    fingers: int
    instances: int
    capacitors: int
    capacitance_f: float

    def __str__(self):
        return (f"{self.fingers} MOS fingers in, {self.instances} instances out, {self.capacitors} capacitors kept "
                f"({self.capacitance_f * 1e15:.1f} fF in all)")


# READING

def read_finger(element):
    name, values, where = element.name, element.parameters, element.where
    unknown = sorted(set(values) - set(FINGER_PARAMETERS))
    if unknown:
        raise MergeError(f"{where}: MOS {name} carries {', '.join(unknown)}, which no finger line of Magic's has")
    missing = [key for key in FINGER_PARAMETERS if key not in values]
    if missing:
        raise MergeError(f"{where}: MOS {name} has no {', '.join(missing)}")
    numbers = {key: number(values[key], key, where) for key in FINGER_PARAMETERS}
    for key in ("w", "l"):
        if numbers[key] <= 0:
            raise MergeError(f"{where}: MOS {name} has {key} {values[key]}, which is not positive")
    for key in ("ad", "pd", "as", "ps"):
        if numbers[key] < 0:
            raise MergeError(f"{where}: MOS {name} has {key} {values[key]}, which is negative")
    return Finger(name, element.nodes, element.model, numbers, values["pre_layout"], where)


def group_key(finger):
    """Return what the fingers of one device share: model, l, finger width, gate, bulk and the drain-source pair."""
    drain, gate, source, bulk = (node.lower() for node in finger.nodes)
    return (finger.model.lower(), round(finger.values["l"] * 1e12), round(finger.values["w"] * 1e12), gate, bulk,
            frozenset((drain, source)))


# MERGING

def length_text(metres):
    return f"{metres * 1e6:.10g}u"


def area_text(square_metres):
    return f"{square_metres * 1e12:.10g}p"


def merged_line(fingers):
    first = fingers[0]
    if len({finger.values["pre_layout"] for finger in fingers}) != 1:
        names = ", ".join(finger.name for finger in fingers)
        raise MergeError(f"{first.where}: the fingers {names} of one device differ in pre_layout")
    # The kit's subcircuit replaces ad, as, pd and ps by its own ng formulas wherever as is 0. Magic gives
    # as=0 only to shorted dummies, where the areas carry no signal, so the sums are written as they are.
    sums = dict.fromkeys(("ad", "pd", "as", "ps", "w"), 0.0)
    for finger in fingers:
        values = finger.oriented(first.nodes[0])
        for key in sums:
            sums[key] += values[key]
    return (f"{first.name} {' '.join(first.nodes)} {first.model} ad={area_text(sums['ad'])} "
            f"pd={length_text(sums['pd'])} as={area_text(sums['as'])} ps={length_text(sums['ps'])} "
            f"w={length_text(sums['w'])} l={length_text(first.values['l'])} ng={len(fingers)} "
            f"pre_layout={first.pre_layout}")


def merge_text(path, kit):
    """Return the merged netlist text of Magic's flat netlist at path and its Summary."""
    try:
        subcircuit = read_subcircuit(path, kit)
        fingers = [(element.line, read_finger(element)) for element in subcircuit.elements if element.is_mos]
    except ExtractedError as error:
        raise MergeError(str(error)) from None
    if not fingers:
        raise MergeError(f"extracted netlist {path}: .subckt {subcircuit.cell} holds no MOS finger")

    # GROUPS
    groups = {}
    first = {}  # line index of each group's first finger: the group's fingers
    for index, finger in fingers:
        group = groups.setdefault(group_key(finger), [])
        if not group:
            first[index] = group
        group.append(finger)

    # LINES
    finger_lines = {index for index, _ in fingers}
    lines = [f"* {subcircuit.cell}: written by gemsize merge-fingers from {path}, one line for the fingers of each "
             "device"]
    for index, line in enumerate(subcircuit.lines):
        if index in first:
            lines.append(merged_line(first[index]))
        elif index not in finger_lines:
            lines.extend(line.raw)
    capacitors = [element.value for element in subcircuit.elements if element.kind == "capacitor"]
    return "\n".join(lines) + "\n", Summary(len(fingers), len(groups), len(capacitors), sum(capacitors))


def merge_fingers(extracted, out, kit):
    extracted, out = Path(extracted), Path(out)
    if out.resolve() == extracted.resolve():
        raise MergeError(f"--out {out} is the extracted netlist itself")
    text, summary = merge_text(extracted, kit)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return summary


def command_merge_fingers(args):
    summary = merge_fingers(Path(args.extracted), Path(args.out), load_kit(args.kit))
    print(f"gemsize merge-fingers: {summary}, wrote {args.out}")
    return 0
