# VGA block layout

Cell vga holds the 31 units of the VGA, its reference mirror, its two loads and its five bit inverters in one floorplan. The pair devices sit in a common-centroid core with the output tracks over their drains, the switches below the core, the tails and MREF in one array below the switches, and the loads and inverters above the core. Every rail and track that carries the block's 4 mA is drawn for its current and its drop. The layout is drawn by `gemsize layout build/vga/sizing.json --out build/vga` (`make layout`, src/gemsize/layout/block.py), which places the kit's SG13_dev PCells, drawn in KLayout, and draws every strap, bar, via, track, ring and pin with gdstk. It writes build/vga/vga.gds and build/vga/vga_regions.json, the boxes that the picture below marks. The figures in this note come from the layout of commit 883db45 and the runs named beside them, mostly its CI run from a fresh clone.

![Block layout](vga_layout.png)

The picture is drawn by `make layout-picture` (src/gemsize/layout/picture.py) from build/vga/vga.gds.

## Floorplan

| Region | Contents | Size (µm) |
|---|---|---|
| VSS bus | Metal3 and Metal4, 3 µm, under the tail array from edge to edge | 92.9 × 3.0 |
| tail array | 28 rows of 16 duos (2 fingers of MT or MREF each) with dummy lines and three tie strips, under nine VSS straps | 81.2 × 155.3 |
| switches | 4 rows of 33 switch halves, two bands of bit and tail tracks, a tie strip | 56.4 × 44.1 |
| pair core | the 124 pair devices, in 33 slots of 4 rows, with dummies, inside a p+ ring | 58.0 × 60.8 |
| loads | 6 rppd segments of 2/3.7 µm above the core's right end | 18.4 × 17.2 |
| inverters | 5 NMOS and 5 PMOS in an n-well with its own tap | 20.6 × 14.2 |
| block | all of the above inside a second p+ ring | 92.9 × 304.0 |

The block covers 28,238 µm², against the area stretch row of 20,000 µm² (23,675 µm² before the rails were widened, 28,138 µm² before the tie strips). The tail array is 45 % of it. Its gate area is fixed by the sizer (5,668 µm² for the 31 tails and MREF), and the rest is contacts, bars and the tracks between rows.

## Pair core

The core holds only the devices whose drains are on OUTP or OUTN. Each of its four rows holds one device of every unit, so that a row has a single drain net:

| Row (bottom to top) | Device | Drain | Gate | Source |
|---|---|---|---|---|
| 1 | MA1 | OUTN | INP | SA |
| 2 | MB1 | OUTP | INP | SB |
| 3 | MB2 | OUTN | INN | SB |
| 4 | MA2 | OUTP | INN | SA |

A and B devices take rows 1 and 4 and rows 2 and 3, so both share the centroid of their slot. The 33 slots hold the five cells in common centroid about the middle slot. The LSB takes the middle slot and every other bit takes mirrored pairs of slots, spread as a binary ruler (bit 4 at odd distances from the middle, bit 3 at distances 2, 6, 10 and 14, bit 2 at 4 and 12, bit 1 at 8). The two end slots hold dummy units, and a dummy line of pair devices lies below row 1 and above row 4. Every dummy has its gate, source and drain on VSS. A p+ tie strip runs under the VSS track of the middle band, joined to the ring at both ends, because the rows grew taller than the kit's 20 µm latch-up reach (LU.b) from the ring.

Ordinary Metal3 tracks are 0.38 µm wide at a 0.62 µm pitch, just under the 0.39 µm beyond which Mn.e asks 0.24 µm of space. Each output runs on two Metal3 tracks of 1.2 µm, one over each of its rows' drains, joined by a Metal4 line at the core's right edge, where a VSS line runs between the two output lines. The outputs never run side by side. An output track keeps 1.2 µm from any other track. Each unit's SA and SB leave its slot on Metal4 lines of 0.44 µm straight down through the core's ring to its switches, doubled on Metal5 across the core, and they are the only nets that cross into the core from below. Each pair device reaches its line through a stack of four cuts on every via level, on a source bar made tall enough to hold them.

## Switches, tails and mirror

Each switch is drawn as two halves of 2 fingers, so that a half fits under its slot. The MSA halves take the two upper rows and the MSB halves the two lower rows, and every unit's switches sit under its own slot. A p+ tie strip runs between the MSB and MSA rows and reaches VSS through a via stack under the left channel's VSS line, because the middle rows lie more than 20 µm from the tie strip under the switches and from the core's ring. The tails of one bit share one net, Tk, as the block's netlist joins them (`vga_slice`). Five Metal4 lines in the left channel, doubled on Metal5, carry T0 to T4 from the switches' bands to the tail array.

The tail array is one Activ per row: a dummy finger at each end and 16 duos between, all gates on one strap at IREF except the dummies'. The 434 tail duos and the 2 MREF duos take the cells of a 28 × 16 grid in point symmetry about its centre, so that every bit's duos and MREF's share the array's centroid. MREF takes the two cells nearest the centre, the 12 dummy duos the farthest, and the bits are spread over the rings between. A dummy line of the same fingers lies below and above the array, and a p+ tie strip separates it from the switches. The block ring and that strip reach only three rows at each end of the array within 20 µm, so three more strips run across it, under rows 7, 15 and 23 (the lower dummy line is row 0). Each lies 0.22 µm (M1.e) above the row below it, and its Metal1 abuts the VSS bar of the row above it. The layout places each strip as high as the rows under it allow (`tail_row_bases`), and at the drawn rows the three fall symmetric about the array's centre.

## Loads, inverters and rings

The two loads are split into two segments each of 2/3.7 µm, placed as dummy, P, N, N, P, dummy above the core's right end, with the outputs on tracks above them and VDD below. The dummy segments have both ends on VSS. Each segment end reaches its track through a Metal1 reach of 0.82 µm beyond the PCell's contact pad, an array of Via1 cuts, a Metal2 plate with a 0.6 µm neck where it crosses other tracks, and an array of Via2 cuts. The five inverters sit in one row, NMOS first and PMOS in an n-well with an ntap1 on VDD. One p+ ring on VSS surrounds the core, and another surrounds the block.

The pins are labelled on Metal3 in the netlist's port order. VSS is pinned at both ends of its bus, on the left and right edges. IREF, INP and INN come in from the left edge, and VDD and B0 to B4 from the right edge. OUTP and OUTN are pinned on their load tracks, because a track to the block's edge would only add to the output pole.

## Rails and current-carrying wires

The bias current flows from the VDD pin through the loads, the output tracks, the pairs, the SA and SB lines, the switches and the tail nets to the tails, and returns through VSS. Every wire on that path is sized for its current and its drop. The sheet and via resistances are those of the kit's extraction rules for Magic, which equal the typical values of the SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14: 0.110 Ω/sq for Metal1, 0.088 Ω/sq for Metal2 to Metal5, 0.018 Ω/sq for TopMetal1, 9 Ω for each Via1 to Via4 cut and 17 Ω for each contact. The current limits are those of section 2.15 (11 years at 105 °C): 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5 wider than 0.3 µm, and 0.4 mA for each via cut.

| Wire | Current | Drawn as | Density |
|---|---|---|---|
| VSS straps over the tail array | 3.9 mA into nine straps | Metal4, 2.0 µm, Via3 arrays on every row's VSS track | 0.22 mA/µm |
| VSS bus | 3.9 mA to two pins | Metal3 and Metal4, 3.0 µm each, edge to edge | 0.33 mA/µm |
| T4 line (T0 to T3 scaled by weight) | 2.0 mA | Metal4 and Metal5, 4.0 µm each (0.8, 1.0, 1.4, 2.4 µm) | 0.25 mA/µm |
| T4 band track in the switches | 2.0 mA | Metal3, 2.4 µm (0.6, 0.6, 0.8, 1.2 µm for T0 to T3) | 0.83 mA/µm |
| SA and SB lines | 126 µA each | Metal4 0.44 µm and Metal5 0.44 µm, 4-cut stacks | 0.14 mA/µm |
| output lines | 2.0 mA each | Metal4 and Metal5, 2.0 µm each | 0.5 mA/µm |
| output tracks in the core | 1.0 mA each | Metal3, 1.2 µm | 0.83 mA/µm |
| VDD track under the loads | 3.9 mA | Metal3, 4.0 µm, out to the VDD pin | 0.98 mA/µm |
| load plates | 1.0 mA each | 12 Via1 and 8 to 12 Via2 cuts, Metal2 with a 0.6 µm neck | 0.13 mA a cut, 1.7 mA/µm in the neck |

Every wire stays under its density limit, and all but the plates' necks at or under half of it. We kept the necks narrow because the plates of the OUTP and dummy segments cross the OUTN track on their way up. Wherever a line lands on a track, the overlap is filled with cuts, and an array of more than three cuts in both directions takes the wider spacing of V1.b1 and Vn.b1.

### Drop budget

The gain row binds at ss_hot, where the sizer leaves 0.05 dB of margin (the spec file's `margins.gain_db`). That margin is the whole budget for what extraction can take from the gain, so the following add up to at most 0.05 dB:

| Term | Budget | Price | Share of 0.05 dB |
|---|---|---|---|
| error of the signed-off netlist against Magic's | 0.01 dB | tolerance of `gemsize compare-merged` | 0.010 dB |
| MREF's mean source voltage against the tails' | 0.5 mV | 0.024 dB per mV | 0.012 dB |
| a pair device's source lead | 4.5 Ω | 0.05 dB per 8 Ω at gm 0.7 mS | 0.028 dB |

The prices are those of the VGA sizing report, section How the sizer spends the budget. With MREF's source the higher, the same drop lifts every tail current instead, by 5.5 µA at ff_cold for 0.5 mV, inside the 14 µA that the sizer leaves below 4 mA there. MREF sits at the array's centre, and the straps collect the array's VSS from every row down to a bus that is fed from both edges, so the centre's drop stays close to the array's mean.

The other drops cost headroom. At ss_hot the tail keeps 56 mV of VDS above VDSAT, which the VSS rise and the tail nets' drop share, and the pair keeps 108 mV at the low end of a 300 mVppd swing, which the VDD and output drops share. The budget is written in the spec file's `[drops]` table, and `gemsize drops` holds the extracted drops to it.

| Item | Budget | ss_hot | ff_cold |
|---|---|---|---|
| VSS rise | 5 mV | 3.4 mV | 3.4 mV |
| VDD fall | 10 mV | 5.8 mV | 5.9 mV |
| OUTP, load terminal to farthest drain | 40 mV | 15.9 mV | 16.1 mV |
| OUTN, load terminal to farthest drain | 40 mV | 18.0 mV | 18.2 mV |
| spread of a tail net (T4) | 10 mV | 7.4 mV | 7.5 mV |
| MREF's mean source against the tails' | 0.5 mV | +0.003 mV | +0.003 mV |
| source lead | 4.5 Ω | 10.3 Ω | 10.3 Ω |

The figures come from `make drops` in the CI run of commit 883db45. Before the tie strips, the same command in the CI run of commit cb01318 gave 3.6 mV of VSS rise and +0.125 mV for MREF's source at ss_hot. On the first layout (commit 0111c8d) the same command gave 113 mV of VSS rise, 114 mV of VDD fall, 79 and 92 mV along the outputs, 76 mV across T4, +5.9 mV of mirror drop and a source lead of 32.7 Ω at ss_hot.

The output drop costs gain as well as headroom, which the budget above does not price. It lowers the pair's VDS, and at a 0.13 µm length the pair's output conductance rises steeply as VDS falls. On an earlier draw with 0.4 µm output tracks in the core and 1.2 µm output lines (not committed), the outputs dropped 33 and 37 mV at ss_hot. Setting every resistor on OUTP and OUTN of Magic's RC netlist to 1 mΩ raised the gain at 10 MHz and code 31 from 11.79 to 11.98 dB, those of SA and SB by 0.05 dB, and those of VDD, of VSS and the tail nets, or of the inputs by less than 0.01 dB. Widening the output tracks to 1.2 µm and the lines to 2.0 µm halved the drop and gained 0.14 dB, and cost 10 to 13 fF on each output, about 1.2 % of bandwidth at ss_hot (0.985 against 0.973 GHz on the merged netlist).

The source lead is the one budget the layout misses. Half the resistance between the INP and INN devices' sources of one common source is 10.3 Ω, against 4.5 Ω. The current runs through two stacks of three via levels and along the Metal4 and Metal5 lines between rows 1 and 4, because the common centroid puts MA1 and MA2 three rows apart. Single cuts gave 32.7 Ω on the first layout. On an earlier draw, not committed, Metal2 rails beside the source strips roughly halved the figure but coupled each pair device's drain strip to SA and SB, 24 to 48 fF more on each output, and we dropped them.

## Wire resistance

signoff extracts wire resistance for a cell with `parasitics = "rc"`, and `-D parasitics=rc` turns it on for cell vga (`make rc`). A whole sign-off on that netlist does not fit the CI budget (CI time, section Sign-off with wire resistance), so the block stays signed off on the finger-merged capacitance-only netlist. CI runs `make drops`, which runs `gemsize rc` (the operating point and the ac bench on Magic's RC netlist at the three binding corners, beside the merged netlist's, with ngspice's KLU solver on the RC netlist) and then `gemsize drops` at ss_hot and ff_cold.

| Corner | Gain, merged C (dB) | Gain, RC (dB) | Supply current, merged C (mA) | Supply current, RC (mA) | Bandwidth, merged C (GHz) | Bandwidth, RC (GHz) |
|---|---|---|---|---|---|---|
| tt | 12.685 | 12.575 | 3.9315 | 3.9127 | 1.0107 | 0.8846 |
| ss_hot | 12.052 | **11.926** | 3.9269 | 3.9086 | 0.9735 | **0.8626** |
| ff_cold | 13.024 | 12.916 | 3.9864 | 3.9659 | 1.0494 | **0.9091** |

The figures come from `make drops` in the CI run of commit 883db45. The supply current is the rails deck's at code 31. On the first layout the RC netlist gave 10.557 dB and 3.474 mA at ss_hot and 4.069 mA at ff_cold, over the supply current row. The gain now misses the row at ss_hot by 0.07 dB, because the source leads and the output drop take more than the 0.05 dB margin (section Drop budget). The bandwidth on the RC netlist is 11 to 13 % under the merged netlist's and 9 % under Magic's per-finger capacitance-only netlist's at tt (0.968 GHz), so wire resistance in the output's and the sources' paths lowers the pole too. That was not traced to a net here. Every miss stands in `signoff/pending` as a `gemsize:rc` row.

## Output capacitance

Magic's extraction of the layout of commit cb01318 (`make merged`, which merges the fingers of `make fingers`) puts on each output:

| Coupled to | OUTP (fF) | OUTN (fF) |
|---|---|---|
| VSS | 24.6 | 23.1 |
| each unit's SA and SB | 51.3 | 57.5 |
| INP and INN | 6.4 | 6.5 |
| VDD | 1.2 | 1.9 |
| the bit lines | 0.0 | 1.7 |
| the other output (counts twice) | 2.5 | 2.5 |
| half circuit, other output twice | 88.6 | 95.8 |

The layout of commit 883db45 gives the same figures within 0.1 fF (a script run on its merged netlist, not kept). The first layout (commit 7cb7613) gave 70.0 and 72.8 fF. The SA and SB share is mostly the drain's Metal1 strip beside the two source strips inside each PCell, about 0.75 fF for each of the 62 pair devices on an output. The rest of the rise comes from the wider output tracks and lines and the load plates. The sizer counts 50 fF per output and the layout budget leaves 18.7 fF at ss_hot, so this layout misses the bandwidth row at ss_hot, and feeding the extracted capacitance back into the sizer is the third recorded attempt on the row.

## Bandwidth on both models

`make postlayout` runs the ac bench on the extracted block with pre_layout = 0, as signoff does, and with pre_layout = 1 on every MOS, at the three binding corners, on the merged and on Magic's per-finger netlist.

| Corner | Merged, pre_layout 0 (GHz) | Merged, pre_layout 1 (GHz) | Per finger, pre_layout 0 (GHz) | Per finger, pre_layout 1 (GHz) |
|---|---|---|---|---|
| tt | 1.0107 | 0.9574 | 0.9682 | 0.9191 |
| ss_hot | 0.9735 | 0.9244 | 0.9328 | 0.8876 |
| ff_cold | 1.0494 | 0.9911 | 1.0052 | 0.9517 |

The figures come from `make postlayout` in the CI run of commit 883db45. The gain is 12.685, 12.052 and 13.024 dB at tt, ss_hot and ff_cold on every netlist, and signoff's own ac runs on the merged netlist give the same bandwidths to four digits. pre_layout = 0 removes 56.1, 53.9 and 58.4 fF of gate-drain overlap from each output at tt, ss_hot and ff_cold, and Magic puts 6.4 to 6.5 fF back between each output and the inputs.

The overlap comes from the kit's own overlap parameters (`gemsize postlayout`, hand calculation held to a one-finger simulation in its tests). The pre_layout = 1 run is therefore the one that the layout budget and the next attempt are judged on.

## Merged fingers

Magic writes one instance per finger, 1,690 MOS lines for this block. The block is signed off on Magic's netlist with each device's fingers merged into one instance (`gemsize merge-fingers`, `make merged`), which keeps every capacitor and has 204 MOS instances. signoff's `extracted` key names it, and `-D merged=` gives Magic's own netlist back.

The kit gives each instance a gate fringe capacitance that is divided by its finger count (`cfrw = 2e-16/ng`), so a pair device written as two one-finger instances carries 0.65 fF more on each side than the same device written with ng = 2, 20.09 fF between each output and each input. The schematic and the sizer's tables use the two-finger device, so the merged netlist models the pair as they do. Which of the two the silicon follows was not determined here. `make compare` (`gemsize compare-merged`) holds the merged netlist to Magic's at the three binding corners on every layout: the supply current within 3 µA, the gain within 0.01 dB, and the bandwidth within 0.5 % once the four fringe capacitors are added to the merged netlist.

| Corner | Supply current, merged and per finger (mA) | Gain, merged and per finger (dB) | Bandwidth, merged with fringe (GHz) | Bandwidth, per finger (GHz) | Error |
|---|---|---|---|---|---|
| tt | 3.93148, 3.93148 | 12.6855, 12.6854 | 0.9685 | 0.9682 | +0.028 % |
| ss_hot | 3.92688, 3.92688 | 12.0519, 12.0519 | 0.9330 | 0.9328 | +0.026 % |
| ff_cold | 3.98642, 3.98643 | 13.0240, 13.0240 | 1.0055 | 1.0052 | +0.030 % |

The figures come from `make compare` in the CI run of commit 883db45. Without the fringe capacitors the merged netlist gives 1.0107, 0.9735 and 1.0494 GHz.

## Layout rules

signoff's drc check runs the kit's KLayout deck, and the block passes it. That deck does not report two of the kit's rules as the SG13G2 Open Source Layout Rules (Rev. 0.4, sections 5.16, 5.17 and 7.2) state them:

- M1.e, M1.f, Mn.e and Mn.f, the wider space beside a wide metal line. The deck measures the metal against its own wide part with KLayout's default shielding, so the metal's own edges hide every pair. Two Metal3 lines 0.4 µm wide at 0.22 µm pass it.
- LU.b, the 20 µm from any part of N+Activ to a substrate tie. The deck flags an Activ only when no part of it comes within reach of a tie, so a row that reaches one at its end passes.

`gemsize rules` checks both as the rules state them, on cells vga and vga_unit, in `make test`. On the layout of commit 53211ff it reports 192 places of M3.e, between the 0.4 µm tracks that then sat at the 0.62 µm pitch, and 82 of LU.b, in the middle rows of the tail array and between the switch rows. The 0.38 µm tracks and the tie strips of sections Pair core and Switches, tails and mirror clear both. The kit's deck, run by its run_drc.py on every table but density, still finds nothing in the block, and signoff's drc and lvs pass.

## Known limits

- The source lead misses its budget (section Drop budget), and the gain on Magic's RC netlist misses the gain row at ss_hot (section Wire resistance). Both stand in `signoff/pending`.
- `gemsize rules` covers only the two rules above. The kit's deck was not read for other rules that it misses in the same way.
- The output wiring trades bandwidth for DC drop, and the split chosen here is one of two draws compared, not an optimum.
- The tail array's dummies sit at the farthest cells by the plan's weighting of rows against columns, which follows the drawn pitches (5.16 µm rows, 4.76 µm duos).
- The design must have even finger counts for the pair, the switches, MT and MREF, and MT's and MREF's fingers must share width and length. `check_design` refuses anything else, and a tail whose fingers are too short for a Metal2 stub at every strip is refused when it is drawn.
