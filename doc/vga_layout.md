# VGA block layout

Cell vga is drawn by `gemsize layout build/vga/sizing.json --out build/vga` (`make layout`, src/gemsize/layout/block.py). The generator places the kit's SG13_dev PCells, drawn in KLayout, and draws every strap, bar, via, track, ring and pin with gdstk. It writes build/vga/vga.gds and build/vga/vga_regions.json, the boxes that the picture below marks. The figures in this note come from the layout of commit 7cb7613 and the runs named beside them.

![Block layout](vga_layout.png)

The picture is drawn by `make layout-picture` (src/gemsize/layout/picture.py) from build/vga/vga.gds.

## Floorplan

| Region | Contents | Size (µm) |
|---|---|---|
| pair core | the 124 pair devices, in 33 slots of 4 rows, with dummies, inside a p+ ring | 58.0 × 50.4 |
| switches | 4 rows of 33 switch halves, two bands of bit lines | 56.4 × 35.6 |
| tail array | 28 rows of 16 duos (2 fingers of MT or MREF each) with dummy lines | 81.2 × 154.5 |
| loads | 6 rppd segments of 2/3.7 µm above the core's right end | 18.4 × 11.9 |
| inverters | 5 NMOS and 5 PMOS in an n-well with its own tap | 20.6 × 14.3 |
| block | all of the above inside a second p+ ring | 85.94 × 275.48 |

The block covers 23,675 µm², against the area stretch row of 20,000 µm². The tail array is half of it. Its gate area is fixed by the sizer (5,668 µm² for the 31 tails and MREF), and the rest is contacts, bars and the tracks between rows.

## Pair core

The core holds only the devices whose drains are on OUTP or OUTN. Each of its four rows holds one device of every unit, so that a row has a single drain net:

| Row (bottom to top) | Device | Drain | Gate | Source |
|---|---|---|---|---|
| 1 | MA1 | OUTN | INP | SA |
| 2 | MB1 | OUTP | INP | SB |
| 3 | MB2 | OUTN | INN | SB |
| 4 | MA2 | OUTP | INN | SA |

A and B devices take rows 1 and 4 and rows 2 and 3, so both share the centroid of their slot. The 33 slots hold the five cells in common centroid about the middle slot. The LSB takes the middle slot and every other bit takes mirrored pairs of slots, spread as a binary ruler (bit 4 at odd distances from the middle, bit 3 at distances 2, 6, 10 and 14, bit 2 at 4 and 12, bit 1 at 8). The two end slots hold dummy units, and a dummy line of pair devices lies below row 1 and above row 4. Every dummy has its gate, source and drain on VSS.

Each output runs on two Metal3 tracks, one over each of its rows' drains, joined by a Metal4 line at the core's right edge, where a VSS line runs between the two output lines. The outputs never run side by side. An output track keeps 1.2 µm from any other track, against 0.22 µm between ordinary tracks. Each unit's SA and SB leave its slot on Metal4 lines straight down through the core's ring to its switches, and they are the only nets that cross into the core from below.

## Switches, tails and mirror

Each switch is drawn as two halves of 2 fingers, so that a half fits under its slot. The MSA halves take the two upper rows and the MSB halves the two lower rows, and every unit's switches sit under its own slot. The tails of one bit share one net, Tk, as the block's netlist joins them (`vga_slice`), so that five Metal4 lines carry T0 to T4 from the switches' bands to the tail array.

The tail array is one Activ per row: a dummy finger at each end and 16 duos between, all gates on one strap at IREF except the dummies'. The 434 tail duos and the 2 MREF duos take the cells of a 28 × 16 grid in point symmetry about its centre, so that every bit's duos and MREF's share the array's centroid. MREF takes the two cells nearest the centre, the 12 dummy duos the farthest, and the bits are spread over the rings between. A dummy line of the same fingers lies below and above the array, and a p+ tie strip separates it from the switches.

## Loads, inverters and rings

The two loads are split into two segments each of 2/3.7 µm, placed as dummy, P, N, N, P, dummy above the core's right end, with the outputs on tracks above them and VDD below. The dummy segments have both ends on VSS. The five inverters sit in one row, NMOS first and PMOS in an n-well with an ntap1 on VDD. One p+ ring on VSS surrounds the core, and another surrounds the block.

The pins are labelled on Metal3 in the netlist's port order. VSS, IREF, INP and INN come in from the left edge, and VDD and B0 to B4 from the right edge. OUTP and OUTN are pinned on their load tracks, because a track to the block's edge would only add to the output pole.

## Output capacitance

Magic's extraction in the CI run of commit 7cb7613 (`make merged`, which runs `signoff extract -D merged= signoff/vga.toml vga`) puts on each output:

| Coupled to | OUTP (fF) | OUTN (fF) |
|---|---|---|
| VSS | 16.8 | 15.5 |
| each unit's SA and SB | 45.9 | 48.3 |
| INP and INN | 6.5 | 6.7 |
| VDD | 0.1 | 0.5 |
| the other output (counts twice) | 0.3 | 0.3 |
| half circuit, other output twice | 70.0 | 72.8 |

The SA and SB share is about 0.75 fF for each of the 62 pair devices on an output, close to the 0.67 fF that the unit cell's extraction gives for one device. We attribute it to the drain's Metal1 strip beside the two source strips inside each PCell, which any floorplan of these devices pays. It was not isolated by an extraction of its own. The first draw of this floorplan, with output tracks 0.22 µm from a VSS track, a pin track to the block's edge and the two output lines side by side, gave 102.5 and 113.0 fF with 9.2 fF between the outputs. With the wider spacing and the output pins on the load tracks, but the output lines still side by side (commit 21a668e), 1.8 fF remained between the outputs.

The sizer counts 50 fF per output and the layout budget leaves 18.7 fF at ss_hot, so this layout misses the bandwidth row at ss_hot. Feeding the extracted capacitance back into the sizer is the third recorded attempt on the row.

## Bandwidth on both models

`make postlayout` runs the ac bench on the extracted block with pre_layout = 0, as signoff does, and with pre_layout = 1 on every MOS, at the three binding corners. The figures below come from the CI run of commit 7cb7613.

| Corner | Merged, pre_layout 0 (GHz) | Merged, pre_layout 1 (GHz) | Per finger, pre_layout 0 (GHz) | Per finger, pre_layout 1 (GHz) |
|---|---|---|---|---|
| tt | 1.0339 | 0.9780 | 0.9896 | 0.9382 |
| ss_hot | 0.9959 | 0.9445 | 0.9534 | 0.9062 |
| ff_cold | 1.0734 | 1.0127 | 1.0272 | 0.9714 |

The gain is 12.685, 12.052 and 13.024 dB at tt, ss_hot and ff_cold on every netlist, and signoff's own ac runs on the merged netlist give the same bandwidths to four digits. pre_layout = 0 removes the gate-drain overlap of every pair device, 56.1, 53.9 and 58.4 fF on each output at tt, ss_hot and ff_cold, by the kit's own overlap parameters (`gemsize postlayout`, hand calculation held to a one-finger simulation in its tests). Magic puts 6.5 to 6.7 fF back between each output and the inputs. The pre_layout = 1 run is therefore the one that the layout budget and the next attempt are judged on.

## Merged fingers

Magic writes one instance per finger, 1,690 MOS lines for this block. On the layout of commit 21a668e, one codes run at tt took 112 s on that netlist against 11 s on the merged one, on a loaded machine, and gave the same supply current (3.93148 mA at every code) and DNL within 3.4e-5 LSB. The block is therefore signed off on Magic's netlist with each device's fingers merged into one instance (`gemsize merge-fingers`, `make merged`), and the times are in `doc/ci_time.md`. The merged netlist keeps every capacitor and has 204 MOS instances. signoff's `extracted` key names it, and `-D merged=` gives Magic's own netlist back.

The two netlists give the same gain, but the merged one has 4.5 % more bandwidth (1.0339 against 0.9896 GHz at tt). The kit gives each instance a gate fringe capacitance that is divided by its finger count (`cfrw = 2e-16/ng`), so a pair device written as two one-finger instances carries 0.65 fF more on each side than the same device written with ng = 2, 40.2 fF for the 62 devices on an output. On the layout of commit 21a668e, adding four capacitors of 20.09 fF to the merged netlist gave 0.9883 GHz at tt, against 0.9880 GHz on the per-finger netlist. The schematic and the sizer's tables use the two-finger device, so the merged netlist models the pair as they do. Which of the two the silicon follows was not determined here.

## Known limits

- Signoff extracts capacitance only, so the gain after extraction carries no wire resistance. The tail array's VSS runs on a Metal3 track over every row with a stub at every source strip, and MREF sits in the middle of the same rows, but the drop between the tails and MREF was not computed.
- The tail array's dummies sit at the farthest cells by the plan's weighting of rows against columns, which follows the drawn pitches (5.16 µm rows, 4.76 µm duos).
- The design must have even finger counts for the pair, the switches, MT and MREF, and MT's and MREF's fingers must share width and length. `check_design` refuses anything else, and a tail whose fingers are too short for a Metal2 stub at every strip is refused when it is drawn.
