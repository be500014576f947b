import argparse
import os
import statistics
import time
from pathlib import Path

import numpy as np

from gemsize.kit import load_kit
from gemsize.spec import read_spec
from gemsize.spice import ngspice_version, run_deck
from gemsize.table_files import read_traces, save_lines
from gemsize.tables import OP_VARIABLES, Grid, node_quantities, op_vector, sweep_arrays, sweep_deck

REPO = Path(__file__).resolve().parents[1]
DEVICE = "sg13_lv_nmos"
CORNER = "tt"
GRID = Grid("benchmark", l_um=(0.13, 0.5), vsb_v=(0.0, 0.4), vds_v=(0.3, 0.6, 0.9),
            vgs_v=(0.2, 0.4, 0.6, 0.8, 1.0))
COMPARED = ("id", "gm")
INSTANCE = "x0_0"


# ONE NESTED SWEEP

def run_sweep(kit, corner, spec, folder):
    deck = sweep_deck(kit, DEVICE, corner, GRID, spec.finger_um, spec.table_fingers)
    raw = run_deck(kit, deck, folder, "table")
    return sweep_arrays(kit, DEVICE, GRID, read_traces(raw), 1)


# ONE OPERATING POINT PER PROCESS

def point_deck(kit, corner, spec, l_um, vsb_v, vds_v, vgs_v):
    width_um = spec.finger_um * spec.table_fingers
    saves = [op_vector(kit, DEVICE, INSTANCE, variable) for variable in OP_VARIABLES]
    lines = [
        f"operating point of {DEVICE} at corner {corner.name}",
        *kit.corner_header(corner),
        "",
        f"vgs g 0 dc {vgs_v:g}",
        f"vds d 0 dc {vds_v:g}",
        f"vb b 0 dc {-vsb_v:g}",
        f"{INSTANCE} d g 0 b {DEVICE} w={width_um:.6g}u l={l_um:g}u ng={spec.table_fingers}",
        "",
    ]
    lines += save_lines(saves)
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def run_points(kit, corner, spec, folder):
    stored = {name: np.empty(GRID.shape) for name in COMPARED}
    for index in np.ndindex(GRID.shape):
        l_um, vsb_v, vds_v, vgs_v = (values[i] for values, i in zip(
            (GRID.l_um, GRID.vsb_v, GRID.vds_v, GRID.vgs_v), index))
        deck = point_deck(kit, corner, spec, l_um, vsb_v, vds_v, vgs_v)
        traces = read_traces(run_deck(kit, deck, folder / "x{}_{}_{}_{}".format(*index), "point"))
        op = {}
        for variable in OP_VARIABLES:
            vector = traces.get(op_vector(kit, DEVICE, INSTANCE, variable).lower())
            if vector is None or vector.size != 1:
                raise RuntimeError(f"operating point {index} saved no single value of {variable}")
            op[variable] = vector[0]
        quantities = node_quantities(op)
        for name in COMPARED:
            stored[name][index] = quantities[name]
    return stored


# MAIN

def main():
    parser = argparse.ArgumentParser(description="time one nested DC sweep against one operating point per ngspice run")
    parser.add_argument("--out", default=str(REPO / "build" / "runs" / "benchmark"), help="run folder")
    parser.add_argument("--repeat", type=int, default=3, help="timed repeats of each way (the median is printed)")
    args = parser.parse_args()

    kit = load_kit()
    spec = read_spec(REPO / "specs" / "vga.toml")
    corner = spec.corner(CORNER)
    out = Path(args.out)
    points = int(np.prod(GRID.shape))
    print(f"benchmark: {DEVICE} at {CORNER}, {' x '.join(str(n) for n in GRID.shape)} (L, VSB, VDS, VGS) = "
          f"{points} points, {ngspice_version()}, {os.cpu_count()} cores, median of {args.repeat}")

    sweep_times, point_times = [], []
    for _ in range(args.repeat):
        started = time.perf_counter()
        swept = run_sweep(kit, corner, spec, out / "sweep")
        sweep_times.append(time.perf_counter() - started)

        started = time.perf_counter()
        single = run_points(kit, corner, spec, out / "points")
        point_times.append(time.perf_counter() - started)

    sweep_s, point_s = statistics.median(sweep_times), statistics.median(point_times)
    print(f"one nested DC sweep, 1 ngspice run: {sweep_s:.2f} s")
    print(f"one operating point per run, {points} ngspice runs in turn: {point_s:.2f} s")
    print(f"ratio: {point_s / sweep_s:.1f}")
    differences = []
    for name in COMPARED:
        difference = np.max(np.abs(swept[name] - single[name]) / np.abs(single[name]))
        differences.append(f"{name} {difference:.2e}")
    print(f"largest relative difference, sweep against operating points: {', '.join(differences)}")


if __name__ == "__main__":
    main()
