import json
import math
import re
from pathlib import Path

from .sizing_file import CELL_WEIGHTS, UNIT_CELL, UNIT_DEVICES, UNIT_PORTS, SizesError, number, read_sizes
from .spec import SPICE_SCALE

VGA_CELL = "vga"
SLICE_CELL = "vga_slice"
TAIL_NET = UNIT_DEVICES["MT"][0]
SLICE_PORTS = UNIT_PORTS + (TAIL_NET,)
VGA_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF") + tuple(f"B{bit}" for bit in range(len(CELL_WEIGHTS)))

# The units' VBN pins sit on the IREF port itself, because SPICE cannot give one net two names
# without an element between them, and an ideal element must not stand in the block.
BIAS_NET = "IREF"

BENCH_PARAMETERS = ("mt_w", "mt_l", "mt_ng", "iunit", "vincm")
BENCH_TOLERANCE = 1e-4  # relative, so a bench value written to five digits still matches

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class BenchError(ValueError):
    pass


def format_um(value_um):
    return f"{value_um:.6g}u"


def multiplier(size):
    return f" m={size.m}" if size.m != 1 else ""


def mos_line(name, nets, size):
    drain, gate, source, bulk = nets
    return (f"{name} {drain} {gate} {source} {bulk} {size.model} "
            f"w={format_um(size.w_um)} l={format_um(size.l_um)} ng={size.ng}{multiplier(size)}")


def unit_subckt(sizes, cell=UNIT_CELL, ports=UNIT_PORTS):
    """Return the unit's devices as a SPICE subcircuit named cell, with the given ports."""
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, nets in UNIT_DEVICES.items():
        lines.append(mos_line(f"X{name}", nets, sizes[name]))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def slice_subckt(sizes):
    """Return vga_slice: the unit with its tail node as a last port, so that the block can join each bit's tails."""
    return unit_subckt(sizes, SLICE_CELL, SLICE_PORTS)


def write_unit_netlist(sizes, path, source=""):
    header = f"* {UNIT_CELL}: written by gemsize from {source}\n" if source else f"* {UNIT_CELL}: written by gemsize\n"
    text = header + unit_subckt(sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def vga_subckt(design):
    """Return the vga subcircuit as SPICE text, with every device a kit subcircuit."""
    lines = [f".subckt {VGA_CELL} {' '.join(VGA_PORTS)}"]

    lines.append("* REFERENCE MIRROR on the IREF port, which is the units' VBN net")
    lines.append(mos_line("xmref", (BIAS_NET, BIAS_NET, "VSS", "VSS"), design.mref))

    lines.append("* BIT INVERTERS")
    for bit in range(len(CELL_WEIGHTS)):
        lines.append(mos_line(f"xmp{bit}", (f"BN{bit}", f"B{bit}", "VDD", "VDD"), design.inverter["MP"]))
        lines.append(mos_line(f"xmn{bit}", (f"BN{bit}", f"B{bit}", "VSS", "VSS"), design.inverter["MN"]))

    lines.append("* LOADS")
    load = design.load
    for suffix, output in (("p", "OUTP"), ("n", "OUTN")):
        lines.append(f"xrl{suffix} VDD {output} VSS {load.model} "
                     f"w={format_um(load.w_um)} l={format_um(load.l_um)} b={load.b}{multiplier(load)}")

    # The block's layout puts every tail of a bit in one common-centroid array with one drain net, so
    # the slices of a bit share the tail net T<bit> here too.
    lines.append("* CELLS")
    for bit, weight in enumerate(design.cells):
        for index in range(weight):
            nets = ("OUTP", "OUTN", "INP", "INN", f"B{bit}", f"BN{bit}", BIAS_NET, "VSS", f"{TAIL_NET}{bit}")
            lines.append(f"xc{bit}_u{index} {' '.join(nets)} {SLICE_CELL}")

    lines.append(f".ends {VGA_CELL}")
    return "\n".join(lines) + "\n"


def vga_netlist(design, source):
    """Return the block's netlist: a header line, vga_slice and vga."""
    return f"* {VGA_CELL}: written by gemsize from {source}\n" + slice_subckt(design.unit) + "\n" + vga_subckt(design)


def write_vga_netlist(design, path, source):
    path = Path(path)
    text = vga_netlist(design, source)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


# UNIT BENCH AGAINST THE SIZING

def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    scale = SPICE_SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def bench_parameters(bench_path):
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise BenchError(f"bench {bench_path} not found")
    values = {}
    for line in bench_path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, text in PARAMETER.findall(line[len(".param"):]):
            if name not in BENCH_PARAMETERS:
                continue
            if name in values:
                raise BenchError(f"bench {bench_path} sets .param {name} twice")
            value = spice_number(text)
            if value is None:
                raise BenchError(f"bench {bench_path}: .param {name} = {text} is no plain number")
            values[name] = value
    missing = [name for name in BENCH_PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"bench {bench_path} has no .param {', '.join(missing)}")
    return values


def unit_current(sizing_path):
    data = json.loads(Path(sizing_path).read_text())
    corners = data.get("corners") if isinstance(data, dict) else None
    tt = corners.get("tt") if isinstance(corners, dict) else None
    if not isinstance(tt, dict) or "unit_current_a" not in tt:
        raise SizesError(f"sizing file {sizing_path} gives no corners.tt.unit_current_a")
    value = number(tt["unit_current_a"])
    if value is None or value <= 0:
        raise SizesError(f"sizing file {sizing_path}: corners.tt.unit_current_a {tt['unit_current_a']!r} "
                         "must be a positive number")
    return value


def input_common_mode(sizing_path):
    data = json.loads(Path(sizing_path).read_text())
    value = number(data.get("vincm_v")) if isinstance(data, dict) else None
    if value is None or value <= 0:
        raise SizesError(f"sizing file {sizing_path} gives no positive vincm_v")
    return value


def bench_mismatch(bench_path, sizing_path):
    """Return one line for every bench parameter or MREF connection that no longer copies MT and its current.

    An empty list means the bench matches. A missing or unreadable bench or sizing file raises.
    """
    values = bench_parameters(bench_path)
    mt = read_sizes(sizing_path)["MT"]
    expected = {"mt_w": mt.w_um * 1e-6, "mt_l": mt.l_um * 1e-6, "mt_ng": mt.ng, "iunit": unit_current(sizing_path),
                "vincm": input_common_mode(sizing_path)}

    misses = []
    for name in BENCH_PARAMETERS:
        if not math.isclose(values[name], expected[name], rel_tol=BENCH_TOLERANCE):
            misses.append(f"{bench_path}: .param {name} is {values[name]:.6g}, sizing file {sizing_path} gives "
                          f"{expected[name]:.6g}")

    lines = [line.split() for line in Path(bench_path).read_text().lower().splitlines()]
    mref = [words for words in lines if words and words[0] == "xmref"]
    copy = ["w={mt_w}", "l={mt_l}", "ng={mt_ng}"]
    if len(mref) != 1 or mref[0][-3:] != copy:
        misses.append(f"{bench_path}: XMREF is not one device ending in {' '.join(copy)}")
    if not any(words and words[0].startswith("i") and words[-1] == "{iunit}" for words in lines):
        misses.append(f"{bench_path}: no current source carries {{iunit}}")
    return misses
