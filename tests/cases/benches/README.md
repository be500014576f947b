# Bench outputs

`codes/codes.txt` is what the codes bench wrote in one run at tt, on the schematic of the block that `gemsize size specs/vga.toml` sized at commit c0bea0e (VINCM 0.85 V, IREF 65 uA). It was written by

    signoff sim signoff/vga.toml codes --schematic --corner tt --samples 0

with `benches/codes.sp` as first committed (e1a851b), and copied here from its run folder under `build/signoff/vga.sim.codes`.

The ac and noise benches write raw files, which are waveforms and are not committed. The session fixture `bench_cases` of `tests/conftest.py` runs both benches at tt on the netlist of the first cut (`tests/cases/sizing/first_cut.json`) instead.

The text files in `broken` are copies of `codes.txt` and of a noise bench's `noise_op.txt` with one fault each, made for the tests of the post script.
