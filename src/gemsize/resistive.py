from dataclasses import dataclass
from pathlib import Path

from .bench_runs import Job, distinct, judge, read_netlist, read_pending, run_jobs, run_setting, time_table

PENDING_PREFIX = "gemsize:rc:"
NETLISTS = ("merged", "rc")
BENCHES = ("rails", "ac")
# The sparse solver took 440 to over 1,900 s for one ac run on the RC netlist, varying with Magic's node
# order from one extraction to the next, because the operating point needs gmin stepping. KLU took 53 to
# 74 s and gave the same gain, bandwidth and current to 1e-9 at ss_hot and ff_cold (CI time, section
# Sign-off with wire resistance). The kit's .spiceinit warns that KLU fails some analyses, among them
# .noise, which is not run here.
RC_OPTIONS = (".option klu",)


class ResistiveError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str  # as the limits file names it
    bench: str   # bench of this command that gives the value
    name: str
    unit: str


# The supply current row reads the codes bench, which is not run on the RC netlist because it solves
# 32 operating points and 32 ac points. The rails deck gives the current at code 31 instead. On the
# merged netlist the codes bench gave the same current at every code (VGA block layout, section
# Merged fingers).
LIMITS = (
    Limit("gain_max", "ac.gain_max_db", "ac", "gain_max_db", "dB"),
    Limit("supply_current", "codes.idd_ma", "rails", "idd_ma", "mA"),
    Limit("bandwidth", "ac.bw_ghz", "ac", "bw_ghz", "GHz"),
)
DIGITS = {"gain_max_db": 3, "bw_ghz": 4, "idd_ma": 4}


def limit_text(row):
    return ", ".join(f"{key} {getattr(row, key):g}" for key in ("min", "max") if getattr(row, key) is not None)


def meets(row, value):
    return (row.min is None or value >= row.min) and (row.max is None or value <= row.max)


def jobs_of(corners, paths, runs, benches=BENCHES):
    """Return the runs, the RC netlist's ac runs first because they take longest. The RC runs go to
    RUNS/CORNER/BENCH, where gemsize drops reads rails.raw, and the merged ones to RUNS/merged/CORNER/BENCH."""
    folders = {"rc": Path(runs), "merged": Path(runs) / "merged"}
    order = [("rc", "ac"), ("merged", "ac"), ("rc", "rails"), ("merged", "rails")]
    return [Job(netlist, corner, bench, paths[netlist], folders[netlist] / corner.name / bench,
                RC_OPTIONS if netlist == "rc" else ())
            for netlist, bench in order for corner in corners if bench in benches]


def figure_table(runs, corners, limits=LIMITS):
    columns = [(limit, netlist) for limit in limits for netlist in NETLISTS]
    lines = [f"{'corner':<10}" + "".join(f"{limit.name + ' ' + netlist:>17}" for limit, netlist in columns),
             f"{'':<10}" + "".join(f"{'(' + limit.unit + ')':>17}" for limit, _ in columns)]
    for corner in corners:
        values = [(limit, runs[(netlist, corner.name, limit.bench)].figures[limit.name]) for limit, netlist in columns]
        lines.append(f"{corner.name:<10}" + "".join(f"{value:>17.{DIGITS[limit.name]}f}" for limit, value in values))
    return "\n".join(lines)


def misses(runs, corners, rows, limits=LIMITS):
    """Return (row, corner, value and unit) for each binding row that the RC netlist misses at a corner it names."""
    found = []
    for limit in limits:
        row = rows[limit.row]
        for corner in corners:
            if corner.name not in row.corners:
                continue
            value = runs[("rc", corner.name, limit.bench)].figures[limit.name]
            if not meets(row, value):
                found.append((limit.row, corner.name, f"{value:.{DIGITS[limit.name]}f} {limit.unit}"))
    return found


def resistive(spec, netlist, merged, sizing, benches, runs, pending, corners=None, jobs=None, only=None,
              report=print):
    """Run the rails and ac benches on the RC and merged netlists, print both, and judge the RC figures.

    With only, one of BENCHES, that bench alone runs and only the rows it gives are judged, so that a
    fault's build can make the operating point quickly."""
    if only is not None and only not in BENCHES:
        raise ResistiveError(f"--only {only}: must be one of {', '.join(BENCHES)}")
    run_benches = (only,) if only else BENCHES
    limits = tuple(limit for limit in LIMITS if limit.bench in run_benches)
    listed = read_pending(pending, PENDING_PREFIX, tuple(limit.row for limit in LIMITS))
    rows = {limit.row: spec.row(limit.row, limit.figure) for limit in limits}
    corners, design, kit = run_setting(spec, sizing, corners)
    distinct({"--netlist": netlist, "--merged": merged})
    paths = {"rc": Path(netlist), "merged": Path(merged)}
    for name, path in paths.items():
        read_netlist(path, kit, name)

    interface = {"vincm": design.vincm_v, "iref": design.iref_a}
    found = run_jobs(kit, jobs_of(corners, paths, runs, run_benches), benches, spec.cload_f, interface, jobs)

    report(f"rails and ac benches on the merged C-only netlist {merged} (merged) and the RC netlist {netlist} (rc)")
    report(figure_table(found, corners, limits))
    report("")
    run = {corner.name for corner in corners}
    for limit in limits:
        row = rows[limit.row]
        instead = ", with the rails deck's idd_ma at code 31 in place of the codes bench" if limit.bench == "rails" else ""
        report(f"rc: {limit.row} ({row.figure}, {limit_text(row)} {limit.unit}) is judged on the RC netlist at "
               f"{', '.join(name for name in row.corners if name in run)}{instead}")
    report("")
    report(time_table(found, corners, [(netlist, bench) for netlist in NETLISTS for bench in run_benches]))
    return judge(misses(found, corners, rows, limits), listed, corners, PENDING_PREFIX,
                 {limit.row for limit in limits})
