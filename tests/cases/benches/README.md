# Bench outputs

`codes/codes.txt` is what the codes bench wrote in one run at tt, on the schematic of the block that `gemsize size specs/vga.toml` sized at commit c0bea0e (VINCM 0.85 V, IREF 65 uA). It was written by

    signoff sim signoff/vga.toml codes --schematic --corner tt --samples 0

with `benches/codes.sp` as first committed (e1a851b), and copied here from its run folder under `build/signoff/vga.sim.codes`.

The ac and noise benches write raw files, which are waveforms and are not committed. The session fixture `bench_cases` of `tests/conftest.py` runs both benches at tt on the netlist of the first cut (`tests/cases/sizing/first_cut.json`) instead.

The text files in `broken` are copies of `codes.txt` and of a noise bench's `noise_op.txt` with one fault each, made for the tests of the post script.

The netlists in `standins` are behavioural stand-ins for the `vga` subcircuit, whose figures have closed forms. The tests of the p1db, iip3 and pulse benches in `tests/test_benches.py` run those benches with a stand-in in place of the VGA and hold the printed figures to the closed forms. Each stand-in drives OUTP and OUTN from ideal sources about 0.6 V, so the bench's load does not change its output.

| netlist | differential output |
| --- | --- |
| `cubic.spice` | 4 vid - 30 vid^3 |
| `fifth_order.spice` | 4 vid - 30 vid^3 - 36000 vid^5 |
| `one_pole.spice` | 4 vid through a 58 ns pole |
