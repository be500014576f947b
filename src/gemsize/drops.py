from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench_runs import judge
from .extracted import ExtractedError, read_subcircuit
from .kit import load_kit
from .spice import SpiceError
from .table_files import open_raw

CELL = "vga"
INSTANCE = "xdut"  # the block's instance in benches/rails.sp
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "iref", "b0", "b1", "b2", "b3", "b4")
GROUND_PORT = "vss"  # on ground 0 in benches/rails.sp
SUPPLY_PORT = "vdd"
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
REFERENCE = "iref"
TAILS = tuple(f"t{bit}" for bit in range(5))
LOAD_MODEL = "rppd"
GROUND = "0"

# Magic ties every floating piece of a net to ground through 1e15 ohm. Such ties carry no current,
# so resistors from this value up are left out of every network.
OPEN_OHM = 1e12

ITEMS = ("vss", "vdd", "outp", "outn", "tail", "mirror", "source_lead")
PENDING_PREFIX = "gemsize:drops:"


class DropsError(ValueError):
    pass


def net_of(node):
    """Return the net of a node of Magic's resistive netlist, the text before the first '__', in lower case."""
    return node.split("__", 1)[0].lower()


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str   # node, lower case
    source: str  # node, lower case
    where: str


@dataclass(frozen=True)
class Network:
    path: Path
    nodes: frozenset      # every node of the netlist, lower case
    instances: frozenset  # every device name, lower case
    resistors: tuple      # (node, node, ohm), lower case, under OPEN_OHM
    pairs: dict           # input: pair fingers gated by it
    mirror: tuple         # MREF fingers
    tails: tuple          # tail fingers
    loads: dict           # output: rppd terminals on it

    def common_sources(self):
        """Return {net: (sources of INP devices, sources of INN devices)} of the pairs' common sources."""
        found = {}
        for index, side in enumerate(INPUTS):
            for finger in self.pairs[side]:
                found.setdefault(net_of(finger.source), (set(), set()))[index].add(finger)
        sources = {}
        for net, (positive, negative) in sorted(found.items()):
            if not positive or not negative:
                fingers = sorted(finger.name for finger in positive | negative)
                alone = INPUTS[0] if positive else INPUTS[1]
                raise DropsError(f"extracted netlist {self.path}: pair source net {net} holds only devices gated "
                                 f"by {alone.upper()} ({', '.join(fingers[:4])}), and a common source joins both")
            sources[net] = (frozenset(finger.source for finger in positive),
                            frozenset(finger.source for finger in negative))
        return sources


# EXTRACTED NETLIST

def mos_finger(element, gate, drain_nets):
    """Return the finger of a MOS line with its drain on one of drain_nets and its source on the other side,
    whichever way round Magic wrote them."""
    drain, _, source, _ = (node.lower() for node in element.nodes)
    ends = [node for node in (drain, source) if net_of(node) in drain_nets]
    if len(ends) != 1:
        raise DropsError(f"{element.where}: {element.name}, gated by {gate.upper()}, has {len(ends)} terminals on "
                         f"{' or '.join(net.upper() for net in drain_nets)}, where it must have one")
    return Finger(element.name, ends[0], source if ends[0] == drain else drain, element.where)


def read_network(path, kit):
    """Read Magic's resistive netlist of cell vga: its resistors, the pair, MREF and tail fingers, and the
    load terminals on each output."""
    path = Path(path)
    try:
        subcircuit = read_subcircuit(path, kit, CELL)
    except ExtractedError as error:
        raise DropsError(str(error)) from None
    ports = tuple(port.lower() for port in subcircuit.ports)
    if ports != PORTS:
        raise DropsError(f"extracted netlist {path}: .subckt {CELL} has ports {' '.join(subcircuit.ports)}, and "
                         f"benches/rails.sp connects {' '.join(port.upper() for port in PORTS)}")

    nodes, instances, resistors = set(PORTS), set(), []
    pairs = {side: [] for side in INPUTS}
    mirror, tails = [], []
    loads = {output: [] for output in OUTPUTS}
    for element in subcircuit.elements:
        nodes |= {node.lower() for node in element.nodes}

        # RESISTORS
        if element.kind == "resistor":
            if element.value >= OPEN_OHM:
                continue
            first, second = (node.lower() for node in element.nodes)
            if net_of(first) != net_of(second):
                raise DropsError(f"{element.where}: resistor {element.name} of {element.value:g} ohm joins nets "
                                 f"{net_of(first)} and {net_of(second)}")
            resistors.append((first, second, element.value))
            continue
        if element.kind != "device":
            continue
        instances.add(element.name.lower())

        # LOADS
        if element.model.lower() == LOAD_MODEL:
            ends = [node.lower() for node in element.nodes[:2] if net_of(node) in OUTPUTS]
            if len(ends) > 1:
                raise DropsError(f"{element.where}: {element.name} has both ends on the outputs")
            for end in ends:
                loads[net_of(end)].append(end)
            continue
        if not element.is_mos:
            continue

        # PAIRS, MREF AND TAILS
        gate = net_of(element.nodes[1])
        if gate in INPUTS:
            pairs[gate].append(mos_finger(element, gate, OUTPUTS))
        elif gate == REFERENCE:
            drain, _, source, _ = (net_of(node) for node in element.nodes)
            if REFERENCE in (drain, source):
                finger = mos_finger(element, gate, (REFERENCE,))
                mirror.append(finger)
            else:
                finger = mos_finger(element, gate, TAILS)
                tails.append(finger)
            if net_of(finger.source) != GROUND_PORT:
                raise DropsError(f"{element.where}: {element.name}, gated by IREF, has its source on net "
                                 f"{net_of(finger.source)}, where MREF and the tails have theirs on VSS")

    # EVERY PART FOUND
    missing = [f"pair finger with its drain on {output.upper()}" for output in OUTPUTS
               if not any(net_of(finger.drain) == output for side in INPUTS for finger in pairs[side])]
    missing += [f"load on {output.upper()}" for output in OUTPUTS if not loads[output]]
    missing += ["MREF finger (gate and drain on IREF)"] if not mirror else []
    missing += [f"tail finger on {tail}" for tail in TAILS
                if not any(net_of(finger.drain) == tail for finger in tails)]
    if missing:
        raise DropsError(f"extracted netlist {path} has no {', no '.join(missing)}")

    network = Network(path, frozenset(nodes), frozenset(instances), tuple(resistors),
                      {side: tuple(fingers) for side, fingers in pairs.items()}, tuple(mirror), tuple(tails),
                      {output: tuple(sorted(set(ends))) for output, ends in loads.items()})

    # A capacitance-only netlist reads no drop anywhere, so a net that an item reads must carry resistors.
    counted = {}
    for first, _, _ in resistors:
        counted[net_of(first)] = counted.get(net_of(first), 0) + 1
    read = (GROUND_PORT, SUPPLY_PORT) + OUTPUTS + TAILS + tuple(network.common_sources())
    bare = [net for net in read if net not in counted]
    if bare:
        tie = f"{OPEN_OHM:.0e}".replace("e+", "e")
        more = f" and {len(bare) - 12} more" if len(bare) > 12 else ""
        raise DropsError(f"extracted netlist {path} has no resistor under {tie} ohm on net(s) "
                         f"{', '.join(bare[:12])}{more}, so it is no resistive extraction of them")
    return network


# SOURCE LEADS

def effective_resistance(resistors, first, second, what):
    """Return the resistance between two sets of nodes, the nodes of each set joined into one, through the
    resistors (node, node, ohm)."""
    if first & second:
        return 0.0
    index = {node: 0 for node in first} | {node: 1 for node in second}
    others = sorted({node for a, b, _ in resistors for node in (a, b)} - set(index))
    index |= {node: number for number, node in enumerate(others, start=2)}

    # REACHED FROM THE FIRST SET
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(index[a], set()).add(index[b])
        neighbours.setdefault(index[b], set()).add(index[a])
    reached, front = {0}, [0]
    while front:
        for other in neighbours.get(front.pop(), ()):
            if other not in reached:
                reached.add(other)
                front.append(other)
    if 1 not in reached:
        raise DropsError(f"{what}: the INP and INN sources are not joined through resistors")

    # LAPLACIAN WITH THE SECOND SET GROUNDED
    row = {node: number for number, node in enumerate(sorted(reached))}
    laplacian = np.zeros((len(row), len(row)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        if i == j or i not in reached:
            continue
        i, j = row[i], row[j]
        laplacian[i, i] += 1 / ohm
        laplacian[j, j] += 1 / ohm
        laplacian[i, j] -= 1 / ohm
        laplacian[j, i] -= 1 / ohm
    reduced = np.delete(np.delete(laplacian, row[1], axis=0), row[1], axis=1)
    current = np.zeros(len(row) - 1)
    current[row[0]] = 1.0  # the first set is row 0, ahead of the grounded row 1
    return float(np.linalg.solve(reduced, current)[row[0]])


def source_leads(network):
    """Return {common-source net: half the resistance between its INP sources and its INN sources}, ohm."""
    by_net = {}
    for first, second, ohm in network.resistors:
        by_net.setdefault(net_of(first), []).append((first, second, ohm))
    return {net: effective_resistance(by_net[net], positive, negative,
                                      f"extracted netlist {network.path}: common source {net}") / 2
            for net, (positive, negative) in network.common_sources().items()}


# OPERATING POINT

def read_operating_point(path, network):
    """Return {netlist node: voltage} from an ngspice raw file of one operating point of benches/rails.sp,
    with the VSS pin at 0 V."""
    path = Path(path)
    if not path.is_file():
        raise DropsError(f"operating point {path} not found (benches/rails.sp writes rails.raw)")
    try:
        raw = open_raw(path)
        plot = str(raw.get_raw_property("Plotname")).strip()
        names = raw.get_trace_names()
        waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except (SpiceError, KeyError, ValueError, IndexError) as error:
        raise DropsError(f"cannot read raw file {path}: {error}") from None
    if not waves:
        raise DropsError(f"raw file {path} holds no vectors")
    if plot.lower() != "operating point":
        raise DropsError(f"raw file {path} holds a plot '{plot}', and the drops are read from an operating point")

    top, inside = {}, {}
    prefix = f"{INSTANCE}."
    for name, wave in waves.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        if wave.size != 1 or np.iscomplexobj(wave) or not np.isfinite(wave[0]):
            raise DropsError(f"raw file {path}: {name} holds {wave.size} point(s), {wave[:1]}, where an operating "
                             "point holds one real value")
        node = name[2:-1]
        if node.startswith(prefix):
            inside[node[len(prefix):]] = float(wave[0])
        else:
            top[node] = float(wave[0])

    # PORTS
    if GROUND_PORT in top:
        raise DropsError(f"raw file {path} holds v({GROUND_PORT}), and benches/rails.sp puts VSS on ground 0")
    voltages = {GROUND: 0.0, GROUND_PORT: 0.0}
    for port in PORTS:
        if port != GROUND_PORT:
            if port not in top:
                raise DropsError(f"raw file {path} holds no v({port}), the block's port {port.upper()}")
            voltages[port] = top[port]

    # NODES INSIDE THE BLOCK
    for node, value in sorted(inside.items()):
        if "." in node and node.split(".", 1)[0] in network.instances:
            continue  # a device's own inner node
        if node not in network.nodes or node in PORTS:
            raise DropsError(f"raw file {path} holds v({prefix}{node}), which is no inner node of "
                             f"{network.path}")
        voltages[node] = value
    absent = sorted(network.nodes - set(voltages))
    if absent:
        raise DropsError(f"raw file {path} holds no voltage of {len(absent)} node(s) of {network.path}, "
                         f"{', '.join(absent[:3])} first")
    return voltages


# ITEMS

@dataclass(frozen=True)
class Figure:
    item: str
    value: float  # V, or ohm for source_lead
    where: str

    @property
    def unit(self):
        return "ohm" if self.item == "source_lead" else "mV"

    @property
    def shown(self):
        return self.value if self.item == "source_lead" else 1e3 * self.value


def worst(candidates):
    """Return the (value, where) of greatest value, the first of them on a tie."""
    best = None
    for value, where in candidates:
        if best is None or value > best[0]:
            best = (value, where)
    return best


def measure(network, voltages):
    """Return the Figure of every item from the netlist and the node voltages of one operating point."""
    by_net = {}
    for node in sorted(network.nodes):
        by_net.setdefault(net_of(node), []).append(node)
    figures = {}

    # RAILS
    value, node = worst((voltages[node] - voltages[GROUND_PORT], node) for node in by_net[GROUND_PORT])
    figures["vss"] = Figure("vss", value, node)
    value, node = worst((voltages[SUPPLY_PORT] - voltages[node], node) for node in by_net[SUPPLY_PORT])
    figures["vdd"] = Figure("vdd", value, node)

    # OUTPUTS
    for output in OUTPUTS:
        drains = sorted({finger.drain for side in INPUTS for finger in network.pairs[side]
                         if net_of(finger.drain) == output})
        value, where = worst((voltages[load] - voltages[drain], f"{load} to {drain}")
                             for load in network.loads[output] for drain in drains)
        figures[output] = Figure(output, value, where)

    # TAILS
    spreads = []
    for tail in TAILS:
        values = [voltages[node] for node in by_net[tail]]
        spreads.append((max(values) - min(values), tail))
    figures["tail"] = Figure("tail", *worst(spreads))

    # MIRROR
    reference = np.mean([voltages[finger.source] for finger in network.mirror])
    tails = np.mean([voltages[finger.source] for finger in network.tails])
    figures["mirror"] = Figure("mirror", float(reference - tails),
                               f"{len(network.mirror)} MREF against {len(network.tails)} tail fingers")

    # SOURCE LEADS
    value, net = worst((ohm, net) for net, ohm in source_leads(network).items())
    figures["source_lead"] = Figure("source_lead", value, net)
    return figures


def budgets(drops):
    return {"vss": drops.vss_v, "vdd": drops.vdd_v, "outp": drops.output_v, "outn": drops.output_v,
            "tail": drops.tail_v, "mirror": drops.mirror_v, "source_lead": drops.source_lead_ohm}


def misses(figures, limits):
    """Return the items whose figure exceeds its budget, the mirror by its magnitude."""
    return [item for item in ITEMS
            if (abs(figures[item].value) if item == "mirror" else figures[item].value) > limits[item]]


def table(figures, limits, missed):
    lines = [f"{'item':<13}{'figure':>10}{'budget':>9}  {'unit':<5}{'verdict':<9}where"]
    for item in ITEMS:
        figure = figures[item]
        scale = 1.0 if figure.unit == "ohm" else 1e3
        shown = f"{figure.shown:+.3f}" if item == "mirror" else f"{figure.shown:.3f}"
        lines.append(f"{item:<13}{shown:>10}{limits[item] * scale:>9.3f}  {figure.unit:<5}"
                     f"{'miss' if item in missed else 'ok':<9}{figure.where}")
    return "\n".join(lines)


# PENDING ROWS

def read_pending(path, corners):
    """Return the (ITEM, CORNER) pairs that the pending file lists under gemsize:drops:."""
    path = Path(path)
    if not path.is_file():
        raise DropsError(f"pending file {path} not found")
    listed = set()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or not words[0].startswith(PENDING_PREFIX):
            continue
        item, _, corner = words[0][len(PENDING_PREFIX):].partition(":")
        if item not in ITEMS or corner not in corners:
            raise DropsError(f"{path} line {number}: row {words[0]} names no ITEM:CORNER with ITEM one of "
                             f"{', '.join(ITEMS)} and CORNER one of {', '.join(corners)}")
        listed.add((item, corner))
    return listed


# RUN

def drops(spec, netlist, operating_point, corner, pending=None, report=print):
    """Measure the rail drops of a resistive netlist at one operating point, print their table and return
    the Verdict against the spec's [drops] budget and the pending rows, rows of other corners unjudged."""
    limits = budgets(spec.drop_budget())
    corner = spec.corner(corner)
    listed = read_pending(pending, [entry.name for entry in spec.corners]) if pending is not None else set()

    network = read_network(netlist, load_kit(spec.kit))
    voltages = read_operating_point(operating_point, network)
    figures = measure(network, voltages)
    missed = misses(figures, limits)

    report(f"rail drops of {netlist} at {corner.name}, operating point {operating_point}")
    report(table(figures, limits, missed))
    return judge([(item, corner.name, "") for item in missed], listed, [corner], PENDING_PREFIX)
