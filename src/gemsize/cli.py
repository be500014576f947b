import argparse
import sys
from pathlib import Path

from .kit import KitError, load_kit
from .merged import command_merge_fingers
from .sizing_file import SizesError, read_sizes
from .spec import SpecError, read_spec
from .spice import SpiceError
from .table_files import TableError
from .tables import BUILD_DEVICES, GRIDS, build_tables


def command_unit(args):
    sizes = read_sizes(args.sizing)

    from .layout.unit import draw_unit
    from .netlist import write_unit_netlist

    # The layout goes first, so that a unit the layout refuses leaves no new netlist beside an old layout.
    out = Path(args.out)
    gds = draw_unit(sizes, out)
    print(f"gemsize unit: layout {gds}")
    netlist = out / "vga_unit.spice"
    write_unit_netlist(sizes, netlist, source=args.sizing)
    print(f"gemsize unit: netlist {netlist}")
    return 0


def command_layout(args):
    from .layout.block import LayoutError, draw_block
    from .sizing_file import read_sizing

    design = read_sizing(args.sizing)
    try:
        gds = draw_block(design, Path(args.out))
    except LayoutError as error:
        print(f"gemsize layout: error: {error}", file=sys.stderr)
        return 1
    print(f"gemsize layout: layout {gds}")
    return 0


def command_size(args):
    from .predict import PredictError
    from .sizing import NoDesign, block_summary, budget_table, margin_table, size, stretch_table, write_outputs

    spec = read_spec(args.spec)
    command = "gemsize size " + " ".join(args.argv)
    try:
        best, targets = size(spec, Path(args.tables), jobs=args.jobs)
    except NoDesign as error:
        text = str(error)
        print(f"gemsize size: {text if text.startswith('no design') else 'no design: ' + text}", file=sys.stderr)
        return 1
    except PredictError as error:
        print(f"gemsize size: error: {error}", file=sys.stderr)
        return 1
    paths = write_outputs(spec, best, targets, Path(args.out), command)
    print(block_summary(best))
    print(margin_table(best, targets))
    print(stretch_table(spec, best["stretch"]))
    print(budget_table(best["layout_budget"]))
    for path in paths:
        print(f"gemsize size: wrote {path}")
    return 0


def names(text):
    return [name for name in text.split(",") if name]


def command_tables(args):
    spec = read_spec(args.spec)
    kit = load_kit(spec.kit)
    command = "gemsize tables " + " ".join(args.argv)
    build_tables(kit, spec, Path(args.out), corners=names(args.corners) if args.corners else None,
                 devices=names(args.devices), grid=GRIDS[args.grid], runs=Path(args.runs), jobs=args.jobs,
                 command=command)
    return 0


def command_check_lookup(args):
    from .lookup_check import check_lookup

    # Any failure to run exits 2 and names itself, because exit 1 means a miss.
    try:
        return check_lookup(Path(args.tables), Path(args.points), Path(args.runs),
                            pending=Path(args.pending) if args.pending else None, jobs=args.jobs)
    except Exception as error:
        kind = "" if isinstance(error, (ValueError, RuntimeError, OSError)) else f"{type(error).__name__}: "
        print(f"check-lookup: error: {kind}{error}", file=sys.stderr)
        return 2


def command_rules(args):
    from .rules import kit_rules, run_rules, verdict_lines

    # Every layout is checked before any verdict is printed, and a run that cannot finish exits 2
    # with no verdict at all, because exit 1 means a miss.
    try:
        kit = load_kit()
        rules = kit_rules(kit)
        checked = [run_rules(kit, Path(gds)) for gds in args.gds]
    except Exception as error:
        kind = "" if isinstance(error, (ValueError, RuntimeError, OSError)) else f"{type(error).__name__}: "
        print(f"rules: error: {kind}{error}", file=sys.stderr)
        return 2

    for cell, markers in checked:
        for line in verdict_lines(cell, markers, rules, verbose=args.verbose):
            print(line)
    missed = any(places for _, markers in checked for places in markers.values())
    print("rules: fail" if missed else "rules: pass")
    return 1 if missed else 0


def command_agree(args):
    from .agree import agree

    # A miss exits 1 and names its row and corner. Any failure to run exits 2 with another line,
    # so that a crash is never taken for a caught fault.
    try:
        spec = read_spec(args.spec)
        agreement = agree(spec, Path(args.sizing), Path(args.tables), Path(args.benches), Path(args.runs),
                          Path(args.pending), jobs=args.jobs)
    except Exception as error:
        kind = "" if isinstance(error, (ValueError, RuntimeError, OSError)) else f"{type(error).__name__}: "
        print(f"agree: error: {kind}{error}", file=sys.stderr)
        return 2

    # A listed miss is printed with other words than a miss, because the table faults are caught on
    # `agree: miss` and the clean tree must never print it.
    for row, corner in agreement.listed:
        print(f"agree: listed {row} {corner}, open in {args.pending}")
    for row, corner in agreement.unlisted:
        print(f"agree: unlisted {row} {corner}: outside its tolerance and not in {args.pending}")
    for name in agreement.stale:
        print(f"agree: stale pending row {name}: nothing misses there, remove it")
    for row, corner in agreement.misses:
        print(f"agree: miss {row} {corner}")
    if agreement.status == 0:
        print("agree: open" if agreement.listed else "agree: pass")
    return agreement.status


def command_postlayout(args):
    from .postlayout import postlayout

    # A bandwidth miss is printed and exits 0, because the row stands in signoff/pending. Only a run
    # that cannot finish exits 1.
    spec = read_spec(args.spec)
    postlayout(spec, Path(args.netlist), Path(args.sizing), Path(args.benches), Path(args.runs),
               corners=names(args.corners) or None, jobs=args.jobs)
    return 0


def judged(tool, run, pending):
    """Run a check that judges extracted netlists: exit 2 with `TOOL: error:` when it cannot finish, else
    print its verdict lines and exit with its status."""
    from .bench_runs import verdict_lines

    try:
        verdict = run()
    except Exception as error:
        kind = "" if isinstance(error, (ValueError, RuntimeError, OSError)) else f"{type(error).__name__}: "
        print(f"{tool}: error: {kind}{error}", file=sys.stderr)
        return 2
    for line in verdict_lines(tool, verdict, pending):
        print(line)
    return verdict.status


def command_rc(args):
    from .resistive import resistive

    return judged("rc", lambda: resistive(read_spec(args.spec), Path(args.netlist), Path(args.merged),
                                          Path(args.sizing), Path(args.benches), Path(args.runs), Path(args.pending),
                                          corners=names(args.corners) or None, jobs=args.jobs, only=args.only),
                  args.pending)


def command_compare_merged(args):
    from .merged_compare import compare_merged

    return judged("compare", lambda: compare_merged(read_spec(args.spec), Path(args.merged), Path(args.fingers),
                                                    Path(args.sizing), Path(args.benches), Path(args.runs),
                                                    Path(args.pending), corners=names(args.corners) or None,
                                                    jobs=args.jobs), args.pending)


def command_drops(args):
    from .drops import drops

    return judged("drops", lambda: drops(read_spec(args.spec), Path(args.netlist), Path(args.op), args.corner,
                                         pending=Path(args.pending) if args.pending else None), args.pending)


def command_mismatch(args):
    from .agree import block_of
    from .corner_tables import load_corner_tables
    from .montecarlo import predicted_shares, read_samples, share_table, study, write_samples
    from .netlist import vga_netlist
    from .predict import mismatch, solve_bias
    from .sizing_file import read_sizing

    spec = read_spec(args.spec)
    kit = load_kit(spec.kit)
    design = read_sizing(args.sizing)
    corner = spec.corner(args.corner)
    tables = load_corner_tables(spec, Path(args.tables), [corner.name])[0]
    block = block_of(design, spec)
    prediction = mismatch(block, tables, solve_bias(block, tables), kit.mismatch("sg13_lv_nmos"),
                          kit.resistor_mismatch("rppd"))

    out = Path(args.out)
    if not args.reuse:
        samples = {"ac": args.ac_samples, "codes": args.codes_samples}
        rows = study(kit, corner, design, vga_netlist(design, args.sizing), Path(args.benches), spec.cload_f,
                     Path(args.runs), {bench: count for bench, count in samples.items() if count > 0},
                     groups=tuple(names(args.groups)) or None, jobs=args.jobs)
        write_samples(out, rows, f"written by gemsize mismatch {' '.join(args.argv)}\n"
                                 f"{corner.name}, seeds 1 to N as in signoff's samples, sizing {args.sizing}")
        print(f"gemsize mismatch: wrote {out}")
    print(share_table(read_samples(out), predicted_shares(prediction)))
    return 0


def sized_block_arguments(parser, benches):
    parser.add_argument("spec", help="spec file (TOML) that the block was sized from")
    parser.add_argument("--sizing", default="build/vga/sizing.json", help="sizing file (default build/vga/sizing.json)")
    parser.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    parser.add_argument("--benches", default="benches", help=f"folder of {benches} (default benches)")


def netlist_run_arguments(parser, runs, row, kept):
    """The arguments that gemsize rc and gemsize compare-merged share."""
    parser.add_argument("spec", help="spec file (TOML) that the block was sized from")
    parser.add_argument("--sizing", default="build/vga/sizing.json",
                        help="sizing file whose VINCM and IREF the benches take (default build/vga/sizing.json)")
    parser.add_argument("--merged", default="build/vga/vga_merged.spice",
                        help="merged C-only netlist that signoff simulates (default build/vga/vga_merged.spice)")
    parser.add_argument("--corners", default="", help="comma-separated corners (default the binding corners)")
    parser.add_argument("--benches", default="benches", help="folder of rails.sp and ac.sp (default benches)")
    parser.add_argument("--runs", default=runs, help=f"folder of the runs, {kept} (default {runs})")
    parser.add_argument("--pending", default="signoff/pending",
                        help=f"pending file whose {row} rows list misses (default signoff/pending)")
    parser.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gemsize", description="gm/ID sizing of the SG13G2 baseband VGA")
    commands = parser.add_subparsers(dest="command", required=True)

    unit = commands.add_parser("unit", help="netlist and layout of the unit commutating cell")
    unit.add_argument("sizing", help="sizing file (JSON, as gemsize size writes it) whose unit table is read")
    unit.add_argument("--out", default="build/vga", help="output folder (default build/vga)")
    unit.set_defaults(run=command_unit)

    layout = commands.add_parser("layout", help="layout of the block, cell vga, from its sizing file")
    layout.add_argument("sizing", help="sizing file (JSON, as gemsize size writes it)")
    layout.add_argument("--out", default="build/vga", help="output folder (default build/vga)")
    layout.set_defaults(run=command_layout)

    sizer = commands.add_parser("size", help="size the VGA from the tables and the rows of its limits file")
    sizer.add_argument("spec", help="spec file (TOML) that names the limits file")
    sizer.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    sizer.add_argument("--out", default="build/vga", help="output folder (default build/vga)")
    sizer.add_argument("--jobs", type=int, default=None, help="parallel candidates (default one per core)")
    sizer.set_defaults(run=command_size)

    tables = commands.add_parser("tables", help="gm/ID tables of the MOS devices, one ngspice run per corner and device")
    tables.add_argument("spec", help="spec file (TOML) that names the limits file with the corners")
    tables.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    tables.add_argument("--corners", default="", help="comma-separated corners (default every corner of the limits file)")
    tables.add_argument("--devices", default=",".join(BUILD_DEVICES), help="comma-separated devices")
    tables.add_argument("--grid", choices=sorted(GRIDS), default="full", help="sweep grid (default full)")
    tables.add_argument("--runs", default="build/runs/tables", help="folder of the ngspice runs")
    tables.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")
    tables.set_defaults(run=command_tables)

    check = commands.add_parser("check-lookup", help="table lookups against direct ngspice operating points")
    check.add_argument("--tables", default="build/tables", help="table folder (default build/tables)")
    check.add_argument("--points", default="tests/cases/offgrid.csv", help="points file (default tests/cases/offgrid.csv)")
    check.add_argument("--runs", default="build/runs/check_lookup", help="folder of the ngspice runs")
    check.add_argument("--pending", default=None, help="pending file whose gemsize:check_lookup:POINT:QUANTITY rows list misses")
    check.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")
    check.set_defaults(run=command_check_lookup)

    layout_rules = commands.add_parser("rules", help="wide-metal spacing (M1.e to M5.f) and latch-up tie reach "
                                                     "(LU.b) of the single top cell of each GDS file")
    layout_rules.add_argument("gds", nargs="+", help="GDS file with exactly one top cell")
    layout_rules.add_argument("-v", "--verbose", action="store_true", help="print every clean rule as well")
    layout_rules.set_defaults(run=command_rules)

    agreement = commands.add_parser("agree", help="predictions of the sized block against ngspice at the binding corners")
    sized_block_arguments(agreement, "ac.sp, noise.sp and p1db.sp")
    agreement.add_argument("--runs", default="build/runs/agree", help="folder of the netlist and the ngspice runs")
    agreement.add_argument("--pending", default="signoff/pending",
                           help="pending file whose gemsize:agree:ROW:CORNER rows list misses (default signoff/pending)")
    agreement.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")
    agreement.set_defaults(run=command_agree)

    extracted = commands.add_parser("postlayout", help="ac bench on the extracted block with pre_layout 0 and 1, "
                                                       "and the overlap that pre_layout 0 removes")
    extracted.add_argument("spec", help="spec file (TOML) that the block was sized from")
    extracted.add_argument("--netlist", default="build/extracted/vga.spice",
                           help="netlist of cell vga as signoff extract writes it (default build/extracted/vga.spice)")
    extracted.add_argument("--corners", default="", help="comma-separated corners (default the bandwidth row's)")
    extracted.add_argument("--sizing", default="build/vga/sizing.json",
                           help="sizing file whose VINCM and IREF the bench takes (default build/vga/sizing.json)")
    extracted.add_argument("--benches", default="benches", help="folder of ac.sp (default benches)")
    extracted.add_argument("--runs", default="build/runs/postlayout", help="folder of the netlist copies and the runs")
    extracted.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")
    extracted.set_defaults(run=command_postlayout)

    rails = commands.add_parser("drops", help="rail drops of the resistive extraction at one operating point "
                                              "against the spec's [drops] budget")
    rails.add_argument("spec", help="spec file (TOML) with the [drops] table")
    rails.add_argument("--netlist", required=True, help="Magic's resistive netlist of cell vga")
    rails.add_argument("--op", required=True, help="raw file that benches/rails.sp wrote on that netlist (rails.raw)")
    rails.add_argument("--corner", required=True, help="corner of the operating point, as the pending rows name it")
    rails.add_argument("--pending", default=None,
                       help="pending file whose gemsize:drops:ITEM:CORNER rows list misses (default none)")
    rails.set_defaults(run=command_drops)

    merge = commands.add_parser("merge-fingers", help="extracted netlist with the fingers of each device on one line")
    merge.add_argument("extracted", help="netlist as signoff extract writes it, one line per MOS finger")
    merge.add_argument("--out", required=True, help="merged netlist")
    merge.add_argument("--kit", default="ihp-sg13g2", help="kit whose devices the netlist may name (default ihp-sg13g2)")
    merge.set_defaults(run=command_merge_fingers)

    resistive = commands.add_parser("rc", help="rails and ac benches on Magic's RC netlist beside the merged C-only "
                                               "one, the RC figures held to the binding rows")
    resistive.add_argument("--netlist", default="build/vga/vga_rc.spice",
                           help="Magic's RC netlist of cell vga (default build/vga/vga_rc.spice)")
    netlist_run_arguments(resistive, "build/runs/rc", "gemsize:rc:ROW:CORNER",
                          "RUNS/CORNER/rails/rails.raw for gemsize drops")
    resistive.add_argument("--only", default=None, help="run one bench alone (rails or ac) and judge only its rows")
    resistive.set_defaults(run=command_rc)

    comparison = commands.add_parser("compare-merged", help="merged C-only netlist against Magic's per-finger one")
    comparison.add_argument("--fingers", default="build/vga/vga_fingers.spice",
                            help="Magic's C-only netlist, one instance per finger (default build/vga/vga_fingers.spice)")
    netlist_run_arguments(comparison, "build/runs/compare_merged", "gemsize:compare:FIGURE:CORNER",
                          "the fringe copies and the runs")
    comparison.set_defaults(run=command_compare_merged)

    study = commands.add_parser("mismatch", help="mismatch samples of each device group against the predicted shares")
    sized_block_arguments(study, "ac.sp and codes.sp")
    study.add_argument("--corner", default="tt", help="corner of the samples (default tt)")
    study.add_argument("--ac-samples", type=int, default=40, help="samples of the ac bench (default 40)")
    study.add_argument("--codes-samples", type=int, default=20, help="samples of the codes bench (default 20)")
    study.add_argument("--groups", default="", help="comma-separated groups (default all and every device group)")
    study.add_argument("--runs", default="build/runs/mismatch", help="folder of the ngspice runs")
    study.add_argument("--out", default="build/mismatch/samples.csv", help="samples file (default build/mismatch/samples.csv)")
    study.add_argument("--reuse", action="store_true", help="read the samples file and run nothing")
    study.add_argument("--jobs", type=int, default=None, help="parallel runs (default one per run, up to the cores)")
    study.set_defaults(run=command_mismatch)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.argv = argv[1:]
    try:
        return args.run(args)
    except (SizesError, SpecError, TableError, SpiceError, KitError, ValueError, RuntimeError, OSError) as error:
        print(f"gemsize {args.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
