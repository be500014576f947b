# CI time

The times below are wall-clock seconds for one run of each step at commit 8421114, in the working tree after `make clean`, with the package already installed. They were measured on this machine's 8 cores and again under `taskset -c 0,1`, which holds the same steps to two cores as on a two-core CI machine.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| `make all` (ten gm/ID tables, unit netlist, PCells in KLayout, unit layout) | 31.0 | 71.9 |
| `make test` (267 tests, then check-lookup at 54 points) | 26.6 | 32.9 |
| `signoff run signoff/vga.toml` | 14.2 | 24.3 |

Within `make all`, `gemsize tables specs/vga.toml` alone took 24.5 s on 8 cores and 60.8 s under `taskset -c 0,1` (each into an empty folder). Every ngspice run is held to one thread. The kit's `.spiceinit` leaves ngspice's default of two OpenMP threads for device evaluation, and OMP_NUM_THREADS does not override it, so ten runs on eight cores spun 20 threads. Before the runs were held to one thread (commit 9125ba1), the same build took 63 to 65 s on 8 cores.

The sign-off run covers DRC, LVS and extraction of `vga_unit` and the unit row at three corners. It ends in SIGNOFF OPEN, because every row of the block stands in `signoff/pending`.

The whole `.ci/run` from a fresh clone of commit d1c9231, with an empty HOME and the pip install included, took 90 s on 8 cores and 128 s under `taskset -c 0,1`. The same run of commit 9125ba1, which still ran ngspice on two threads, took 127 s on 8 cores.

## Table build against one operating point per run

`python3 benchmarks/tables.py` builds a sub-grid of sg13_lv_nmos at tt (L 0.13 and 0.5 µm, VSB 0 and 0.4 V, VDS 0.3 to 0.9 V, VGS 0.2 to 1.0 V, 60 points) in two ways: one ngspice run holding every (L, VSB) device in one nested DC sweep, as `gemsize tables` does, and one `.op` per ngspice process, run in turn. At commit 8421114 on 8 cores (median of 3):

| Way | Time |
|---|---|
| one nested DC sweep, one run | 0.21 s |
| one operating point per run, 60 runs | 11.72 s |
| ratio | 56.0 |

The two ways agree to a relative 7e-15 in ID and 5e-15 in gm.

The architecture's budget of about 86 bench runs for each block is still ahead. Each change that adds a bench records one block's `signoff run` here on both core counts.
