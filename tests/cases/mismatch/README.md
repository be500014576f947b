# Mismatch samples of each device group

`sizing.json` is `build/vga/sizing.json` as `gemsize size specs/vga.toml` wrote it at commit 45cb509, the sizer's first design (MT 110.5/2 µm, MREF 58.5/2 µm, IREF 65 µA, RL 4/4.04 µm). `samples.csv` holds the samples that `gemsize mismatch` ran on that design at tt, with the command in its first line. Each group (MREF, the tails, the pairs, the switches and the loads) has mismatch on its own devices only, through the kit's instance parameter mm_ok = 0 on every other device, and group `all` has it on every device, as in signoff's samples. Seeds run from 1, as signoff's do. The first two samples of group `all` in the ac bench equal those of `signoff sim signoff/vga.toml ac --schematic --corner tt --samples 2` at that commit to the six digits that signoff prints.

The values are the full-scale gain in dB (ac, the lower of codes 0 and 31) and the DNL of the step from code 15 to code 16 in LSB (codes). `tests/test_montecarlo.py` holds the predicted share of each group against them.

`long/sizing.json` is an intermediate sizing of the second attempt (MREF 16.25/2 µm, IREF 23.2 µA), which the sizer wrote before the mismatch model had its stack term, and `long/samples.csv` holds 200 ac and 100 codes samples of the groups MREF, tails and loads on it, from the command in its first line. The samples do not depend on the model, so `gemsize mismatch --sizing tests/cases/mismatch/long/sizing.json --out tests/cases/mismatch/long/samples.csv --reuse` compares them with the model of any later commit. No test reads them.
