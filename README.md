# gemsize

gemsize sizes, netlists and draws the baseband VGA of a pulse-radar receiver in IHP SG13G2.

The VGA is five binary-weighted (1, 2, 4, 8, 16) current-commutating cells built from 31 identical units, summed into one pair of rppd load resistors to VDD. A 5-bit code k sets a signed gain A(k) = (2k − 31)·Au, so codes 31 and 0 are full scale with opposite sign, and the DC current does not change with the code.

The tool builds gm/ID tables from ngspice for each corner, sizes the block from a spec file against the sign-off limits, writes the netlist and its predictions, and draws the layout with gdstk around the kit's SG13_dev PCells (instantiated in KLayout). The findings of the plan's design review, and the checks that cover them, are in [doc/design_review.rst](doc/design_review.rst).

## What is built now

The gm/ID tables and the unit cell `vga_unit`.

`make all` builds the tables and the unit. `gemsize tables specs/vga.toml` runs ngspice once for each corner of `signoff/vga.limits.toml` and each of sg13_lv_nmos and sg13_lv_pmos, ten runs in parallel, and writes `build/tables/CORNER/DEVICE.npz` with a `.json` that names the corner, the model section, the kit and ngspice versions and the command. Each run holds one device for every pair of length and source-bulk voltage and sweeps VGS and VDS in one nested DC sweep.

| Axis | Values |
|---|---|
| L | 0.13, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, 3.0 µm |
| VSB | 0 to 0.8 V in 0.1 V |
| VDS | 0 to 1.2 V in 50 mV |
| VGS | 0 to 1.2 V in 10 mV |

The devices are drawn with the fingers of `specs/vga.toml` (two fingers of 3.25 µm sharing a drain). The tables hold ID, gm, gds, gmb, VTH, VDSAT, the thermal and flicker noise current densities and the node capacitances Cgg, Cgs, Cgd, Cdd and Css, which add PSP's overlap and junction terms to its intrinsic ones. Lookups are per µm of width, interpolated linearly in log L and in the three voltages, and a point off the grid raises an error. PMOS values are magnitudes.

`gemsize check-lookup` holds the lookups against direct ngspice operating points at the points of `tests/cases/offgrid.csv`, which lie between the grid lines, and one drain capacitance against an AC run. `make test` runs pytest and then check-lookup, whose misses are rows of `signoff/pending`. Plots of the tables are in [doc/tables](doc/tables/README.md).

The unit cell's netlist and layout, `build/vga/vga_unit.spice` and `build/vga/vga_unit.gds`, come from the first-cut sizes in `specs/unit_first_cut.json`, and `make signoff` runs signoff on it. The sizer, the full block and its views are not built yet.

| Port | Use |
|---|---|
| OUTP, OUTN | differential output, to the shared loads |
| INP, INN | differential input |
| B, BN | code bit and its complement (BN from the bit's inverter) |
| VBN | tail bias, from the reference mirror |
| VSS | ground and substrate |

| Device | Role | Drain | Gate | Source | First cut W/L (µm), ng |
|---|---|---|---|---|---|
| MA1, MA2 | pair A | OUTN, OUTP | INP, INN | SA | 6.5/0.13, 2 |
| MB1, MB2 | pair B | OUTP, OUTN | INP, INN | SB | 6.5/0.13, 2 |
| MSA, MSB | steering switches | SA, SB | B, BN | T | 8/0.13, 4 |
| MT | tail | T | VBN | VSS | 16/0.5, 8 |

All are sg13_lv_nmos with their bulk on VSS.

## Set-up

On a fresh machine, from the repository's root, install and run the main job (build the tables and the unit cell's netlist and layout, then sign the unit off):

    python3 -m pip install -e '.[test]' && make all signoff

Run the tests:

    make test

`make test` is `python3 -m pytest` followed by `gemsize check-lookup` on the tables, and builds the tables first if they are missing. CI runs `.ci/run`, which checks the tools, installs, and runs both commands and the sign-off.

| Target | Runs |
|---|---|
| `make tables` | `gemsize tables specs/vga.toml`, the ten tables in `build/tables` |
| `make unit` | `gemsize unit specs/unit_first_cut.json`, the unit's netlist and layout |
| `make check-lookup` | `gemsize check-lookup --pending signoff/pending` on the tables |
| `make small-tables` | the small table committed in `tests/cases/tables` for the fast tests |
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
