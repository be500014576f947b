# VGA sizing

The VGA is sized by `gemsize size specs/vga.toml` against the rows of `signoff/vga.limits.toml` at the three binding corners tt, ss_hot and ff_cold at once. This note describes the second design, which the sizer finds at commit 1552549. Every prediction below comes from that command at that commit, on the full tables that `make tables` builds, and is read from `build/vga/sizing.json` and the tables the command prints. Every simulated figure names its run. The first design, from commit 9f10580, is kept as the record of the first attempt on the bandwidth row.

## Design point

| Device | Role | W/L (µm) | Fingers |
|---|---|---|---|
| MA1, MA2, MB1, MB2 | pair devices of each unit | 6.5/0.13 | 2 |
| MSA, MSB | steering switches | 13/0.13 | 4 |
| MT | tail of each unit | 91/2 | 28 |
| MREF | reference, diode connected | 13/2 | 4 |
| MN, MP | bit inverter (one per bit) | 3.25/0.13 | 1 |
| RL | rppd load, one per output | 4/3.7 | b = 0 |

VINCM is 0.85 V and IREF 18.6 µA. The rows are met at tt, ss_hot and ff_cold only, with IREF an exact 18.6 µA at every corner and temperature, and without mismatch. At 125 °C, with typical devices or with fast devices and low sheet resistance, the gain is below 12 dB and the supply current above 4 mA. A reference current slightly high fails the supply-current row at ff_cold, and slightly low the gain row at ss_hot. With mismatch, the supply current at ff_cold exceeds 4 mA in many samples.

The supply current is 3.931, 3.925 and 3.986 mA at tt, ss_hot and ff_cold, so the highest corner spends the 4.0 mA row less the spec file's 0.25 % reserve. The unit current is 126.2, 126.0 and 128.0 µA.

## How the sizer spends the budget

The sizer searches pair lengths of 0.13, 0.15 and 0.2 µm, 2 to 8 pair fingers and the five rppd widths of the tables with the shortest tail (0.5 µm) and the least switch. The 6.5/0.13 µm pair wins again, as in the first design. For that pair it then searches the tail lengths of the spec file, the load widths and switches of 2, 4, 6 and 8 fingers together. For each candidate the tail, the switch, the load and MREF are sized as follows.

- **IREF.** IREF is solved so that the corner of highest supply current (ff_cold) spends 4.0 mA × (1 − 0.0025) = 3.99 mA, and it is then rounded down to 0.1 µA. MREF and MT are drawn in whole fingers throughout. The first design fixed IREF at 65 µA and sized MREF to it, and its whole-finger ratio and a 3 % reserve left 3.818 mA at ff_cold.
- **MREF.** MREF shares the tails' current density, so its fingers set IREF. The sizer takes the fewest fingers whose share keeps the predicted gain spread within 0.05 dB × (1 − 0.25) = 0.0375 dB at tt. The spec file keeps the quarter of the stretch row for the sampling error of a sigma from 40 samples (see Mismatch). Four fingers give 0.0373 dB, with IREF at 18.6 µA.
- **Tail.** MT takes the widest current density whose VDSAT stays 50 mV under its VDS at every corner. At 2 µm that is 28 fingers.
- **Switch.** The drop budget of 30 mV asks for 2 fingers. Four fingers rank best, by 0.1 % of bandwidth at ss_hot. Their lower drop raises the tail's VDS, so 28 tail fingers hold the VDSAT margin where 2 switch fingers need 34, and MREF needs 4 fingers against 5.
- **Load.** RL is the shortest length that holds the gain row plus the spec file's 0.05 dB at every corner. The reason for 0.05 dB is written beside it in the spec file. Wire resistance in series with RL raises the gain after extraction. A pair device's own source lead degenerates its gm, where 8 Ω costs 0.05 dB at 0.7 mS. A VSS drop at the tails against MREF's source lowers every tail current, and 1 mV of it costs 0.024 dB at ss_hot, where the gain binds. The first design held 0.2 dB.
- **Tail length.** Of the lengths that hold the gain-spread goal, the best rank wins, as long as the gate area of the 31 tails and MREF stays within 40 % of the 20,000 µm² area row (the spec file's `mirror_area_share`). In a run of the sizer without this share, not kept, a 3 µm tail ranked 0.4 % better in bandwidth, because its higher output resistance narrows the current's spread over the corners. It needs 10,900 to 15,800 µm² of gate area, however, and is refused. The 2 µm tail needs 31 × 182 + 26 = 5,668 µm², against 6,890 µm² in the first design.

VINCM stays at the 0.85 V of the first design. The comparison of 0.8, 0.85 and 0.9 V that set it is in the record of the first attempt below.

## Operating point and headroom

The op bench (`benches/op.sp`) prints the block's operating point at code 31. It was run on the schematic with `signoff sim signoff/vga.toml op --schematic --corner CORNER` on the tree of commit 1552549.

| Corner | | VOUT (V) | SA (V) | SB (V) | T (V) | VBN (V) | IDD + IREF (mA) |
|---|---|---|---|---|---|---|---|
| tt | sizer | 0.6968 | 0.2848 | 0.6968 | 0.2729 | 0.3432 | 3.931 |
| tt | ngspice | 0.6967 | 0.2846 | 0.6966 | 0.2735 | 0.3432 | 3.931 |
| ss_hot | sizer | 0.6433 | 0.2787 | 0.6433 | 0.2642 | 0.3479 | 3.925 |
| ss_hot | ngspice | 0.6430 | 0.2785 | 0.6430 | 0.2649 | 0.3479 | 3.927 |
| ff_cold | sizer | 0.7390 | 0.3026 | 0.7390 | 0.2916 | 0.3260 | 3.986 |
| ff_cold | ngspice | 0.7391 | 0.3025 | 0.7359 | 0.2923 | 0.3261 | 3.986 |

The sizer's bias agrees within 0.7 mV and 0.06 % of current, except that it puts the off pair's common source (SB) at the outputs, which ngspice places 3.1 mV lower at ff_cold.

At ss_hot the load drops 0.557 V, the pair has 0.365 V of VDS with VDSAT at 0.181 V, the switch drops 15 mV and the tail has 0.264 V of VDS with VDSAT at 0.208 V. At the low end of a 300 mVppd output swing the pair keeps 108 mV above VDSAT, and the tail keeps 56 mV against the 50 mV margin.

## Output capacitance per half circuit

| Term | tt (fF) | ss_hot (fF) | ff_cold (fF) |
|---|---|---|---|
| 31 on pair drains | 140.1 | 140.9 | 140.3 |
| 31 off pair drains | 139.7 | 140.5 | 139.9 |
| switches | 0 | 0 | 0 |
| load resistor | 1.0 | 1.0 | 1.0 |
| 2 × cload | 600 | 600 | 600 |
| wiring estimate | 50 | 50 | 50 |
| Cout | 930.7 | 932.4 | 931.2 |

The drain terms are the tables' node capacitances (overlap and junction included). The switches meet the pairs at SA and SB, which stay at AC ground for a differential signal, so they add nothing to the output. The load resistor adds the rppd table's capacitance at its driven end. The wiring term is the spec file's 50 fF per half circuit, with no OUTP to OUTN coupling. The first block layout's extraction put 70 to 73 fF on each output, and the layout with its rails drawn for their currents puts 89 to 96 fF (VGA block layout, section Output capacitance). The third attempt on the bandwidth row sizes with the extracted figure.

## Predictions and margins

| Row | Limit | tt | ss_hot | ff_cold | Smallest margin |
|---|---|---|---|---|---|
| gain_max (dB) | ≥ 12 | 12.69 | 12.06 | 13.04 | +0.6 % |
| bandwidth (GHz), with 50 fF of wiring | ≥ 1.0 | 1.001 | 0.966 | 1.036 | −3.4 % |
| supply_current (mA) | ≤ 4.0 | 3.931 | 3.925 | 3.986 | +0.3 % |
| op1db (mVppd) | ≥ 300 | 1266 | 1047 | 1297 | +249 % |
| noise (nV/√Hz) | ≤ 8 | 1.46 | 1.78 | 1.23 | +78 % |
| dnl_mismatch (LSB, σ of the MSB step) | 3σ ≤ 0.5 | 0.0162 | | | +90 % |
| gain_spread (dB, σ) | ≤ 0.05 | 0.0373 | | | +25 % |

Margins are relative to the limit, and the gain margin is taken on the linear gain. The dnl and gain-spread rows run their mismatch samples at tt, so only tt is judged.

How each figure is predicted:
- Gain is 31·gm·(RL ∥ 1/(31·(gds_on + gds_off))) and bandwidth is 1/(2π·Rout·Cout), with RL from the rppd table at the corner.
- Supply current is IREF plus the 31 tails.
- Noise at 10 MHz adds the thermal and flicker current densities of the on and off pair devices and 4kT/RL at each output, and is referred to the input by the gain. PSP's flicker density is given at 1 Hz and falls as 1/f. `tests/test_conventions.py::test_flicker_density_is_given_at_one_hertz` holds sid plus sfl/f against an ngspice `.noise` run of one 6.5/0.13 µm device from 1 kHz to 10 MHz within 2 %.
- Compression is the 1 dB point of the block's large-signal transfer at code 31 (see Compression).
- The mismatch figures are described in the next section.

The sizer also predicts the stretch rows at the crossed resistor corners, which are not binding:

| Stretch row | Limit | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|
| gain_max_rspread (dB) | ≥ 12 | 11.23 | 13.93 |
| bandwidth_rspread (GHz), with 50 fF of wiring | ≥ 1.0 | 1.061 | 0.937 |

## Mismatch

The mismatch figures use the kit's Pelgrom coefficients for sg13_lv_nmos (σ(VTO) 3.9 mV·µm, current factor 0.5 %·µm, ΔW and ΔL of 4 and 2 nm per device) and rppd's (1.5 %·µm of sheet resistance, as the r3_cmc model scales it). Each is applied to the block as follows:
- A device's current error at fixed terminal voltages is the root sum of (gm/ID)·σ(VTO), the current factor, ΔW/W and the table's d ln ID/dL times σ(L).
- MREF's current error reaches the tails as an error of IREF does, and the tails follow IREF with d ln I_unit / d ln IREF = 0.93 at tt, because node T falls as their current rises. A tail's own error is held back by the same stack, by that figure times the ratio of MREF's gm/ID to the tail's.
- One unit's gain error is the tail's current error times gm's exponent d ln gm / d ln ID (0.71 at tt), plus half of (d ln gm − exponent · d ln ID) of each on pair device. The pair's threshold offset only splits the tail current and drops out.
- The MSB step (code 15 to 16) turns every unit round, so its σ in LSB is √31 times a unit's.
- The full-scale gain spread adds MREF, the units' average current and the two loads, each through the gain's sensitivity with the bias solved again (d ln gain / d ln I_unit = 0.43 and d ln gain / d ln RL = 0.55 at tt), and the pairs averaged over 31 units. The gain row takes the lower of codes 0 and 31, which run on the B and the A pairs, so the pairs' share is scaled by √(1 − 1/π).

The first design was sized with a model that reached the gain through gm's exponent alone and took ΔL as a current-factor error of 1/L. It predicted twice the spread that signoff measured. To find why, `gemsize mismatch` runs the 40-sample ac bench and the 20-sample codes bench at tt with mismatch on one group of devices at a time, and off on every other device (the kit's instance parameter mm_ok = 0). Its seeds run from 1, as signoff's do, and group `all` reproduces signoff's samples exactly. The table gives the σ of each group on the first design, from the run kept in `tests/cases/mismatch`, against the old prediction and the corrected one of commit 1552549.

| Group | Gain spread, measured (dB) | Old model | Corrected | MSB step, measured (LSB) | Old model | Corrected |
|---|---|---|---|---|---|---|
| MREF | 0.0165 | 0.0315 | 0.0160 | 0.000002 | 0 | 0 |
| tails | 0.0024 | 0.0042 | 0.0021 | 0.0113 | 0.0151 | 0.0135 |
| pairs | 0.0014 | 0.0054 | 0.0018 | 0.0074 | 0.0192 | 0.0078 |
| switches | 0.00007 | 0 | 0 | 0.0003 | 0 | 0 |
| loads | 0.0103 | 0.0253 | 0.0130 | 0.000002 | 0 | 0 |
| all | 0.0211 | 0.0409 | 0.0208 | 0.0167 | 0.0244 | 0.0156 |

Three terms were wrong, and the first two made most of the gap:
- **A common current or load change moves the outputs.** MREF, the units' average current and the loads change every unit together. The outputs then move by RL·ΔI, and with them the drain conductance of the on pair and the channel of the off pair, whose VGS is VINCM − VOUT. The gain therefore follows the current with a sensitivity of 0.39, not gm's 0.70, and the load with 0.51, not 1. Two ngspice runs of the ac bench at tt with IREF 1 % either way, and two with both loads 1 % either way, not kept, gave 0.37 per unit of ln IREF (0.36 in the model) and 0.52 per unit of ln RL.
- **ΔL raises the pair's current.** Near the shortest length the kit's NMOS carries more current as L grows (d ln ID/dL = +14 /µm at the pair's bias), while 1/L gives −7.7 /µm. The table's slope also moves gm, and the pair's share falls 2.5 times.
- **The stack holds the tails back.** The tails follow IREF at 0.93, not 1, which lowers the MREF and tail terms by 7 %. It showed in a longer run on an intermediate sizing of the second attempt, described below.

A sample σ from n normal samples has a relative standard error of 1/√(2(n − 1)), which is 11 % for 40 samples and 16 % for 20. `tests/test_montecarlo.py` holds each group that carries at least a tenth of a figure's σ within three standard errors of its measured σ, and the whole block within 25 %. The old model's figures fail that test on every group that carries a share except the tails in the MSB step, and on both totals. The per-group runs share one set of seeds, so their errors are not independent of group `all`.

Before the stack term was added, the MREF, load and tail shares came out 10 to 30 % high in the 40-sample runs on the first design and on an intermediate sizing of the second attempt (MREF 16.25/2 µm, IREF 23.2 µA), in the same pattern on both. `gemsize mismatch --groups mref,loads,tails --ac-samples 200 --codes-samples 100` was then run on that intermediate sizing (`tests/cases/mismatch/long`, standard errors of 5 and 7 %). Against the predictions of commit 1552549 it gives:

| Group | Measured | Predicted | Ratio |
|---|---|---|---|
| MREF, gain spread (dB) | 0.0293 | 0.0306 | 1.05 |
| tails, gain spread (dB) | 0.00225 | 0.00236 | 1.05 |
| tails, MSB step (LSB) | 0.0137 | 0.0139 | 1.01 |
| loads, gain spread (dB) | 0.0134 | 0.0147 | 1.10 |

The loads stay 10 % high, two standard errors. A separate run of 300 rppd resistors of 4/4.04 µm in one deck, not kept, gave 0.419 % against the 0.412 % of the model, and two ac runs with both loads scaled 1 % either way give d ln gain / d ln RL of 0.551 against the model's 0.554 on the intermediate sizing. The rest of the gap is not traced.

On the second design the signoff run at commit 1552549 gives a gain spread of 0.0374 dB over 40 samples, against 0.0373 dB predicted, and an MSB-step σ of 0.0169 LSB over 20 samples, against 0.0162 LSB (−4 %). Both lie within 25 %. The MSB step's σ was read from the 20 samples' post logs of that run.

## Agreement with ngspice

`gemsize agree specs/vga.toml` predicts the sized block again from the tables, writes its netlist, and runs the ac, noise and p1db benches on it in ngspice at the three binding corners. The written netlist has no wiring, so the predictions here leave out the 50 fF wiring term too. The table below is the output of `make agree` in the CI run of commit 1552549.

| Corner | Gain, predicted / simulated (V/V) | Bandwidth (GHz) | Supply current (mA) | Noise (nV/√Hz) | Compression (mVppd) |
|---|---|---|---|---|---|
| tt | 4.312 / 4.315 | 1.057 / 1.056 | 3.931 / 3.931 | 1.459 / 1.466 | 1266 / 1277 |
| ss_hot | 4.006 / 4.010 | 1.021 / 1.020 | 3.925 / 3.927 | 1.780 / 1.787 | 1047 / 1061 |
| ff_cold | 4.485 / 4.487 | 1.095 / 1.093 | 3.986 / 3.986 | 1.230 / 1.237 | 1297 / 1312 |

Gain and bandwidth agree within 0.2 % and compression within 1.3 %, against the 15 %, 20 % and 10 % that the command holds them to. The first cut of the architecture (`tests/cases/sizing/first_cut.json`, VINCM 0.9 V and a mirror of 2 µm fingers) agrees within 1.3 % on the same tables (`tests/test_agree.py`). On the small test tables it misses by 27 to 51 %, so those tables serve the tests of the sizer's logic and not its figures.

The signoff run at commit 1552549 measures the rows on the schematic:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| gain_max (dB) | 12.70 | 12.06 | 13.04 | ≥ 12 |
| bandwidth (GHz) | 1.056 | 1.020 | 1.093 | ≥ 1.0 |
| supply_current, worst code (mA) | 3.931 | 3.927 | 3.986 | ≤ 4.0 |
| op1db (mVppd) | 1277 | 1061 | 1312 | ≥ 300 |
| noise (nV/√Hz) | 1.47 | 1.79 | 1.24 | ≤ 8 |
| pulse_settling, worse pulse (%) | 1.1e-4 | 9.7e-5 | 1.3e-4 | ≤ 1 |
| iip3, stretch (mV peak per tone) | 597.4 | 561.9 | 532.5 | recorded |

DNL without mismatch stays within 1.9e-5 LSB, and over 20 mismatch samples at tt the worst step is −0.034 LSB. The crossed corners give 11.23 dB at ss_hot_rlow and 0.988 GHz at ff_cold_rhigh on the schematic, and the gain at ss_hot with VDD at 1.14 V is 11.81 dB. These three stretch rows miss and stand in `signoff/pending`.

## Compression

The p1db bench drives a 10 MHz differential tone at code 31 and takes the fundamental by a DFT over one whole cycle after 10 ns of settling, one transient per level. The 1 dB point is interpolated in the square of the input amplitude between the two levels that bracket it, which is exact for a cubic. Two runs of draft decks, which are not kept, set the bench's length and step. With three cycles per level at the three corners, the second cycle changed the gain by less than 0.003 dB near the 1 dB point. At ss_hot the bench's 2 ns largest step reads op1db 0.13 % under a run with 0.25 ns steps.

We predict compression from the block's quasi-static transfer at code 31, because the output pole near 1 GHz leaves the 10 MHz tone quasi-static. For each differential input, the transfer solves the on pair's common source, the floating source of the off pair and both outputs together from the NMOS table. Every pair device is looked up at its own VGS, VDS and VSB, the loads set the outputs, and the tail keeps its bias current. The fundamental of each amplitude is taken from that curve over one period of a sine, and the reference gain is the table's small-signal gain with the off pair's gds included.

The model went through three versions, each held against the same bench on the first design:

| Model | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| pair steering at fixed drains, or the swing that brings the pair to VDSAT where lower | 947 | 664 | 1008 | `gemsize size` at 9f10580 |
| transfer with the on pair and the loads | 1253 | 1042 | 1289 | `gemsize size` with this model, which was not committed |
| transfer with both pairs and the loads | 1225 | 975.3 | 1279 | `make agree` at 5a43c6b |
| p1db bench on the schematic | 1235 | 991.6 | 1292 | `signoff run` and `make agree` at 5a43c6b |

All figures are in mVppd. The first model took the VDSAT swing as the limit, which set 664 mVppd at ss_hot, a third under the bench. The pair leaves saturation at the negative peak well before the fundamental loses 1 dB. The second model missed the off pair. At large swings MB1 and MB2 conduct in series from the high output through SB to the low one, and that current opposes the on pair's. In the transfer at ss_hot it is about 2 µA per unit at 0.15 V of differential input. With it, the first design agrees within 1.6 % and the second within 1.3 %.

`gemsize agree` holds compression within 10 % at each corner. That is 0.8 dB of output level against the 11 dB between the row and the 1061 mVppd that the bench gives at ss_hot. The first cut of the architecture (`tests/cases/sizing/first_cut.json`, VINCM 0.9 V) has far less headroom. It is predicted at 574.8, 364.3 and 713.6 mVppd against 604.7, 389.9 and 738.4 mVppd from the bench, which is 3.4 to 6.6 % low (`gemsize agree` at 5a43c6b with that sizing). A trial version, not kept, that also solved the tail and switch at every common source moved op1db by at most 0.12 % for the first design and 1.8 % for the first cut, so the tail is held at its bias current.

The iip3 bench runs two tones of 10 and 20 mV (peak, per tone) at 10 and 11 MHz over 1 µs of whole cycles, and extrapolates from the lower level once IM3 has risen 3 ± 0.3 dB per dB between them. At ss_hot the intercept of 561.9 mV lies 11.6 dB above the input 1 dB point of 148 mV peak, against 9.6 dB for a pure cubic. The levels were chosen from a draft run at 10, 20, 40 and 80 mV at ss_hot on the first design, not kept, where the IM3 slope was 3.1 dB/dB from 10 to 20 mV and 3.3 and 3.5 dB/dB above. Terms above the third order therefore add to the compression at the levels of the 1 dB point, which is why it lies lower than a cubic would put it.

The pulse bench leaves at most 1.3e-4 % of the pulse peak when the next pulse arrives, far under the 1 % row, as the budget for a 1 GHz pole in "gemsize architecture" (section Budgets) expects. Only a slow node added to the design (a coupling capacitor, a filtered bias line) would move it.

## What limits the design

The binding constraint is the gain × bandwidth of each half circuit at ss_hot, 31·gm/(2π·Cout). The current budget fixes gm, and the 600 fF of load fixes most of Cout. At ss_hot each pair device gives 0.732 mS, so 31 × 0.732 mS / (2π × 882 fF) = 4.09 GHz without wiring. The gain row with its 0.05 dB margin asks for 10^(12.05/20) × 1 GHz = 4.01 GHz, so the schematic reaches 1.02 GHz. More pair width raises gm/ID but adds drain capacitance faster.

## Layout budget

`gemsize size` prints how much capacitance each output can take before the bandwidth row is missed, from the tables' schematic model (pre_layout = 1) with the wiring term left out.

| Corner | Cout without wiring (fF) | Bandwidth (GHz) | Loss per 10 fF | Wiring to 1.0 GHz (fF) |
|---|---|---|---|---|
| tt | 880.7 | 1.057 | 1.12 % | 50.5 |
| ss_hot | 882.4 | 1.021 | 1.12 % | 18.7 |

The block layout must therefore put at most 18.7 fF on each output at ss_hot, counting coupling to the other output twice. signoff's extracted netlist sets pre_layout = 0, which drops about 0.9 fF of gate overlap per pair device, so the layout is judged on both models (design review DR8). The first block layout put 70 to 73 fF on each output, and its bandwidth at ss_hot was 0.996 GHz with pre_layout = 0 and 0.9445 GHz with pre_layout = 1. With its rails and output wiring widened for their currents, the layout puts 89 to 96 fF on each output and gives 0.973 and 0.924 GHz (VGA block layout, section Bandwidth on both models).

## Bandwidth records

The bandwidth row has three recorded attempts. Each is judged at ss_hot, the binding corner.

| Attempt | Design | Predicted with 50 fF of wiring | Schematic, no wiring | Run |
|---|---|---|---|---|
| 1 | IREF 65 µA into MREF 58.5/2 µm, MT 110.5/2 µm, switches 6.5/0.13 µm, RL 4/4.04 µm, 0.2 dB of gain margin, 3 % current reserve | 0.915 GHz | 0.965 GHz | signoff run at aa63170 |
| 2 | IREF 18.6 µA into MREF 13/2 µm, MT 91/2 µm, switches 13/0.13 µm, RL 4/3.7 µm, 0.05 dB of gain margin, 0.25 % current reserve | 0.966 GHz | 1.020 GHz | signoff run at 1552549 |

After extraction of the first block layout, attempt 2 gives 0.996 GHz at ss_hot on the finger-merged netlist that signoff simulates and 0.9445 GHz with pre_layout = 1 (signoff run and `make postlayout` in the CI run of 7cb7613).

Attempt 2 meets the row on the schematic at every binding corner, so the row `vga:spec:bandwidth/schematic` has left `signoff/pending`. It leaves 18.7 fF per output for the layout at ss_hot. The review's schematic sweep, run outside the repository, reached 1.023 GHz at ss_hot with 34 µA into 9 MREF fingers. The sizer's design gives 1.020 GHz on the schematic and 1.021 GHz predicted, 0.3 % under the sweep. The sizer's 0.05 dB of gain margin against the sweep's 0.02 dB accounts for 0.35 % of it. Attempt 3 measures the wiring of the block layout and sizes again with it.

### Attempt 1

The first design was predicted 8.5 % short at ss_hot (0.915 GHz). The shortfall split as follows:
- The 50 fF wiring estimate cost 5.7 %. Without it, Cout was 883 fF and gain × bandwidth 3.94 GHz.
- The 0.2 dB gain margin cost 2.3 %.
- What remained was 1 % short on the schematic. This is the shortfall that the design review (DR2) found from the first simulated sizing (3.96 against 3.98 GHz).
- The unit current was 3.2 % under its 123.1 µA budget at ss_hot, from the mirror's VDS error and whole fingers, and the sizer kept a 3 % reserve on top.

Its search, with IREF fixed at 65 µA, covered the same 60 pair candidates. 22 reached no load that held 12.2 dB at every corner, mostly because the pair ran out of headroom at ss_hot before the gain was reached, and 34 fell more than 10 % short of the bandwidth row. VINCM was lowered from the 0.9 V of the architecture's first sizing to 0.85 V. Two copies of `specs/vga.toml` that differed only in VINCM were sized at commit 9f10580:
- At 0.9 V there was no design. With the 6.5/0.13 µm pair, the gain at the worst corner peaked at 11.86 to 11.96 dB for loads of 1 to 8 µm width, because the pair's source sat too close to the outputs at ss_hot once RL was set for ff_cold.
- At 0.8 V the bandwidth at ss_hot was 0.922 GHz, 0.7 % more than at 0.85 V. However, MT grew to 331.5/2 µm, and its 31 copies alone exceeded the 20,000 µm² area row.

## Open points

- The rppd current density at 2 mA in a 4 µm wide load is not checked against a kit rule, since the kit's documentation of rppd current limits was not read.
- The tables' VSB axis ends at 0.8 V, and the off pair's source sits at the outputs. A load short enough to leave the outputs above 0.8 V at any corner cannot be evaluated, and the search counts it as failing the gain row. The chosen design's outputs sit at 0.64 to 0.74 V.
- The compression transfer holds the tail at its bias current and leaves out the off switch's leakage into SB.
- The crossed corners are predicted and printed but not sized for. The gain at ss_hot_rlow and the bandwidth at ff_cold_rhigh miss their stretch rows, because the low sheet resistance takes the gain margin of ss_hot and the high one lowers the output pole.
- The 0.05 dB gain margin is one budget for the signed-off netlist's error, the mirror's drop and the pairs' source leads (VGA block layout, section Drop budget). On Magic's resistive extraction the source leads come to 10.3 Ω against their 4.5 Ω share, the output drop lowers the pair's VDS, and the gain at ss_hot is 11.926 dB against 12.052 dB on the capacitance-only netlist that signoff judges (`make drops` in the CI run of commit 883db45).
