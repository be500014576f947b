import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .corner_tables import load_corner_tables
from .kit import load_kit
from .netlist import write_vga_netlist
from .predict import Block, predict_corner
from .sizing import read_targets
from .sizing_file import read_sizing
from .spice import cores, run_deck

BENCHES = {"ac": ("ac_code31.raw", "ac_code0.raw"), "noise": ("noise.raw", "noise_op.txt"), "p1db": ("p1db_0.raw",)}
PENDING_PREFIX = "gemsize:agree:"


class Figure(NamedTuple):
    row: str
    name: str
    unit: str
    scale: float             # from the prediction's SI value to the printed unit
    tolerance: float | None  # on the linear ratio; None where only printed
    listable: bool           # a miss may stand in signoff/pending as gemsize:agree:ROW:CORNER


# Compression is held within 10 %, which is 0.8 dB of output level against the 10 dB between the
# op1db row and the 1 Vppd that the schematic reaches at ss_hot. Its misses may be listed because
# the table faults are caught through gain and bandwidth, and a listed miss must not print their
# `agree: miss`.
FIGURES = (
    Figure("gain_max", "gain", "V/V", 1.0, 0.15, False),
    Figure("bandwidth", "bandwidth", "GHz", 1e-9, 0.20, False),
    Figure("supply_current", "current", "mA", 1e3, None, False),
    Figure("noise", "noise", "nV/rtHz", 1e9, None, False),
    Figure("op1db", "compression", "mVppd", 1e3, 0.10, True),
)

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", re.IGNORECASE)


@dataclass
class Agreement:
    misses: list = field(default_factory=list)      # (row, corner) of rows that fail the run
    listed: list = field(default_factory=list)      # (row, corner) of misses listed in the pending file
    unlisted: list = field(default_factory=list)    # (row, corner) of listable misses the pending file lacks
    stale: list = field(default_factory=list)       # pending rows under which nothing misses

    @property
    def status(self):
        return 1 if self.misses or self.unlisted or self.stale else 0


class AgreeError(RuntimeError):
    pass


# BLOCK OF THE SIZING

def block_of(design, spec):
    """Return the Block of a sizing, with no wiring or coupling, because the written netlist has none."""
    pair = {design.unit[name] for name in ("MA1", "MA2", "MB1", "MB2")}
    switch = {design.unit[name] for name in ("MSA", "MSB")}
    if len(pair) != 1 or len(switch) != 1:
        raise AgreeError("the sizing's four pair devices or two switches differ, and the predictions take one size each")
    return Block(
        pair=pair.pop(),
        switch=switch.pop(),
        tail=design.unit["MT"],
        ref=design.mref,
        inverter_n=design.inverter["MN"],
        inverter_p=design.inverter["MP"],
        load_w_um=design.load.w_um,
        load_l_um=design.load.l_um,
        vincm_v=design.vincm_v,
        iref_a=design.iref_a,
        cload_f=spec.cload_f,
        wiring_f=0.0,
        coupling_f=0.0,
    )


# DECKS

def bench_deck(kit, corner, bench_text, netlist, cload_f, interface, seed=None):
    """Return a bench deck with the corner's models, supply, temperature and load, the written netlist,
    and the sizing's VINCM and IREF in place of the bench's own. With a seed, the kit's mismatch
    models are loaded and the deck is that mismatch sample."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise AgreeError("a bench deck must begin with its title line")
    for name, value in interface.items():
        found = [index for index, line in enumerate(lines)
                 if PARAMETER.match(line) and PARAMETER.match(line)[1].lower() == name]
        if len(found) != 1:
            raise AgreeError(f"the bench sets .param {name} {len(found)} times, and agree replaces exactly one")
        lines[found[0]] = f".param {name}={value:.6g}"
    header = [
        lines[0],
        *([f".option seed={seed}"] if seed is not None else []),
        *kit.corner_header(corner, mismatch=seed is not None),
        f".param vdd={corner.vdd_v:g}",
        f".param cload={cload_f:.6g}",
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join(header + lines[1:]) + "\n"


def simulate(kit, corner, bench, bench_path, netlist, cload_f, interface, runs):
    from .post import figures

    folder = Path(runs) / corner.name / bench
    deck = bench_deck(kit, corner, Path(bench_path).read_text(), netlist, cload_f, interface)
    run_deck(kit, deck, folder, "run", outputs=BENCHES[bench])
    return dict(figures(bench, folder))


# COMPARISON

def compare(predicted, simulated):
    """Return one line per figure: predicted and simulated in the printed unit, the error and its verdict."""
    lines = []
    for figure in FIGURES:
        name = figure.name
        if not (math.isfinite(predicted[name]) and math.isfinite(simulated[name]) and simulated[name] > 0):
            raise AgreeError(f"{name}: predicted {predicted[name]!r} against simulated {simulated[name]!r}")
        error = predicted[name] / simulated[name] - 1
        if figure.tolerance is None:
            verdict = "printed"
        else:
            verdict = "ok" if abs(error) <= figure.tolerance else "miss"
        lines.append({"row": figure.row, "figure": name, "unit": figure.unit, "predicted": predicted[name],
                      "simulated": simulated[name], "error": error, "tolerance": figure.tolerance,
                      "listable": figure.listable, "verdict": verdict})
    return lines


def predicted_figures(prediction):
    scales = {figure.name: figure.scale for figure in FIGURES}
    values = {"gain": prediction["gain"], "bandwidth": prediction["bw_hz"], "current": prediction["supply_a"],
              "noise": prediction["noise_v"], "compression": prediction["op1db_v"]}
    return {name: value * scales[name] for name, value in values.items()}


def simulated_figures(ac, noise, p1db):
    for name, found in (("gain_max_db", ac), ("bw_ghz", ac), ("vn_in_nv", noise), ("idd_ma", noise),
                        ("op1db_mvppd", p1db)):
        if name not in found:
            raise AgreeError(f"the post script gave no {name}")
    return {"gain": 10 ** (ac["gain_max_db"] / 20), "bandwidth": ac["bw_ghz"], "current": noise["idd_ma"],
            "noise": noise["vn_in_nv"], "compression": p1db["op1db_mvppd"]}


def read_pending(path):
    """Return the ROW:CORNER items that the pending file lists under gemsize:agree:."""
    path = Path(path)
    if not path.is_file():
        raise AgreeError(f"pending file {path} not found")
    listable = {figure.row for figure in FIGURES if figure.listable}
    listed = set()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or not words[0].startswith(PENDING_PREFIX):
            continue
        row, _, corner = words[0][len(PENDING_PREFIX):].partition(":")
        if row not in listable or not corner:
            raise AgreeError(f"{path} line {number}: row {words[0]} names no ROW:CORNER with ROW one of "
                             f"{', '.join(sorted(listable))}")
        listed.add((row, corner))
    return listed


def judge(results, listed):
    """Sort the misses of every corner into those that fail the run, listed ones, unlisted ones and stale rows."""
    agreement = Agreement()
    missed = set()
    for corner, rows in results.items():
        for row in rows:
            if row["verdict"] != "miss":
                continue
            key = (row["row"], corner)
            missed.add(key)
            if not row["listable"]:
                agreement.misses.append(key)
            elif key in listed:
                agreement.listed.append(key)
            else:
                agreement.unlisted.append(key)
    agreement.stale = sorted(f"{PENDING_PREFIX}{row}:{corner}" for row, corner in listed - missed)
    return agreement


def table(results):
    lines = [f"{'corner':<9}{'figure':<12}{'unit':<9}{'predicted':>11}{'simulated':>11}{'error':>9}{'limit':>8}  verdict"]
    for corner, rows in results.items():
        for row in rows:
            limit = f"{row['tolerance']:.0%}" if row["tolerance"] is not None else "-"
            lines.append(f"{corner:<9}{row['figure']:<12}{row['unit']:<9}{row['predicted']:>11.4g}"
                         f"{row['simulated']:>11.4g}{row['error']:>+9.1%}{limit:>8}  {row['verdict']}")
    return "\n".join(lines)


# RUN

def agree(spec, sizing, tables, benches, runs, pending, jobs=None, report=print):
    """Predict and simulate the sized block at every binding corner, and return the Agreement."""
    listed = read_pending(pending)
    design = read_sizing(sizing)
    if Path(design.spec).resolve() != Path(spec.path).resolve():
        raise AgreeError(f"sizing file {sizing} was made from {design.spec}, not from {spec.path}")
    kit = load_kit(spec.kit)
    targets = read_targets(spec)
    block = block_of(design, spec)

    predictions = {}
    for corner_tables in load_corner_tables(spec, tables):
        predictions[corner_tables.corner.name] = predict_corner(block, corner_tables, targets.op1db_v)

    runs = Path(runs)
    netlist = runs / "vga.spice"
    write_vga_netlist(design, netlist, design.spec)

    interface = {"vincm": design.vincm_v, "iref": design.iref_a}
    work = [(corner, bench) for corner in spec.binding_corners for bench in BENCHES]
    workers = max(1, min(len(work), jobs or cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(corner.name, bench): pool.submit(simulate, kit, corner, bench, Path(benches) / f"{bench}.sp",
                                                     netlist, spec.cload_f, interface, runs)
                   for corner, bench in work}
        simulated = {key: future.result() for key, future in futures.items()}

    results = {}
    for corner in spec.binding_corners:
        figures = simulated_figures(*(simulated[(corner.name, bench)] for bench in ("ac", "noise", "p1db")))
        results[corner.name] = compare(predicted_figures(predictions[corner.name]), figures)
    report(f"predictions of {sizing} from {tables} against ngspice on {netlist}, with no wiring or coupling "
           "capacitance in either")
    report(table(results))
    return judge(results, listed)
