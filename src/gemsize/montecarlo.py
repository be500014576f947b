import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .agree import bench_deck
from .post import figures
from .spice import cores, run_deck

# Device instances of the block's netlist in each mismatch group, by name
GROUPS = {
    "mref": ("xmref",),
    "tails": ("xmt",),
    "pairs": ("xma1", "xma2", "xmb1", "xmb2"),
    "switches": ("xmsa", "xmsb"),
    "loads": ("xrlp", "xrln"),
}
ALL = "all"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
# The step from code 15 to 16 turns every unit round.
MSB_STEP = 15
BENCH_OUTPUTS = {"ac": ("ac_code31.raw", "ac_code0.raw"), "codes": ("codes.txt",)}
SAMPLE_COLUMNS = ("group", "bench", "seed", "value")


class StudyError(RuntimeError):
    pass


# NETLISTS

def group_netlist(text, group):
    """Return the block's netlist with mismatch off (mm_ok=0) on every kit device outside the group.

    Group ALL returns the netlist unchanged, with mismatch on every device as in signoff's samples.
    """
    if group == ALL:
        return text
    if group not in GROUPS:
        raise StudyError(f"unknown mismatch group '{group}' (groups: {', '.join(GROUPS)})")
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and any(word in KIT_DEVICES for word in words):
            name = words[0].lower()
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise StudyError(f"netlist line already sets mm_ok: {line.strip()}")
            if name in GROUPS[group]:
                found.add(name)
            else:
                line = f"{line} mm_ok=0"
        lines.append(line)
    missing = sorted(set(GROUPS[group]) - found)
    if missing:
        raise StudyError(f"group {group}: the netlist has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# RUNS

def sample_value(bench, folder):
    """Return the figure of one sample: the full-scale gain in dB (ac) or the MSB step's DNL in LSB (codes)."""
    found = figures(bench, folder)
    if bench == "ac":
        values = [value for name, value in found if name == "gain_max_db"]
        if len(values) != 1:
            raise StudyError(f"{folder}: the ac post gave {len(values)} values of gain_max_db")
        return values[0]
    steps = [value for name, value in found if name == "dnl_lsb"]
    if len(steps) != 31:
        raise StudyError(f"{folder}: the codes post gave {len(steps)} steps, not 31")
    return steps[MSB_STEP]


def run_sample(kit, corner, bench, bench_text, netlist, cload_f, interface, seed, folder):
    deck = bench_deck(kit, corner, bench_text, netlist, cload_f, interface, seed=seed)
    run_deck(kit, deck, folder, "run", outputs=BENCH_OUTPUTS[bench])
    return sample_value(bench, folder)


def study(kit, corner, design, netlist_text, benches, cload_f, runs, samples, groups=None, jobs=None):
    """Run every group's samples and return rows (group, bench, seed, value).

    samples maps each bench (ac, codes) to its count. Seeds run from 1 to the count, as in signoff's runs.
    """
    groups = groups or (ALL,) + tuple(GROUPS)
    runs = Path(runs)
    interface = {"vincm": design.vincm_v, "iref": design.iref_a}
    texts = {bench: (Path(benches) / f"{bench}.sp").read_text() for bench in samples}
    work = []
    for group in groups:
        netlist = runs / group / "vga.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(group_netlist(netlist_text, group))
        for bench, count in samples.items():
            for seed in range(1, count + 1):
                work.append((group, bench, seed, netlist, runs / group / f"{bench}_{seed}"))
    with ThreadPoolExecutor(max_workers=max(1, min(len(work), jobs or cores()))) as pool:
        futures = [(group, bench, seed, pool.submit(run_sample, kit, corner, bench, texts[bench], netlist, cload_f,
                                                    interface, seed, folder))
                   for group, bench, seed, netlist, folder in work]
        return [(group, bench, seed, future.result()) for group, bench, seed, future in futures]


# SHARES

def read_samples(path):
    """Return {(group, bench): [values by seed]} from a samples file written by write_samples."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"samples file {path} not found")
    samples = {}
    with open(path, newline="") as handle:
        rows = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(rows, None)
        if tuple(header or ()) != SAMPLE_COLUMNS:
            raise StudyError(f"{path}: header {header} is not {','.join(SAMPLE_COLUMNS)}")
        for number, row in enumerate(rows, start=2):
            if len(row) != 4:
                raise StudyError(f"{path}: row {number} has {len(row)} fields, not 4")
            group, bench, seed, value = row
            try:
                seed, value = int(seed), float(value)
            except ValueError:
                raise StudyError(f"{path}: row {number} holds no seed and value: {row}") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {number} holds a value out of range: {row}")
            found = samples.setdefault((group, bench), {})
            if seed in found:
                raise StudyError(f"{path}: row {number} repeats seed {seed} of {group} {bench}")
            found[seed] = value
    return {key: [found[seed] for seed in sorted(found)] for key, found in samples.items()}


def write_samples(path, rows, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in comment.splitlines():
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(SAMPLE_COLUMNS)
        for group, bench, seed, value in rows:
            writer.writerow((group, bench, seed, f"{value:.9g}"))


def sigma(values):
    """Return the sample standard deviation (n - 1) of at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StudyError(f"a sigma needs at least two samples, not {values.size}")
    return float(np.std(values, ddof=1))


def measured_shares(samples):
    """Return {(group, bench): sigma} of every group's samples."""
    return {key: sigma(values) for key, values in samples.items()}


def predicted_shares(prediction):
    """Return {(group, bench): sigma} predicted at a corner: the gain spread in dB (ac) and the MSB
    step in LSB (codes), with ALL for the whole block. A group with no term in a figure gets zero."""
    shares = {(ALL, "ac"): prediction["gain_spread_db"], (ALL, "codes"): prediction["dnl_sigma_lsb"]}
    for group in GROUPS:
        shares[(group, "ac")] = prediction["spread_terms_db"].get(group, 0.0)
        shares[(group, "codes")] = prediction["dnl_terms_lsb"].get(group, 0.0)
    return shares


def standard_error(count):
    """Return the relative standard error of a sigma taken from count normal samples."""
    return 1 / math.sqrt(2 * (count - 1))


def share_table(samples, predicted):
    """Return the printed comparison of each group's measured and predicted sigma."""
    lines = [f"{'group':<10}{'bench':<7}{'unit':<6}{'samples':>8}{'measured':>11}{'predicted':>11}{'ratio':>8}"
             f"{'standard error':>16}"]
    for (group, bench), values in samples.items():
        measured = sigma(values)
        ratio = f"{predicted[(group, bench)] / measured:.2f}" if measured > 0 else "-"
        unit = "dB" if bench == "ac" else "LSB"
        lines.append(f"{group:<10}{bench:<7}{unit:<6}{len(values):>8}{measured:>11.3g}{predicted[(group, bench)]:>11.3g}"
                     f"{ratio:>8}{standard_error(len(values)):>16.0%}")
    return "\n".join(lines)
