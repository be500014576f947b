# VGA sizing

The VGA is sized by `gemsize size specs/vga.toml` against the rows of `signoff/vga.limits.toml` at the three binding corners tt, ss_hot and ff_cold at once. Every figure in this note comes from that command at commit 9f10580, on the full tables that `make tables` builds at the same commit, and is read from `build/vga/sizing.json` and the table the command prints. The compression figures come from the same command at commit 5a43c6b, which changed only the compression model, and the design and every other prediction came out the same. Where a figure comes from another run, the run is named beside it.

## Design point

| Device | Role | W/L (µm) | Fingers |
|---|---|---|---|
| MA1, MA2, MB1, MB2 | pair devices of each unit | 6.5/0.13 | 2 |
| MSA, MSB | steering switches | 6.5/0.13 | 2 |
| MT | tail of each unit | 110.5/2 | 34 |
| MREF | reference, diode connected | 58.5/2 | 18 |
| MN, MP | bit inverter (one per bit) | 3.25/0.13 | 1 |
| RL | rppd load, one per output | 4/4.04 | b = 0 |

The interface values come from the spec file: VINCM 0.85 V and IREF 65 µA. The unit current is set by the current budget, (4.0 mA × 0.97 − 65 µA) / 31 = 123.1 µA, and the mirror ratio of 34 to 18 fingers gives 119.3 µA at tt, 119.2 µA at ss_hot and 121.0 µA at ff_cold. The tail carries less than the ratio of widths gives because MREF sits at 0.32 V of VDS and each tail at 0.25 to 0.29 V, and MREF's fingers are chosen so that the highest corner stays inside the budget.

The search covers pair lengths of 0.13, 0.15 and 0.2 µm, 2 to 8 pair fingers and the five rppd widths of the tables, first with the shortest tail (0.5 µm). Of these 60 candidates, 22 reach no load that holds 12.2 dB at every corner, mostly because the pair runs out of headroom at ss_hot before the gain is reached, and 34 fall more than 10 % short of the bandwidth row. The four that remain all use the 6.5/0.13 µm pair, which is kept. Its tail length and load width are then chosen together for the gain spread. The shortest tail that meets the gain-spread row is 2 µm, and with it the 4 µm wide load ranks best.

VINCM was lowered from the 0.9 V of the architecture's first sizing to 0.85 V. Two copies of `specs/vga.toml` that differ only in VINCM were sized at the same commit:
- At 0.9 V there is no design. With the 6.5/0.13 µm pair, the gain at the worst corner peaks at 11.86 to 11.96 dB for loads of 1 to 8 µm width, because the pair's source sits too close to the outputs at ss_hot once RL is set for ff_cold. In all, 38 of the 60 candidates reach no load that holds 12.2 dB, and 22 fall more than 10 % short of the bandwidth row.
- At 0.8 V the bandwidth at ss_hot is 0.922 GHz, 0.7 % more than at 0.85 V. However, MT grows to 331.5/2 µm, and its 31 copies alone exceed the 20,000 µm² area row.

## Operating point and headroom at ss_hot

| Element | Voltage (V) |
|---|---|
| RL drop | 0.572 |
| pair VDS (VDSAT 0.180) | 0.346 |
| on switch | 0.027 |
| tail VDS (VDSAT 0.196) | 0.255 |
| sum | 1.200 |

The output's DC level is 0.628 V. At the low end of the 300 mVppd output swing (75 mV a side), the pair still has 91 mV above VDSAT. The tail has 58 mV above VDSAT against the 50 mV margin of the spec file. The off pair's common source floats, and its devices carry only what the off switch leaks, so it rises to the outputs. The off devices therefore sit at a VGS of 0.22 V with no VDS.

The op bench (`benches/op.sp`) prints the block's operating point at code 31. It was run on the schematic at commit 9f10580 with `signoff sim signoff/vga.toml op --schematic --corner CORNER`.

| Corner | | VOUT (V) | SA (V) | SB (V) | T (V) | VBN (V) | IDD + IREF (mA) |
|---|---|---|---|---|---|---|---|
| tt | sizer | 0.6836 | 0.2875 | 0.6836 | 0.2656 | 0.3249 | 3.762 |
| tt | ngspice | 0.6834 | 0.2874 | 0.6834 | 0.2665 | 0.3250 | 3.764 |
| ss_hot | sizer | 0.6276 | 0.2814 | 0.6276 | 0.2546 | 0.3234 | 3.760 |
| ss_hot | ngspice | 0.6274 | 0.2813 | 0.6274 | 0.2556 | 0.3235 | 3.762 |
| ff_cold | sizer | 0.7273 | 0.3055 | 0.7273 | 0.2851 | 0.3115 | 3.817 |
| ff_cold | ngspice | 0.7271 | 0.3053 | 0.7261 | 0.2860 | 0.3115 | 3.818 |

The sizer's bias agrees within 1.2 mV and 0.05 % of current. A first version of the model put the off pair's source at VINCM − 0.27 V, which the first run of this bench showed to be wrong by 0.05 to 0.15 V. The off drains' capacitance hardly moved with the fix, because it is mostly overlap and junction.

## Output capacitance per half circuit

| Term | tt (fF) | ss_hot (fF) | ff_cold (fF) |
|---|---|---|---|
| 31 on pair drains | 140.3 | 141.3 | 140.6 |
| 31 off pair drains | 139.9 | 140.8 | 140.2 |
| switches | 0 | 0 | 0 |
| load resistor | 1.0 | 1.1 | 1.0 |
| 2 × cload | 600 | 600 | 600 |
| wiring estimate | 50 | 50 | 50 |
| Cout | 931.3 | 933.1 | 931.8 |

The drain terms are the tables' node capacitances (overlap and junction included). The switches meet the pairs at SA and SB, which stay at AC ground for a differential signal, so they add nothing to the output. The load resistor adds about 1 fF, which is the rppd table's capacitance at its driven end. The architecture's estimate of 11 fF is ten times that. The wiring term is the spec file's 50 fF per half circuit, with no OUTP to OUTN coupling because a VSS track separates the outputs. The extracted value of the first full layout will replace it.

## Predictions and margins

| Row | Limit | tt | ss_hot | ff_cold | Smallest margin |
|---|---|---|---|---|---|
| gain_max (dB) | ≥ 12 | 12.88 | 12.20 | 13.24 | +2.4 % |
| bandwidth (GHz) | ≥ 1.0 | 0.942 | 0.915 | 0.973 | −8.5 % |
| supply_current (mA) | ≤ 4.0 | 3.762 | 3.760 | 3.817 | +4.6 % |
| op1db (mVppd) | ≥ 300 | 1225 | 975 | 1279 | +225 % |
| noise (nV/√Hz) | ≤ 8 | 1.47 | 1.79 | 1.24 | +78 % |
| dnl_mismatch (LSB, σ of the MSB step) | 3σ ≤ 0.5 | 0.024 | | | +85 % |
| gain_spread (dB, σ) | ≤ 0.05 | 0.041 | | | +18 % |

Margins are relative to the limit, and the gain margin is taken on the linear gain. The dnl and gain-spread rows run their mismatch samples at tt, so only tt is judged.

How each figure is predicted:
- Gain is 31·gm·(RL ∥ 1/(31·(gds_on + gds_off))) and bandwidth is 1/(2π·Rout·Cout), with RL from the rppd table at the corner.
- Supply current is IREF plus the 31 tails.
- Noise at 10 MHz adds the thermal and flicker current densities of the on and off pair devices and 4kT/RL at each output, and is referred to the input by the gain. PSP's flicker density is given at 1 Hz and falls as 1/f. `tests/test_conventions.py::test_flicker_density_is_given_at_one_hertz` holds sid plus sfl/f against an ngspice `.noise` run of one 6.5/0.13 µm device from 1 kHz to 10 MHz within 2 %.
- Compression is the 1 dB point of the block's large-signal transfer at code 31, solved from the table with both pairs and the loads (see Compression below).
- The mismatch figures use the kit's Pelgrom coefficients (σ(VTO) 3.9 mV·µm, mobility 0.5 %·µm, ΔW and ΔL of 4 and 2 nm) and rppd's (1.5 %·µm of sheet resistance). A unit's gain error is the tail's current error times d ln gm / d ln ID (0.70), plus the pair's current-factor error. The step from code 15 to 16 turns all 31 units round, so its σ is √31 times the unit's. The full-scale gain spread adds the units' average, MREF's error (which moves every tail together) and the two loads.

The gain spread at tt is made of MREF's 0.52 % (times 0.70), the loads' 0.41 % each (over √2), and the units' 0.44 % over √31, which gives 0.47 % or 0.041 dB. MT and MREF are lengthened because a short MREF alone would exceed the row, as the architecture's first sizing (MT 16/0.5 µm) showed with 0.13 to 0.19 dB for MREF's share ("gemsize architecture", section Budgets).

## Agreement with ngspice

`gemsize agree specs/vga.toml` predicts the sized block again from the tables, writes its netlist, and runs the ac, noise and p1db benches on it in ngspice at the three binding corners. The written netlist has no wiring, so the predictions here leave out the 50 fF wiring term too. The table below is the output of `make agree` at commit aa63170, and `make agree` at commit 5a43c6b gives the same figures. Its compression figures are in the section Compression.

| Corner | Gain, predicted / simulated (V/V) | Bandwidth (GHz) | Supply current (mA) | Noise (nV/√Hz) |
|---|---|---|---|---|
| tt | 4.405 / 4.407 | 0.9958 / 0.9945 | 3.762 / 3.764 | 1.470 / 1.476 |
| ss_hot | 4.076 / 4.078 | 0.9665 / 0.9653 | 3.760 / 3.762 | 1.791 / 1.798 |
| ff_cold | 4.594 / 4.598 | 1.028 / 1.026 | 3.817 / 3.818 | 1.240 / 1.247 |

Gain and bandwidth agree within 0.2 %, against the 15 % and 20 % that the command holds them to. Every device of this design has the table's finger width of 3.25 µm. The first cut of the architecture (`tests/cases/sizing/first_cut.json`, VINCM 0.9 V and a mirror of 2 µm fingers) agrees within 1.3 % on the same tables (`tests/test_agree.py`). On the small test tables it misses by 27 to 51 %, so those tables serve the tests of the sizer's logic and not its figures.

The signoff run at commit aa63170 measures the rows on the schematic with the same benches:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| gain_max (dB) | 12.88 | 12.21 | 13.25 | ≥ 12 |
| bandwidth (GHz) | 0.994 | 0.965 | 1.026 | ≥ 1.0 |
| supply_current, worst code (mA) | 3.764 | 3.762 | 3.818 | ≤ 4.0 |
| noise (nV/√Hz) | 1.48 | 1.80 | 1.25 | ≤ 8 |

The `signoff run` at commit 5a43c6b adds the transient benches on the schematic, with every figure above unchanged:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| op1db (mVppd) | 1235 | 991.6 | 1292 | ≥ 300 |
| pulse_settling, both pulses (%) | 1.04e-4 | 9.42e-5 | 1.26e-4 | ≤ 1 |
| iip3, stretch (mV peak per tone) | 588.9 | 515.0 | 528.2 | recorded |

The bandwidth is short at tt and ss_hot before any wiring, as the next sections predict. DNL without mismatch stays within 2.4e-5 LSB. Over 20 mismatch samples at tt the worst step is −0.034 LSB, and the MSB step's sigma is 0.017 LSB against the predicted 0.024. The gain spread over 40 samples is 0.021 dB, half the predicted 0.041 dB. The mismatch model therefore overstates both, the gain spread by about a factor of 2, and since it set the 2 µm length of MT and MREF, the tails may be longer than the row needs. The cause is not found yet.

## Compression

The p1db bench drives a 10 MHz differential tone at code 31 and takes the fundamental by a DFT over one whole cycle after 10 ns of settling, one transient per level. The 1 dB point is interpolated in the square of the input amplitude between the two levels that bracket it, which is exact for a cubic. Two runs of draft decks, which are not kept, set the bench's length and step. With three cycles per level at the three corners, the second cycle changed the gain by less than 0.003 dB near the 1 dB point. At ss_hot the bench's 2 ns largest step reads op1db 0.13 % under a run with 0.25 ns steps.

We predict compression from the block's quasi-static transfer at code 31, because the output pole near 1 GHz leaves the 10 MHz tone quasi-static. For each differential input, the transfer solves the on pair's common source, the floating source of the off pair and both outputs together from the NMOS table. Every pair device is looked up at its own VGS, VDS and VSB, the loads set the outputs, and the tail keeps its bias current. The fundamental of each amplitude is taken from that curve over one period of a sine, and the reference gain is the table's small-signal gain with the off pair's gds included.

The model went through three versions, each held against the same bench:

| Model | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| pair steering at fixed drains, or the swing that brings the pair to VDSAT where lower | 947 | 664 | 1008 | `gemsize size` at 9f10580 |
| transfer with the on pair and the loads | 1253 | 1042 | 1289 | `gemsize size` with this model, which was not committed |
| transfer with both pairs and the loads | 1225 | 975.3 | 1279 | `make agree` at 5a43c6b |
| p1db bench on the schematic | 1235 | 991.6 | 1292 | `signoff run` and `make agree` at 5a43c6b |

All figures are in mVppd. The first model took the VDSAT swing as the limit, which set 664 mVppd at ss_hot, a third under the bench. The pair leaves saturation at the negative peak well before the fundamental loses 1 dB. The second model missed the off pair. At large swings MB1 and MB2 conduct in series from the high output through SB to the low one, and that current opposes the on pair's. In the transfer at ss_hot it is about 2 µA per unit at 0.15 V of differential input. With it, the sized block agrees within 1.6 %.

`gemsize agree` holds compression within 10 % at each corner. That is 0.8 dB of output level against the 10 dB between the row and the 992 mVppd that the bench gives at ss_hot. The first cut of the architecture (`tests/cases/sizing/first_cut.json`, VINCM 0.9 V) has far less headroom. It is predicted at 574.8, 364.3 and 713.6 mVppd against 604.7, 389.9 and 738.4 mVppd from the bench, which is 3.4 to 6.6 % low (`gemsize agree` at 5a43c6b with that sizing). A trial version, not kept, that also solved the tail and switch at every common source moved op1db by at most 0.12 % for the sized block and 1.8 % for the first cut, so the tail is held at its bias current.

The iip3 bench runs two tones of 10 and 20 mV (peak, per tone) at 10 and 11 MHz over 1 µs of whole cycles, and extrapolates from the lower level once IM3 has risen 3 ± 0.3 dB per dB between them. At ss_hot the intercept of 515.0 mV lies 11.5 dB above the input 1 dB point of 136 mV peak, against 9.6 dB for a pure cubic. The levels were chosen from a draft run at 10, 20, 40 and 80 mV at ss_hot, not kept, where the IM3 slope was 3.1 dB/dB from 10 to 20 mV and 3.3 and 3.5 dB/dB above. Terms above the third order therefore add to the compression at the levels of the 1 dB point, which is why it lies lower than a cubic would put it.

The pulse bench leaves at most 1.3e-4 % of the pulse peak when the next pulse arrives, far under the 1 % row, as the budget for a 1 GHz pole in "gemsize architecture" (section Budgets) expects. Only a slow node added to the design (a coupling capacitor, a filtered bias line) would move it.

## What limits the design

The binding constraint is the gain × bandwidth of each half circuit at ss_hot, 31·gm/(2π·Cout). The current budget fixes gm, and the 600 fF of load fixes most of Cout. At ss_hot each pair device gives 0.705 mS, so 31 × 0.705 mS / (2π × 933 fF) = 3.73 GHz. The gain row with its 0.2 dB margin asks for 10^(12.2/20) × 1 GHz = 4.07 GHz, so the bandwidth comes out at 0.915 GHz. More pair width raises gm/ID but adds drain capacitance faster. The 13/0.13 µm pair reaches 0.885 GHz at tt in the same search.

## Bandwidth: first record of the shortfall

The bandwidth row is predicted 8.5 % short at ss_hot (0.915 GHz). The shortfall splits as follows:
- The 50 fF wiring estimate costs 5.7 %. Without it, Cout is 883 fF and gain × bandwidth is 3.94 GHz.
- The 0.2 dB gain margin costs 2.3 %. At exactly 12.0 dB, 3.98 GHz would be needed.
- What remains is 1 % short on the schematic. This is the shortfall that the design review (DR2) found from the first simulated sizing (3.96 against 3.98 GHz).

The unit current is 3.2 % under its 123.1 µA budget at ss_hot. That comes from the mirror's VDS error and from whole fingers, and it costs about 2.2 % of gm.

The row therefore stays in `signoff/pending` with this arithmetic. The three recorded attempts start with the first full layout, when the wiring term is measured and not estimated.

## Open points

- The rppd current density at 1.9 mA in a 4 µm wide load is not checked against a kit rule, since the kit's documentation of rppd current limits was not read.
- The predicted gain spread is twice the simulated one (see Agreement with ngspice), and the tail length that it chose has not been revisited.
- The tails' gate area is 31 × 221 µm², about 6,900 µm² with MREF, which is a third of the 20,000 µm² area row before any spacing. The drawn unit cell is 2,438 µm² (the figure vga_unit.area_um2 of `signoff run signoff/vga.toml` at commit 13da61a). The block's own floorplan is not drawn yet.
- The tables' VSB axis ends at 0.8 V, and the off pair's source sits at the outputs. A load short enough to leave the outputs above 0.8 V at any corner cannot be evaluated, and the search counts it as failing the gain row. The chosen design's outputs sit at 0.63 to 0.73 V.
- The compression transfer holds the tail at its bias current and leaves out the off switch's leakage into SB.
- Only the binding corners are sized and predicted. The crossed resistor corners (ss_hot_rlow, ff_cold_rhigh) carry stretch rows and are not predicted yet.
