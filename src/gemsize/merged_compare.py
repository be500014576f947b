from dataclasses import dataclass
from pathlib import Path

from .bench_runs import Job, distinct, judge, read_netlist, read_pending, run_jobs, run_setting, time_table
from .postlayout import INPUTS, OUTPUTS, card_parameters, corner_parameters, evaluate

PENDING_PREFIX = "gemsize:compare:"
WEN = 1e-6  # PSP's width normalisation (WEN in the model's macro definitions)
NETLISTS = ("merged", "fringe", "fingers")


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Tolerance:
    name: str       # figure of the rails deck or the ac bench
    bench: str
    against: str    # netlist whose figure is held to the per-finger one
    limit: float    # on the difference, or on the ratio less 1 where relative
    relative: bool
    unit: str
    scale: float    # from the difference to the printed unit


# A fifth of the margin that each figure protects. The bandwidth is taken on the merged netlist with the
# gate fringe put back, because the kit's fringe depends on how a device's fingers are written.
TOLERANCES = (
    Tolerance("idd_ma", "rails", "merged", 0.003, False, "uA", 1e3),
    Tolerance("gain_max_db", "ac", "merged", 0.01, False, "dB", 1.0),
    Tolerance("bw_ghz", "ac", "fringe", 0.005, True, "%", 100.0),
)
DIGITS = {"idd_ma": 5, "gain_max_db": 4, "bw_ghz": 4}
DIFFERENCE_DIGITS = {"uA": 2, "dB": 4, "%": 3}


# GATE FRINGE OF THE MODEL

@dataclass(frozen=True)
class GateFringe:
    model: str
    cfrw: str      # card text, farads for a 1 um wide channel
    names: dict    # corner parameters the text may use
    dwq_m: float

    def side_f(self, device):
        """Return the outer fringe capacitance between the gate and one side (drain or source) of a device."""
        cfrw = evaluate(self.cfrw, self.names | {"ng": float(device.ng)}, f"{self.model} cfrw")
        return device.m * device.ng * cfrw * (device.w_m / device.ng + self.dwq_m) / WEN


def gate_fringe(kit, corner, model):
    """Return the outer gate fringe of a MOS model at a corner, from the kit's model text.

    PSP puts CFR = CFRW Wcv / WEN on each side of every finger, with Wcv = W/NF + delWOD + dwq, and
    multiplies it by NF and mult. The lv cards set cfrw = '2e-16 / ng', so a 3.25 um finger carries
    0.648 fF on each side as an instance of its own and half of it as one finger of an ng = 2 instance.
    """
    card = card_parameters(kit, model)
    missing = sorted({"cfrw", "dwq", "wvaro", "swjunasym"} - set(card))
    if missing:
        raise CompareError(f"kit {kit.name}: the card of {model} gives no {', '.join(missing)}")
    names = corner_parameters(kit, corner)

    def value(key):
        return evaluate(card[key], names, f"{model} {key}")

    # With swjunasym 1 the drain side takes cfrdw, which the calculation does not read.
    if value("swjunasym") != 0:
        raise CompareError(f"kit {kit.name}: {model} has asymmetric fringes (swjunasym 1)")
    if value("wvaro") != 0:
        raise CompareError(f"kit {kit.name}: {model} has a width variation (wvaro), which the calculation leaves out")
    return GateFringe(model, card["cfrw"], names, value("dwq"))


@dataclass(frozen=True)
class Fringe:
    output: str
    input: str
    merged_instances: int
    finger_instances: int
    merged_f: float
    fingers_f: float

    @property
    def added_f(self):
        return self.fingers_f - self.merged_f


def between(extracted, output, gate, kit, corner, models):
    """Return the instances with the gate on a net and a side on output, their fingers and their fringe there."""
    instances, fingers, total_f = 0, 0, 0.0
    for device in extracted.mos:
        sides = (device.drain == output.lower()) + (device.source == output.lower())
        if device.gate != gate.lower() or not sides:
            continue
        key = (corner.name, device.model.lower())
        if key not in models:
            models[key] = gate_fringe(kit, corner, device.model.lower())
        instances += 1
        fingers += round(device.m * device.ng)
        total_f += sides * models[key].side_f(device)
    return instances, fingers, total_f


def fringes(merged, fingers, kit, corner):
    """Return the gate fringe that the per-finger netlist carries and the merged one lacks, for each output
    and input."""
    models = {}
    found = []
    for output in OUTPUTS:
        for gate in INPUTS:
            merged_instances, merged_fingers, merged_f = between(merged, output, gate, kit, corner, models)
            finger_instances, finger_count, fingers_f = between(fingers, output, gate, kit, corner, models)
            if merged_fingers != finger_count:
                raise CompareError(f"{merged_fingers} fingers from {output} to {gate} in the merged netlist against "
                                   f"{finger_count} in the per-finger one, so they are not of one layout")
            fringe = Fringe(output, gate, merged_instances, finger_instances, merged_f, fingers_f)
            if fringe.added_f <= 0:
                raise CompareError(f"the per-finger netlist carries {fringe.added_f * 1e15:.3f} fF more gate fringe "
                                   f"from {output} to {gate} than the merged one, where it must carry more")
            found.append(fringe)
    return found


def fringe_copy(merged, found, path):
    """Write the merged netlist with a capacitor of the added fringe on each output and input before .ends."""
    ports = {port.lower(): port for port in merged.subcircuit.ports}
    names = {element.name.lower() for element in merged.subcircuit.elements}
    capacitors = []
    for fringe in found:
        name = f"Cfringe_{fringe.output.lower()}_{fringe.input.lower()}"
        if name.lower() in names:
            raise CompareError(f"merged netlist {merged.subcircuit.path} has an element {name} already")
        capacitors.append(f"{name} {ports[fringe.output.lower()]} {ports[fringe.input.lower()]} "
                          f"{fringe.added_f:.6g}")
    lines = merged.subcircuit.lines
    end = next(index for index, line in enumerate(lines) if [word.lower() for word in line.text.split()[:1]] == [".ends"])
    text = ([raw for line in lines[:end] for raw in line.raw] + capacitors
            + [raw for line in lines[end:] for raw in line.raw])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


def fringe_table(found, corners):
    lines = ["MOS instances from each output to each input in the merged and per-finger netlists, and the gate "
             "fringe added to the merged netlist, the per-finger netlist's less the merged one's (fF)",
             f"{'from':<6}{'to':<6}{'merged':>8}{'fingers':>9}" + "".join(f"{corner.name:>10}" for corner in corners)]
    first = found[corners[0].name]
    for index, fringe in enumerate(first):
        lines.append(f"{fringe.output:<6}{fringe.input:<6}{fringe.merged_instances:>8}{fringe.finger_instances:>9}"
                     + "".join(f"{found[corner.name][index].added_f * 1e15:>10.3f}" for corner in corners))
    return "\n".join(lines)


# COMPARISON

def compare(values, tolerance):
    """Return the difference of one figure against the per-finger netlist, in the printed unit, and its verdict."""
    against, reference = values[tolerance.against], values["fingers"]
    if tolerance.relative:
        if reference <= 0:
            raise CompareError(f"{tolerance.name} {reference} on the per-finger netlist is not positive")
        difference = against / reference - 1
    else:
        difference = against - reference
    return difference * tolerance.scale, "ok" if abs(difference) <= tolerance.limit else "miss"


def comparison_table(runs, corners):
    lines = [f"{'corner':<10}{'figure':<13}{'merged':>10}{'merged+fringe':>15}{'fingers':>10}{'difference':>12}"
             f"{'tolerance':>11}  verdict"]
    rows = []
    for corner in corners:
        for tolerance in TOLERANCES:
            values = {netlist: runs[(netlist, corner.name, tolerance.bench)].figures[tolerance.name]
                      for netlist in NETLISTS if (netlist, corner.name, tolerance.bench) in runs}
            difference, verdict = compare(values, tolerance)
            rows.append((tolerance.name, corner.name, verdict))
            digits, unit = DIGITS[tolerance.name], tolerance.unit
            fringe = f"{values['fringe']:.{digits}f}" if "fringe" in values else "-"
            lines.append(f"{corner.name:<10}{tolerance.name:<13}{values['merged']:>10.{digits}f}{fringe:>15}"
                         f"{values['fingers']:>10.{digits}f}{difference:>+9.{DIFFERENCE_DIGITS[unit]}f} {unit:<2}"
                         f"{tolerance.limit * tolerance.scale:>8g} {unit:<2} {verdict}")
    return "\n".join(lines), rows


def jobs_of(corners, paths, copies, runs):
    """Return the runs, the per-finger ac runs first because they take longest, each netlist under its own folder."""
    order = [("fingers", "ac"), ("fringe", "ac"), ("merged", "ac"), ("fingers", "rails"), ("merged", "rails")]
    return [Job(netlist, corner, bench, copies[corner.name] if netlist == "fringe" else paths[netlist],
                Path(runs) / netlist / corner.name / bench)
            for netlist, bench in order for corner in corners]


# RUN

def compare_merged(spec, merged, fingers, sizing, benches, runs, pending, corners=None, jobs=None, report=print):
    """Run the rails and ac benches on the merged and per-finger netlists, and the ac bench on the merged one
    with the gate fringe put back, and hold each figure to the per-finger netlist's."""
    listed = read_pending(pending, PENDING_PREFIX, tuple(tolerance.name for tolerance in TOLERANCES))
    corners, design, kit = run_setting(spec, sizing, corners)
    distinct({"--merged": merged, "--fingers": fingers})
    paths = {"merged": Path(merged), "fingers": Path(fingers)}
    netlists = {name: read_netlist(path, kit, name) for name, path in paths.items()}

    found = {corner.name: fringes(netlists["merged"], netlists["fingers"], kit, corner) for corner in corners}
    copies = {corner.name: fringe_copy(netlists["merged"], found[corner.name],
                                       Path(runs) / "fringe" / f"vga_{corner.name}.spice") for corner in corners}
    report(fringe_table(found, corners))
    report("")

    interface = {"vincm": design.vincm_v, "iref": design.iref_a}
    results = run_jobs(kit, jobs_of(corners, paths, copies, runs), benches, spec.cload_f, interface, jobs)
    table, rows = comparison_table(results, corners)
    report(f"merged netlist {merged} against the per-finger netlist {fingers}, supply current of the rails deck at "
           "code 31, bandwidth with the gate fringe added to the merged netlist (merged+fringe)")
    report(table)
    report("")
    report(time_table(results, corners, [("merged", "rails"), ("merged", "ac"), ("fringe", "ac"),
                                         ("fingers", "rails"), ("fingers", "ac")]))
    missed = [(name, corner, "") for name, corner, verdict in rows if verdict == "miss"]
    return judge(missed, listed, corners, PENDING_PREFIX)
