# gemsize

gemsize sizes, netlists and draws the baseband VGA of a pulse-radar receiver in IHP SG13G2.

The VGA is five binary-weighted (1, 2, 4, 8, 16) current-commutating cells built from 31 identical units, summed into one pair of rppd load resistors to VDD. A 5-bit code k sets a signed gain A(k) = (2k − 31)·Au, so codes 31 and 0 are full scale with opposite sign, and the DC current does not change with the code. The block meets the specification's rows, except those listed in `signoff/pending`, at tt, ss_hot and ff_cold only, with IREF an exact 18.6 µA and without mismatch (VGA sizing, section Design point).

The tool builds gm/ID tables from ngspice for each corner, sizes the block from a spec file against the sign-off limits, writes the netlist and its predictions, and draws the layout with gdstk around the kit's SG13_dev PCells (instantiated in KLayout). The findings of the plan's design review, and the checks that cover them, are in [doc/design_review.rst](doc/design_review.rst).

## What is built now

The gm/ID tables, the sizer with its predictions and the block's netlist, the ac, codes, noise, p1db, iip3 and pulse benches with `gemsize agree`, the unit cell `vga_unit`, and the block's layout with its extracted netlists, its resistive runs, its rail-drop check and a check of the layout rules that the kit's DRC deck does not report.

`make all` builds the tables, sizes the VGA, draws the unit and the block, and extracts the block with and without wire resistance. `gemsize tables specs/vga.toml` runs ngspice once for each corner of `signoff/vga.limits.toml` and each of sg13_lv_nmos, sg13_lv_pmos and rppd, fifteen runs in parallel, and writes `build/tables/CORNER/DEVICE.npz` with a `.json` that names the corner, the model section, the kit and ngspice versions and the command. Each MOS run holds one device for every pair of length and source-bulk voltage and sweeps VGS and VDS in one nested DC sweep. The rppd run holds one resistor for every width and length of its grid and records R and the capacitance at its driven end.

| Axis | Values |
|---|---|
| L | 0.13, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, 3.0 µm |
| VSB | 0 to 0.8 V in 0.1 V |
| VDS | 0 to 1.2 V in 50 mV |
| VGS | 0 to 1.2 V in 10 mV |

The devices are drawn with the fingers of `specs/vga.toml` (two fingers of 3.25 µm sharing a drain). The tables hold ID, gm, gds, gmb, VTH, VDSAT, the thermal and flicker noise current densities and the node capacitances Cgg, Cgs, Cgd, Cdd and Css, which add PSP's overlap and junction terms to its intrinsic ones. Lookups are per µm of width, interpolated linearly in log L and in the three voltages, and a point off the grid raises an error. PMOS values are magnitudes.

`gemsize check-lookup` holds the lookups against direct ngspice operating points at the points of `tests/cases/offgrid.csv`, which lie between the grid lines, and one drain capacitance against an AC run. `make test` runs pytest and then check-lookup, whose misses are rows of `signoff/pending`. Plots of the tables are in [doc/tables](doc/tables/README.md).

`gemsize size specs/vga.toml` sizes the VGA at tt, ss_hot and ff_cold at once from the tables and the rows of the limits file. The spec file adds only what the rows do not say: VINCM, the range of IREF, the finger width, the lengths the search may use and the design margins, each margin with its reason. IREF is solved so that the corner of highest supply current spends the budget less the reserve, and MREF takes the fewest fingers that keep the predicted gain spread inside its row. The command writes `build/vga/sizing.json` (every device, the load and each corner's operating point), `build/vga/predictions.csv` (gain, bandwidth, supply current, noise, compression and the mismatch spreads at each corner) and the block's netlist `build/vga/vga.spice`, and prints the margin of each row, the stretch rows at the crossed resistor corners, and the wiring capacitance each output can take before the bandwidth row is missed (the layout budget). The netlist is committed as `views/vga.spice`, and signoff checks that it is rebuilt unchanged. In it each unit is an instance of `vga_slice`, the unit's seven devices with its tail node T as a ninth port, and the slices of bit k share the tail net Tk, as the block's layout joins them. The design point, its budgets and what limits it are in [doc/vga_sizing.md](doc/vga_sizing.md).

`gemsize agree specs/vga.toml` predicts the sized block again from the tables (it never reads `predictions.csv`), writes its netlist to `build/runs/agree/vga.spice`, and runs `benches/ac.sp`, `benches/noise.sp` and `benches/p1db.sp` on it in ngspice at tt, ss_hot and ff_cold. It prints the predicted and simulated gain, bandwidth, supply current, noise and output 1 dB compression point at each corner with their errors. Gain must agree within 15 % (linear), bandwidth within 20 % and compression within 10 %, and current and noise are only printed. A gain or bandwidth miss ends with `agree: miss ROW CORNER` and exits 1, and a run that fails ends with `agree: error: ...` and exits 2. A compression miss may stand in `signoff/pending` as `gemsize:agree:op1db:CORNER`. It is then printed as `agree: listed op1db CORNER` and the command ends with `agree: open` and exit 0. An unlisted compression miss, or such a row under which nothing misses, exits 1 without the words `agree: miss`, which belong to the table faults. The predictions leave out the wiring term, because the written netlist has none. Signoff's faults check plants two patches of `tests/faults` in a copy of the project (predict.py reading the PMOS table, and the pair's lookups with VGS and VDS exchanged) and requires agree to report a miss on each.

`gemsize mismatch specs/vga.toml` runs the ac bench 40 times and the codes bench 20 times at tt with the kit's mismatch models and seeds from 1, as signoff does, once with mismatch on every device and once for each device group (MREF, the tails, the pairs, the switches and the loads) with mismatch off elsewhere (mm_ok = 0). It writes the full-scale gain and the MSB step of every sample to `build/mismatch/samples.csv` and prints each group's sigma against its predicted share. `tests/cases/mismatch` holds one such run, against which `tests/test_montecarlo.py` holds the mismatch model.

The benches are plain ngspice decks that signoff runs on the block, each followed by `python3 -m gemsize.post BENCH`, which reads the files the deck wrote in the run folder and prints the figures.

| Bench | Runs | Prints |
|---|---|---|
| `benches/ac.sp` | AC from 1 MHz to 20 GHz at codes 31 and 0 | `gain_max_db` at 10 MHz and `bw_ghz`, each the lower of the two codes, once |
| `benches/codes.sp` | operating point and a 10 MHz AC point at every code | `dnl_lsb` for each of the 31 steps (from the real part of the gain) and `idd_ma` (VDD plus IREF) for each code |
| `benches/noise.sp` | `.noise` at code 31 | `vn_in_nv`, input-referred at 10 MHz, and `idd_ma` |
| `benches/p1db.sp` | transients of a 10 MHz tone at code 31, one per level, 10 ns to settle and one cycle to measure; the level doubles from 10 mV until the gain falls 1 dB, then three halvings narrow the bracket | `op1db_mvppd`, the differential output (peak to peak) where the fundamental's gain is 1 dB under that of a 5 mV level |
| `benches/iip3.sp` | two transients of equal tones at 10 and 11 MHz at code 31, 10 and 20 mV per tone, each with 1 µs of whole cycles | `iip3_mvpk`, the input per tone (peak) where the extrapolated IM3 meets the fundamental, refused unless IM3 rises 3 ± 0.3 dB per dB between the levels |
| `benches/pulse.sp` | a transient of three 1 ns pulses (50 mV differential, 50 ps edges) at code 31, spaced 2R/c for R = 40 m | `residue_pct` for the first two pulses, the output left when the next arrives as a share of the pulse's peak |
| `benches/op.sp` | operating point at code 31 | node voltages of one unit, for `signoff sim --schematic`; no row reads it |
| `benches/rails.sp` | operating point at code 31, every node written to `rails.raw` | `idd_ma`; `gemsize drops` reads the node voltages |

`gemsize layout build/vga/sizing.json` draws the block, cell vga, into `build/vga/vga.gds`: a pair core in common centroid, the switches under it, the tail array over a VSS bus pinned at both edges, the loads, the inverters and two p+ rings, with every rail and track on the bias current's path drawn for its current. signoff checks its DRC and LVS and judges every row on its extracted netlist. Because benches on Magic's netlist, one instance per finger, take about ten times as long, `gemsize merge-fingers` writes that netlist with each device's fingers merged into one instance (`build/vga/vga_merged.spice`), and signoff simulates it. `gemsize postlayout specs/vga.toml` runs the ac bench on an extracted netlist with pre_layout = 0, as signoff does, and with pre_layout = 1 on every MOS, and prints both bandwidths beside the overlap that pre_layout = 0 removes. The floorplan, the extracted output capacitance and the bandwidth on both models are in [doc/vga_layout.md](doc/vga_layout.md), and the figures and misses in `signoff/pending`.

`gemsize rules GDS ...` holds the single top cell of each layout to the kit's wide-metal spacing and latch-up rules as the SG13G2 Open Source Layout Rules (Rev. 0.4, sections 5.16, 5.17 and 7.2) state them, because the kit's KLayout deck, which signoff runs, reports neither (VGA block layout, section Layout rules). It runs `src/gemsize/layout/rule_markers.py` in KLayout with the values of the kit's technology file. A space includes a notch inside one shape.

| Rule | Layer | Checked |
|---|---|---|
| M1.e, M1.f | Metal1 | 0.22 µm of space beside a line wider than 0.3 µm over a parallel run of more than 1.0 µm, and 0.6 µm beside one wider than 10 µm over more than 10 µm |
| M2.e to M5.e, M2.f to M5.f | Metal2 to Metal5 | 0.24 µm beside a line wider than 0.39 µm over more than 1.0 µm, and 0.6 µm beside one wider than 10 µm over more than 10 µm |
| LU.b | N+Activ outside NWell | every part within 20 µm of a substrate tie (p+ Activ outside NWell) |

A miss prints `rules: miss CELL/RULE COUNT at (x, y), ...` with the first three places and the rule, and the command ends with `rules: fail` and exit 1. A clean run ends with `rules: pass`, and a layout that cannot be checked exits 2 with `rules: error: ...`. Signoff's faults check draws the block with 0.4 µm tracks at the 0.62 µm pitch (`track_wide`) and without the tie strips inside the tail array (`tail_ties_left_out`), and requires a miss of M3.e and of LU.b.

`gemsize rc specs/vga.toml --netlist RC.spice --merged MERGED.spice --runs DIR` runs `benches/rails.sp` and `benches/ac.sp` at tt, ss_hot and ff_cold on Magic's resistive netlist of cell vga (signoff's `parasitics = "rc"`) and on the merged capacitance-only netlist that signoff simulates, one ngspice run on one core per worker, the resistive netlist with ngspice's KLU solver because the default one takes up to half an hour for an ac run there. It prints the gain, supply current and bandwidth of both netlists side by side and the wall time of every run, because one ac run on the resistive netlist takes minutes where the merged one takes seconds, and the sign-off therefore stays on the merged netlist. The resistive figures are held to the gain_max, supply_current and bandwidth rows of the limits file. The supply current row reads the codes bench, which is not run here, so it is judged on the rails deck's `idd_ma` at code 31, and the output says so. The operating point of each corner is kept at `DIR/CORNER/rails/rails.raw` for `gemsize drops`, and the merged netlist's runs go under `DIR/merged`. A miss prints `rc: miss ROW CORNER VALUE UNIT` and exits 1. A row `gemsize:rc:ROW:CORNER` in `signoff/pending` turns it into `rc: listed ...`, and the command ends with `rc: open` and exit 0, while such a row under which nothing misses exits 1. A run that cannot finish exits 2 with `rc: error: ...`.

`gemsize compare-merged specs/vga.toml --merged MERGED.spice --fingers FINGERS.spice --runs DIR` holds the merged netlist to Magic's capacitance-only netlist of one instance per finger at the same three corners: the supply current of the rails deck (`idd_ma`) within 3 µA, the gain (`gain_max_db`) within 0.01 dB and the bandwidth (`bw_ghz`) within 0.5 %. The kit gives every MOS instance an outer gate fringe (`cfrw`, 2e-16/ng F for a 1 µm wide channel on each side of each finger), so a device written as one-finger instances carries more of it than the same device written with ng = 2 (0.648 fF more on each side of a pair device). The bandwidth is therefore taken on a copy of the merged netlist with four capacitors added before `.ends`, one for each output and input, each the fringe that the per-finger netlist carries between them and the merged one lacks. The command prints the capacitors and the figures of all three netlists. A miss prints `compare: miss FIGURE CORNER` and exits 1, rows `gemsize:compare:FIGURE:CORNER` in `signoff/pending` work as they do for `gemsize rc`, and a run that cannot finish exits 2 with `compare: error: ...`. Both commands refuse a netlist of the wrong kind before any run: a resistive netlist with no resistor under 1 Mohm, a capacitance-only one with such a resistor, a merged one with no device of more than one finger, or a per-finger one with ng above 1.

`gemsize drops specs/vga.toml --netlist RC.spice --op rails.raw --corner NAME` measures the rail drops of Magic's resistive extraction of cell vga (signoff's `parasitics = "rc"`), which a capacitance-only netlist hides. It reads that netlist and the operating point that `benches/rails.sp` writes on it at one corner (`rails.raw`, every node voltage of the block), and holds each item to its budget in the `[drops]` table of the spec file. A node belongs to the net named before the first `__` of its name, and Magic's ties of 1e15 ohm to ground are left out.

| Item | Figure |
|---|---|
| `vss` | highest VSS node above the VSS pin (ground) |
| `vdd` | lowest VDD node below the VDD pin |
| `outp`, `outn` | the highest load terminal of an output above the lowest pair drain on it |
| `tail` | the largest spread of the node voltages of one tail net, t0 to t4 |
| `mirror` | mean source voltage of the MREF fingers less that of the tail fingers, signed, judged by its magnitude |
| `source_lead` | half the resistance between the INP and INN sources of one common source, through its own resistors (from the netlist alone) |

A miss prints `drops: miss ITEM CORNER` and exits 1. A row `gemsize:drops:ITEM:CORNER` in the file named by `--pending` turns it into `drops: listed ITEM CORNER` and the command ends with `drops: open` and exit 0, while such a row under which nothing misses exits 1. A run that cannot measure exits 2 with `drops: error: ...`, and so does a netlist with no resistor on a net that an item reads (VSS, VDD, an output, a tail net or a common source), because a capacitance-only netlist would read no drop and pass every item.

The unit cell's netlist and layout, `build/vga/vga_unit.spice` and `build/vga/vga_unit.gds`, take the unit's devices from `build/vga/sizing.json`, and signoff checks it as its own cell. The block's views other than its netlist and layout are not built yet.

| Port | Use |
|---|---|
| OUTP, OUTN | differential output, to the shared loads |
| INP, INN | differential input |
| B, BN | code bit and its complement (BN from the bit's inverter) |
| VBN | tail bias, from the reference mirror |
| VSS | ground and substrate |

| Device | Role | Drain | Gate | Source |
|---|---|---|---|---|
| MA1, MA2 | pair A | OUTN, OUTP | INP, INN | SA |
| MB1, MB2 | pair B | OUTP, OUTN | INP, INN | SB |
| MSA, MSB | steering switches | SA, SB | B, BN | T |
| MT | tail | T | VBN | VSS |

All are sg13_lv_nmos with their bulk on VSS.

## Set-up

On a fresh machine, from the repository's root, install and run the main job (build the tables, size the VGA, draw the unit cell and the block, extract and merge the block's netlist, then run signoff):

    python3 -m pip install -e '.[test]' && make all signoff

Run the tests:

    make test

`make test` is `python3 -m pytest` followed by `gemsize rules` on both layouts, `gemsize check-lookup` on the tables and `gemsize agree specs/vga.toml`, and first builds whatever of `make all` is missing, because some tests hold the committed benches to `build/vga/sizing.json` and one runs agree on the full tables. CI runs `.ci/run`, which checks the tools, installs, runs both commands, `make drops`, the sign-off, `make postlayout` and `make compare`.

| Target | Runs |
|---|---|
| `make tables` | `gemsize tables specs/vga.toml`, the fifteen tables in `build/tables` |
| `make vga` | `gemsize size specs/vga.toml`, the sizing, predictions and netlist in `build/vga` |
| `make unit` | `gemsize unit build/vga/sizing.json`, the unit's netlist and layout |
| `make layout` | `gemsize layout build/vga/sizing.json`, the block's layout and its region boxes |
| `make fingers` | `signoff extract -D merged=`, Magic's capacitance-only netlist of cell vga, one line per finger, copied to `build/vga/vga_fingers.spice` |
| `make rc` | `signoff extract -D merged= -D parasitics=rc`, Magic's netlist with wire resistance, copied to `build/vga/vga_rc.spice` |
| `make merged` | `gemsize merge-fingers` on Magic's netlist, the netlist that signoff simulates |
| `make postlayout` | `gemsize postlayout specs/vga.toml` on the merged netlist and on Magic's, the bandwidth with pre_layout 0 and 1 |
| `make compare` | `gemsize compare-merged`, the merged netlist against Magic's at three corners |
| `make resistive` | `gemsize rc`, the operating point and the ac bench on the resistive netlist at three corners |
| `make drops` | `make resistive`, then `gemsize drops` at ss_hot and ff_cold against the spec file's `[drops]` budget |
| `make rules` | `gemsize rules` on the layouts of cells vga and vga_unit |
| `make layout-picture` | `python3 -m gemsize.layout.picture`, which redraws `doc/vga_layout.png` from the block's GDS |
| `make check-lookup` | `gemsize check-lookup --pending signoff/pending` on the tables |
| `make agree` | `gemsize agree specs/vga.toml`, the predictions against ngspice at three corners |
| `make mismatch` | `gemsize mismatch specs/vga.toml`, the mismatch samples of each device group (about 4 minutes on 8 cores); not part of `make test` |
| `make small-tables` | the small tables at tt, ss_hot and ff_cold committed in `tests/cases/tables` for the fast tests |
| `make table-plots` | `python3 -m gemsize.plots`, which redraws `doc/tables` (matplotlib, from the `test` extra) |
| `make signoff` | `signoff run signoff/vga.toml` |

check-lookup exits 0 when every point is within its tolerance or listed in `signoff/pending`, 1 on an unlisted miss or a pending row that no longer misses, and 2 when it cannot run.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, one row each with its reason.

## Requirements

Tools expected on PATH:

| Tool | Used for |
|---|---|
| ngspice | tables, agreement runs, benches |
| klayout | the kit's SG13_dev PCells (`klayout -zz -r`); DRC in signoff |
| magic | extraction in signoff (LVS and parasitics) |
| netgen | LVS in signoff |
| signoff | judges what the project built; the project needs it |

The kit ihp-sg13g2 under `$PDK_ROOT` (default `/opt/pdk`).

Python 3.11 or newer. numpy, scipy, pandas, spicelib and gdstk install from PyPI with the command above; the `test` extra adds pytest, matplotlib and Pillow (for the table plots).
