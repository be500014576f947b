# gemsize

gemsize sizes, netlists and draws the baseband VGA of a pulse-radar receiver in IHP SG13G2.

The VGA is five binary-weighted (1, 2, 4, 8, 16) current-commutating cells built from 31 identical units, summed into one pair of rppd load resistors to VDD. A 5-bit code k sets a signed gain A(k) = (2k − 31)·Au, so codes 31 and 0 are full scale with opposite sign, and the DC current does not change with the code.

The tool builds gm/ID tables from ngspice for each corner, sizes the block from a spec file against the sign-off limits, writes the netlist and its predictions, and draws the layout with gdstk around the kit's SG13_dev PCells (instantiated in KLayout). The findings of the plan's design review, and the checks that cover them, are in [doc/design_review.rst](doc/design_review.rst).

## What is built now

The unit cell `vga_unit`: `make all` writes its netlist and layout, `build/vga/vga_unit.spice` and `build/vga/vga_unit.gds`, from the first-cut sizes in `specs/unit_first_cut.json`, and `make signoff` runs signoff on it. The tables, the sizer, the full block and its views are not built yet.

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

On a fresh machine, from the repository's root, install and run the main job (build the unit cell's netlist and layout, then sign it off):

    python3 -m pip install -e '.[test]' && make all signoff

Run the tests:

    make test

`make test` is `python3 -m pytest`. CI runs `.ci/run`, which checks the tools, installs, and runs both commands and the sign-off.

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

Python 3.10 or newer. numpy, scipy, pandas, spicelib and gdstk install from PyPI with the command above; the `test` extra adds pytest and matplotlib.
