import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .agree import bench_deck
from .kit import load_kit
from .post import figures
from .postlayout import PostlayoutError, read_extracted
from .sizing_file import read_sizing
from .spec import Corner
from .spice import cores, run_deck

OUTPUTS = {"rails": ("rails.raw",), "ac": ("ac_code31.raw", "ac_code0.raw")}
LOGS = ("run.log", "run.out")
IDD_LINE = re.compile(r"^\s*idd_ma\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# A resistor under this value is wiring. Magic ties floating nets to ground through 1e15 ohm in the
# capacitance-only netlists too, so those are not counted.
WIRE_OHMS = 1e6


class BenchRunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    netlist: str    # label of the netlist in the tables
    corner: Corner
    bench: str
    path: Path      # netlist file
    folder: Path    # run folder
    options: tuple = ()  # lines put after the deck's title, such as ".option klu"


@dataclass(frozen=True)
class Run:
    job: Job
    figures: dict
    seconds: float  # ngspice's own wall time


@dataclass
class Verdict:
    misses: list = field(default_factory=list)    # (name, corner, text) outside the limit and not listed
    listed: list = field(default_factory=list)    # (name, corner, text) outside the limit and listed
    stale: list = field(default_factory=list)     # pending rows under which nothing misses
    unjudged: list = field(default_factory=list)  # pending rows at a corner that was not run
    unrun: list = field(default_factory=list)     # pending rows of a figure whose bench was not run

    @property
    def status(self):
        return 1 if self.misses or self.stale else 0


# NETLISTS

def read_netlist(path, kit, what):
    """Read an extracted netlist of cell vga and refuse it unless it is of the kind named by what."""
    try:
        extracted = read_extracted(path, kit)
    except PostlayoutError as error:
        raise BenchRunError(str(error)) from None
    wires = [element for element in extracted.subcircuit.elements
             if element.kind == "resistor" and element.value < WIRE_OHMS]
    if what == "rc" and not wires:
        raise BenchRunError(f"netlist {path} holds no resistor under {WIRE_OHMS:g} ohm, so it is no resistive "
                            "extraction")
    if what != "rc" and wires:
        raise BenchRunError(f"{wires[0].where}: {wires[0].name} of {wires[0].value:g} ohm, where {path} must be "
                            "a capacitance-only netlist")
    if what == "merged" and not any(device.ng > 1 for device in extracted.mos):
        raise BenchRunError(f"netlist {path} holds no MOS of more than one finger, so its fingers are not merged")
    if what == "fingers":
        merged = next((device for device in extracted.mos if device.ng > 1), None)
        if merged is not None:
            raise BenchRunError(f"netlist {path}: {merged.name} has ng {merged.ng}, where Magic writes one "
                                "instance per finger")
    return extracted


def distinct(paths):
    """Refuse two arguments that name one file, such as the RC netlist given as the merged one too."""
    seen = {}
    for option, path in paths.items():
        key = Path(path).resolve()
        if key in seen:
            raise BenchRunError(f"{option} {path} is the file of {seen[key]} too")
        seen[key] = option


# RUNS

def rails_figures(folder):
    """Return idd_ma from the one line `idd_ma = VALUE` that the rails deck prints into the run's log."""
    found = []
    for name in LOGS:
        path = Path(folder) / name
        if path.is_file():
            found += [(name, match[1]) for match in map(IDD_LINE.match, path.read_text(errors="replace").splitlines())
                      if match]
    if len(found) != 1:
        raise BenchRunError(f"{folder}: {len(found)} lines `idd_ma = VALUE` in {' and '.join(LOGS)}, expected one")
    name, text = found[0]
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchRunError(f"{Path(folder) / name}: idd_ma {text!r} is not a number")
    return {"idd_ma": float(text)}


def run_job(kit, job, bench_text, cload_f, interface):
    deck = with_options(bench_deck(kit, job.corner, bench_text, job.path, cload_f, interface), job.options)
    start = time.monotonic()
    run_deck(kit, deck, job.folder, "run", outputs=OUTPUTS[job.bench])
    seconds = time.monotonic() - start
    values = rails_figures(job.folder) if job.bench == "rails" else dict(figures(job.bench, job.folder))
    return Run(job, values, seconds)


def with_options(deck, options):
    """Return the deck with the option lines after its title line."""
    title, _, rest = deck.partition("\n")
    return "\n".join([title, *options, rest]) if options else deck


def run_jobs(kit, jobs, benches, cload_f, interface, workers=None):
    """Run the jobs in order, one ngspice run and folder per worker, and return {(netlist, corner, bench): Run}."""
    if workers is not None and workers < 1:
        raise BenchRunError(f"--jobs {workers}: must be 1 or more")
    texts = {}
    for bench in sorted({job.bench for job in jobs}):
        path = Path(benches) / f"{bench}.sp"
        if not path.is_file():
            raise BenchRunError(f"bench {path} not found")
        texts[bench] = path.read_text()
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), workers or cores()))) as pool:
        futures = {(job.netlist, job.corner.name, job.bench): pool.submit(run_job, kit, job, texts[job.bench],
                                                                          cload_f, interface)
                   for job in jobs}
        return {key: future.result() for key, future in futures.items()}


def time_table(runs, corners, columns):
    """Return the wall time of every run, one line per corner and one column per (netlist, bench)."""
    lines = ["wall time of each ngspice run on one core (s)",
             f"{'corner':<10}" + "".join(f"{bench + ' ' + netlist:>16}" for netlist, bench in columns)]
    for corner in corners:
        lines.append(f"{corner.name:<10}" + "".join(f"{runs[(netlist, corner.name, bench)].seconds:>16.1f}"
                                                    for netlist, bench in columns))
    for netlist in dict.fromkeys(netlist for netlist, _ in columns):
        total = sum(run.seconds for key, run in runs.items() if key[0] == netlist)
        lines.append(f"runs on the {netlist} netlist: {total:.0f} s in all")
    return "\n".join(lines)


# SETTING

def run_setting(spec, sizing, corners=None):
    """Return the corners to run (the binding ones unless named), the sizing and the kit, refusing a sizing
    made from another spec file."""
    corners = tuple(spec.corner(name) for name in corners) if corners else spec.binding_corners
    design = read_sizing(sizing)
    if Path(design.spec).resolve() != Path(spec.path).resolve():
        raise BenchRunError(f"sizing file {sizing} was made from {design.spec}, not from {spec.path}")
    return corners, design, load_kit(spec.kit)


# PENDING ROWS

def read_pending(path, prefix, names):
    """Return the (NAME, CORNER) pairs that the pending file lists as prefix + NAME:CORNER."""
    path = Path(path)
    if not path.is_file():
        raise BenchRunError(f"pending file {path} not found")
    listed = set()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or not words[0].startswith(prefix):
            continue
        name, _, corner = words[0][len(prefix):].partition(":")
        if name not in names or not corner or ":" in corner:
            raise BenchRunError(f"{path} line {number}: row {words[0]} names no NAME:CORNER with NAME one of "
                                f"{', '.join(names)}")
        listed.add((name, corner))
    return listed


def judge(missed, listed, corners, prefix, judged=None):
    """Sort the misses, each (name, corner, text), into listed and unlisted ones, and find the stale rows.

    judged names the figures that were run, all of the listed ones unless given."""
    verdict = Verdict()
    for name, corner, text in missed:
        (verdict.listed if (name, corner) in listed else verdict.misses).append((name, corner, text))
    keys = {(name, corner) for name, corner, _ in missed}
    run = {corner.name for corner in corners}
    for name, corner in sorted(listed - keys):
        row = f"{prefix}{name}:{corner}"
        if judged is not None and name not in judged:
            verdict.unrun.append(row)
        else:
            (verdict.stale if corner in run else verdict.unjudged).append(row)
    return verdict


def verdict_lines(tool, verdict, pending):
    lines = [f"{tool}: pending row {row} not judged: its corner was not run" for row in verdict.unjudged]
    lines += [f"{tool}: pending row {row} not judged: its bench was not run" for row in verdict.unrun]
    lines += [" ".join(f"{tool}: listed {name} {corner} {text}".split()) + f", open in {pending}"
              for name, corner, text in verdict.listed]
    lines += [f"{tool}: stale pending row {row}: nothing misses there, remove it" for row in verdict.stale]
    lines += [" ".join(f"{tool}: miss {name} {corner} {text}".split()) for name, corner, text in verdict.misses]
    if verdict.status == 0:
        lines.append(f"{tool}: open" if verdict.listed else f"{tool}: pass")
    return lines
