# CI time

The times below are wall-clock seconds for one run of each step at commit 516e6ce, in a fresh clone after `make clean`, with the package already installed. They were measured on this machine's 8 cores and again under `taskset -c 0,1`, which holds the same steps to two cores as on a two-core CI machine.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| `make all` (fifteen tables, sizing, block netlist, unit netlist, PCells in KLayout, unit layout) | 47.2 | 143.6 |
| `make test` (609 tests, then check-lookup at 54 points) | 49.4 | 89.8 |
| `signoff run signoff/vga.toml` | 13.0 | 17.9 |
| `gemsize size specs/vga.toml` alone, tables present | 24.9 | 84.6 |

The sizer runs its 60 pair candidates and then 20 mirror and load candidates in a process pool, one worker per core that the process may use. Worker counts of the tables, check-lookup and the sizer follow the affinity mask since commit 516e6ce. Before that they followed `os.cpu_count()`, so under `taskset -c 0,1` eight workers shared two cores, and `make all` took 209.0 s and the sizer alone 106.4 s (commit 41c9083).

Every ngspice run is held to one thread. The kit's `.spiceinit` leaves ngspice's default of two OpenMP threads for device evaluation, and OMP_NUM_THREADS does not override it. At commit 8421114 the ten MOS tables took 24.5 s on 8 cores and 60.8 s under `taskset -c 0,1`. Before the runs were held to one thread (commit 9125ba1), the same build took 63 to 65 s on 8 cores.

The sign-off run covers DRC, LVS and extraction of `vga_unit` and the unit row at three corners. It ends in SIGNOFF OPEN, because every row of the block stands in `signoff/pending`.

## Sign-off with the block's benches

At commit aa63170 the sign-off also runs the ac, codes and noise benches on the schematic of the block and the two table faults. One `signoff run signoff/vga.toml` after `make all`, with nothing else running:

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| whole `signoff run` | 134.8 | 345.9 |
| of which the spec check (80 bench runs) | 115 | 322 |
| of which the faults check (`gemsize agree` on a clean copy and two planted ones) | 18 | 22 |

The 80 runs are ac 51 (three corners, two crossed corners, six supply points and 40 mismatch samples), codes 23 (three corners and 20 samples), noise 3 and the unit bench 3. A codes run takes about 9 s on one core, because it steps the five bits with `alter` through all 32 codes in one ngspice run. With `alterparam` and `reset` at each code it took 32 s. `gemsize agree` alone takes about 4 s (six runs in parallel).

## Sign-off with the transient benches

At commit 5a43c6b the sign-off adds the p1db, iip3 and pulse benches, three runs each on the schematic, and `gemsize agree` in the faults check also runs the p1db bench at three corners. One `signoff run signoff/vga.toml` after `make all`:

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| whole `signoff run` | 115.7 | 284.6 |
| of which the spec check (89 bench runs) | 89 | 243 |
| of which the faults check | 25 | 41 |

On one core, alone at ss_hot, a p1db run took about 8 s (nine transients of 110 ns), an iip3 run about 6 s (two of 1.01 µs) and a pulse run about 5 s (545 ns), each with a 2 ns largest step. These times come from runs of the decks while they were written, not from the sign-off. At 1 ns steps the p1db and iip3 runs took about twice as long.

The whole `.ci/run` from a fresh clone of commit ec9fe33, with an empty HOME, took 284.6 s on 8 cores and 772.7 s under `taskset -c 0,1`. Inside the second, the spec check took 361 s, against 243 s in the sign-off run above, and the faults check 69 s.

Both whole sign-off runs are shorter than those at commit aa63170 although they hold nine more bench runs. The two were taken in different sessions, and the cause of the difference was not looked into. The extracted netlist is still to come, and Magic's per-finger extraction multiplies each bench's time (Design review of the plan, DR10).

The whole `.ci/run` from a fresh clone of commit 516e6ce, with an empty HOME and the pip install included, took 129 s on 8 cores and 260 s under `taskset -c 0,1`. With the block's benches, `gemsize agree` and the two faults, a fresh clone of commit 9e733f8 took 316.6 s on 8 cores and 680.3 s under `taskset -c 0,1`.

## Sizing with the whole budget

From commit 1552549 the sizer runs its 60 pair candidates and then 80 mirror, load and switch candidates (four tail lengths, five load widths and four switch sizes), against 20 before. The whole `.ci/run` from a fresh clone of commit b2a0db9, with an empty HOME, took 383.7 s on 8 cores and 898.0 s under `taskset -c 0,1`. It ran 949 tests with 2 strict xfails and ended in SIGNOFF OPEN. The steps inside were not timed apart.

## Table build against one operating point per run

`python3 benchmarks/tables.py` builds a sub-grid of sg13_lv_nmos at tt (L 0.13 and 0.5 µm, VSB 0 and 0.4 V, VDS 0.3 to 0.9 V, VGS 0.2 to 1.0 V, 60 points) in two ways: one ngspice run holding every (L, VSB) device in one nested DC sweep, as `gemsize tables` does, and one `.op` per ngspice process, run in turn. At commit 8421114 on 8 cores (median of 3):

| Way | Time |
|---|---|
| one nested DC sweep, one run | 0.21 s |
| one operating point per run, 60 runs | 11.72 s |
| ratio | 56.0 |

The two ways agree to a relative 7e-15 in ID and 5e-15 in gm.

Each change that adds a bench records one block's `signoff run` here on both core counts.

## Sign-off of the extracted block

With its layout, cell vga is judged on its extracted netlist. One whole `signoff run signoff/vga.toml` on Magic's netlist, one instance per finger (1,726 devices), took 24 min 55 s on 8 cores, of which the spec check took 1,446 s. That run was made on an earlier draw of the floorplan at the same sizing, with the two table faults only, and other jobs shared the cores. A codes run took about 300 s against 9 s on the schematic. The faults check of a block with a layout runs the spec check again in a clean copy, so with the three layout faults we estimate the whole run at about twice that, well over the 30 minutes that the block's sign-off may take on this machine. That estimate was not run.

The block is therefore signed off on the netlist of `gemsize merge-fingers`, one instance per device (204 MOS instances, every capacitor kept). The whole `.ci/run` from a fresh clone of commit 7cb7613, with an empty HOME, passed on both core counts. The check times are those that signoff printed in each run.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| whole `.ci/run` | 623.5 | 1330.2 |
| pytest (1,179 tests, 2 strict xfails) | 159.8 | 223.6 |
| signoff drc | 36 | 42 |
| signoff spec check | 168 | 371 |
| signoff faults check (five faults) | 117 | 311 |

A whole `signoff run` on the working tree just before commit 21a668e, on 8 cores with nothing else running, took 259 s.

## Sign-off with wire resistance

We timed single runs on Magic's resistive netlist of cell vga (`make rc`, 1,690 MOS fingers, 15,774 resistors and 5,557 capacitors on the layout of commit cb01318, 8,476 resistors on the first layout), each on one core, with ngspice's default sparse solver:

| Run | Netlist | Seconds |
|---|---|---|
| codes at tt | first layout, commit 0111c8d | 3,986 |
| ac at ss_hot | first layout | 214 |
| ac at tt, ss_hot, ff_cold | layout of cb01318, in a local `make drops` with other runs sharing the cores | 442, 516, 653 |
| rails (operating point) at tt, ss_hot, ff_cold | layout of cb01318, in the same `make drops` | 86, 88, 256 |
| ac at tt on the merged capacitance-only netlist | layout of cb01318, in the same `make drops` | 6.5 |

One pass of the spec check runs ac 43 times and codes 23 times. At 500 s an ac run and 4,000 s a codes run that is about 31 core-hours for one block, 63 for the two blocks, before the transient benches and the faults check, which repeats spec rows in a copy. That is about 8 hours on this machine's 8 cores and 32 hours on two, against the 45 minutes we allow the whole run. With KLU (below) the ac and codes runs of two blocks would still take about 38,000 core-seconds, 80 minutes on 8 cores and over 5 hours on two, and the noise bench could not run. The block stays signed off on the finger-merged capacitance-only netlist, and CI runs `make drops` (the rails and ac benches on the resistive netlist at three corners through `gemsize rc`, then `gemsize drops` at ss_hot and ff_cold) and `make compare` beside the sign-off.

With `.option klu` in the deck, one ac run on the resistive netlist of commit cb01318 took 56 s at tt, 53 s at ss_hot and 74 s at ff_cold, one rails run 21 s at ff_cold and one codes run 718 s at tt, one p1db run had not finished after 49 minutes when we stopped it, and ngspice refused the noise bench ("Noise simulation is not (yet) supported with 'option KLU'"). At ss_hot and ff_cold the KLU runs gave the same gain, bandwidth and supply current as the sparse ones to about 1e-9, and on the first layout too. The sparse solver's time also varies between extractions of the same layout: the ac run at ff_cold took 653 s on one extraction and over 1,900 s on another, whose node order differed, because its operating point needs gmin stepping. `gemsize rc` therefore runs the resistive netlist with KLU. The sign-off does not, because the kit's `.spiceinit` says that KLU does not yet work correctly for every simulation, and its noise bench cannot run under KLU, and even with KLU the codes runs alone would take about 35 minutes on 8 cores.

The whole `.ci/run` from a fresh clone of commit cb01318, in a virtual environment with an empty HOME, passed on both core counts. The check times are those that signoff printed in each run, and the ngspice times those that `gemsize rc` printed.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| whole `.ci/run` | 742 | 1,516 |
| pytest (1,430 tests, 2 strict xfails) | 148 | 172 |
| signoff drc | 28 | 30 |
| signoff spec check | 114 | 406 |
| signoff faults check (six faults) | 114 | 368 |
| `gemsize rc`, ngspice time of the six runs on the resistive netlist | 197 | 193 |
