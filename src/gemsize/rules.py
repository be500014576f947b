import json
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

MARKER_SCRIPT = Path(__file__).parent / "layout" / "rule_markers.py"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TIE_LAYERS = ("Activ", "pSD", "nSD.block", "NWell", "PWell.block")


class RulesError(ValueError):
    pass


@dataclass(frozen=True)
class Spacing:
    """Space of a metal beside a part wider than width_um, over a parallel run of more than run_um."""

    rule: str
    layer: str
    width_um: float
    space_um: float
    run_um: float

    @property
    def text(self):
        return (f"{self.layer} space beside a line wider than {self.width_um} um, "
                f"over a run of more than {self.run_um} um, is {self.space_um} um")

    def request(self):
        return {"rule": self.rule, "layer": self.layer, "width_um": self.width_um,
                "space_um": self.space_um, "run_um": self.run_um}


@dataclass(frozen=True)
class Reach:
    """Largest distance from any part of N+Activ in PWell to a pSD-PWell tie."""

    rule: str
    reach_um: float

    @property
    def text(self):
        return f"every part of N+Activ outside NWell within {self.reach_um} um of a substrate tie"

    def request(self):
        return {"rule": self.rule, "reach_um": self.reach_um}


def kit_rules(kit):
    """Return the wide-metal spacing rules of Metal1 to Metal5 and the latch-up tie rule, with the kit's values."""
    rules = []
    for level, metal in enumerate(METALS, start=1):
        prefix = "M1" if level == 1 else "Mn"
        for suffix in ("e", "f"):
            key = f"{prefix}_{suffix}"
            rules.append(Spacing(f"M{level}.{suffix}", metal, kit.rule(f"{key}_w"), kit.rule(key),
                                 kit.rule(f"{key}_cr")))
    rules.append(Reach("LU.b", kit.rule("LU_b")))
    return rules


def run_rules(kit, gds):
    """Run the rule markers on the single top cell of a GDS file in KLayout.

    Return the cell name and, for each rule of kit_rules in order, its marker places in um sorted by x then y.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise RulesError(f"no GDS file at {gds}")
    rules = kit_rules(kit)
    layers = {name: list(kit.layer(name)) for name in METALS + TIE_LAYERS}
    request = {"gds": str(gds.resolve()), "layers": layers,
               "spacings": [rule.request() for rule in rules if isinstance(rule, Spacing)],
               "reaches": [rule.request() for rule in rules if isinstance(rule, Reach)]}

    with tempfile.TemporaryDirectory(prefix="gemsize_rules_") as folder:
        request_path = Path(folder) / "request.json"
        out = Path(folder) / "markers.json"
        request_path.write_text(json.dumps(request, indent=1))
        command = ["klayout", "-b", "-r", str(MARKER_SCRIPT), "-rd", f"request={request_path}", "-rd", f"out={out}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise RulesError(f"klayout not found on PATH, so the rules of {gds} cannot be checked") from None
        if result.returncode != 0:
            tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
            raise RulesError(f"klayout rule run on {gds} failed (exit {result.returncode}): "
                             f"{' | '.join(tail) or 'no message'}")
        return read_markers(out, [rule.rule for rule in rules])


def read_markers(path, names):
    """Return the cell name and the marker places of each named rule from the output file of rule_markers.py."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"klayout wrote no rule markers at {path}")
    try:
        report = json.loads(path.read_text())
        cell, entries = report["cell"], report["markers"]
    except (ValueError, KeyError, TypeError) as error:
        raise RulesError(f"cannot read rule markers {path}: {type(error).__name__} {error}") from None
    if not isinstance(cell, str) or not cell or not isinstance(entries, dict):
        raise RulesError(f"rule markers {path} give no cell name and marker table")

    markers = {}
    for name in names:
        if name not in entries:
            raise RulesError(f"rule markers {path} give no rule {name}")
        entry = entries[name]
        try:
            count, places = entry["count"], [(float(x), float(y)) for x, y in entry["places"]]
        except (KeyError, TypeError, ValueError) as error:
            raise RulesError(f"rule markers {path}: unreadable entry {name}: {type(error).__name__} {error}") from None
        if type(count) is not int or count != len(places):
            raise RulesError(f"rule markers {path}: {name} counts {count!r} markers and places {len(places)}")
        markers[name] = places
    return cell, markers


def place_text(place):
    return "(" + ", ".join(f"{value:.12g}" for value in place) + ")"


def verdict_lines(cell, markers, rules, verbose=False):
    """Return the miss lines of one cell, its clean lines with verbose, and its clean line when nothing misses."""
    lines = []
    for rule in rules:
        places = markers[rule.rule]
        if places:
            shown = ", ".join(place_text(place) for place in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            lines.append(f"rules: miss {cell}/{rule.rule} {len(places)} at {shown}{more} ({rule.text})")
        elif verbose:
            lines.append(f"rules: clean {cell}/{rule.rule} ({rule.text})")
    if not any(markers[rule.rule] for rule in rules):
        lines.append(f"rules: {cell} clean ({', '.join(rule.rule for rule in rules)})")
    return lines
