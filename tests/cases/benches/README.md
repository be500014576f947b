# Bench outputs

The files in `ac`, `codes` and `noise` are what the three benches wrote in one run each at tt, on the schematic of the block that `gemsize size specs/vga.toml` sized at commit c0bea0e (VINCM 0.85 V, IREF 65 uA). They were written by

    signoff sim signoff/vga.toml BENCH --schematic --corner tt --samples 0

with BENCH ac, codes and noise and the decks of `benches/` as first committed (e1a851b), and copied here from the run folders under `build/signoff/vga.sim.BENCH`. The post script's tests read them.

The text files in `broken` are copies of `codes.txt` and `noise_op.txt` with one fault each, made for the tests of the post script.
