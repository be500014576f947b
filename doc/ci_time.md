# CI time

The times below are wall-clock seconds for one run of each step in a fresh clone of commit 1dba5c9, with the package already installed. They were measured on this machine's 8 cores and again under `taskset -c 0,1`, which holds the same steps to two cores as on a two-core CI machine.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| `make all` (unit netlist, PCells in KLayout, unit layout) | 5.4 | 5.3 |
| `make test` (49 tests) | 11.3 | 11.7 |
| `signoff run signoff/vga.toml` | 14.5 | 23.6 |

The sign-off run covers DRC, LVS and extraction of `vga_unit` and the unit row at three corners. It ends in SIGNOFF OPEN, because every row of the block stands in `signoff/pending`. Its DRC takes most of the time and is the only step that gains from more cores.

The whole `.ci/run` from a fresh clone of the same commit, with an empty HOME and the pip install included, took 43 s on 8 cores.

The architecture's budget of about 86 bench runs for each block is still ahead. Each change that adds a bench records one block's `signoff run` here on both core counts.
