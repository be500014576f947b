import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import (MeasureError, bandwidth_3db, compression_point, density_at, dnl_lsb, intercept_point, lower,
                      magnitude_at, pulse_arrivals, real_values, settling_residues, tone)
from .spice import SpiceError
from .table_files import open_raw

BENCHES = ("ac", "codes", "noise", "p1db", "iip3", "pulse")
GAIN_AT_HZ = 10e6
NOISE_AT_HZ = 10e6
AC_FILES = {0: "ac_code0.raw", 31: "ac_code31.raw"}
PORT_TRACES = ("v(outp)", "v(outn)", "v(inp)", "v(inn)")
CODES_FILE = "codes.txt"
CODE_COUNT = 32
NOISE_FILE = "noise.raw"
NOISE_OP_FILE = "noise_op.txt"
P1DB_FILE = re.compile(r"p1db_(\d+)\.raw")
P1DB_TONE_HZ = 10e6
P1DB_LEVELS = 3
IIP3_FILES = ("iip3_0.raw", "iip3_1.raw")
IIP3_TONES_HZ = (10e6, 11e6)
IIP3_PRODUCTS_HZ = (9e6, 12e6)
IIP3_WINDOW_S = 1e-6
PULSE_FILE = "pulse.raw"
PULSE_RESIDUES = 2

CODE = re.compile(r"\d+")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class PostError(MeasureError):
    pass


@dataclass(frozen=True)
class CodeResponse:
    code: int
    gain_db: float
    bw_ghz: float


# FILES

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise PostError(f"{path}: not a text file") from None


def read_vectors(path, scale, names):
    """Return the scale (frequency or time) and the named vectors of a raw file."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    try:
        raw = open_raw(path)
        traces = {name.lower(): name for name in raw.get_trace_names()}
    except SpiceError as error:
        raise PostError(str(error)) from None
    except Exception as error:  # spicelib raises bare exceptions on an empty raw file
        raise PostError(f"cannot read raw file {path}: {error}") from None
    if not traces:
        raise PostError(f"{path}: no vectors")
    if next(iter(traces)) != scale:
        raise PostError(f"{path}: the scale is {next(iter(traces))}, not {scale}")
    missing = [name for name in names if name not in traces]
    if missing:
        raise PostError(f"{path}: no trace {', '.join(missing)} (has {', '.join(traces)})")

    try:
        axis = real_values(raw.get_trace(traces[scale]).get_wave(), scale)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return axis, {name: np.asarray(raw.get_trace(traces[name]).get_wave()) for name in names}


def port_voltages(path):
    """Return the time and the differential output and input of a transient bench's raw file."""
    time_s, vectors = read_vectors(path, "time", PORT_TRACES)
    try:
        output = real_values(vectors["v(outp)"] - vectors["v(outn)"], "differential output")
        inputs = real_values(vectors["v(inp)"] - vectors["v(inn)"], "differential input")
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return time_s, output, inputs


def number(text):
    return float(text) if NUMBER.fullmatch(text) else None


# AC

def ac_response(path):
    """Return the frequencies and the differential gain of one ac bench raw file."""
    freq_hz, vectors = read_vectors(path, "frequency", PORT_TRACES)
    with np.errstate(divide="ignore", invalid="ignore"):
        response = (vectors["v(outp)"] - vectors["v(outn)"]) / (vectors["v(inp)"] - vectors["v(inn)"])
    return freq_hz, response


def code_response(code, freq_hz, response):
    """Return the gain at 10 MHz in dB and the -3 dB bandwidth in GHz of one code's response."""
    gain_db = 20 * math.log10(magnitude_at(freq_hz, response, GAIN_AT_HZ))
    return CodeResponse(code, gain_db, bandwidth_3db(freq_hz, response) / 1e9)


def ac_codes(folder):
    """Return the gain and bandwidth of codes 0 and 31 by code, as the ac bench wrote them in folder."""
    responses = {}
    for code, name in AC_FILES.items():
        path = Path(folder) / name
        freq_hz, response = ac_response(path)
        try:
            responses[code] = code_response(code, freq_hz, response)
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from None
    return responses


def ac_figures(responses):
    """Return gain_max_db and bw_ghz, each the lower of the two full-scale codes."""
    first, second = responses
    return [("gain_max_db", lower(first.gain_db, second.gain_db)), ("bw_ghz", lower(first.bw_ghz, second.bw_ghz))]


# CODES

def read_codes(path):
    """Return the supply current in mA and the complex gain of each code of codes.txt, in code order."""
    lines = read_text(path).splitlines()
    if len(lines) != CODE_COUNT:
        raise PostError(f"{path}: {len(lines)} lines, expected one for each of codes 0 to {CODE_COUNT - 1}")

    idd_ma, gains = [], []
    for index, line in enumerate(lines):
        fields = line.split()
        values = [number(field) for field in fields[1:]]
        if len(fields) != 4 or not CODE.fullmatch(fields[0]) or None in values:
            raise PostError(f"{path}: line {index + 1} is not a code and three numbers: {line!r}")
        if int(fields[0]) != index:
            raise PostError(f"{path}: line {index + 1} holds code {fields[0]}, expected code {index}")
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}: line {index + 1} holds a value out of range: {line!r}")
        idd_ma.append(values[0])
        gains.append(complex(values[1], values[2]))
    return idd_ma, gains


def codes_figures(folder):
    path = Path(folder) / CODES_FILE
    idd_ma, gains = read_codes(path)
    try:
        steps = dnl_lsb([gain.real for gain in gains])
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return [("dnl_lsb", float(step)) for step in steps] + [("idd_ma", value) for value in idd_ma]


# NOISE

def read_noise_op(path):
    """Return the supply current in mA of noise_op.txt, one line `idd_ma VALUE`."""
    lines = read_text(path).splitlines()
    fields = lines[0].split() if len(lines) == 1 else []
    value = number(fields[1]) if len(fields) == 2 and fields[0] == "idd_ma" else None
    if value is None or not math.isfinite(value):
        raise PostError(f"{path}: expected exactly one line `idd_ma VALUE`, found {lines!r}")
    return value


def noise_figures(folder):
    path = Path(folder) / NOISE_FILE
    freq_hz, vectors = read_vectors(path, "frequency", ("inoise_spectrum",))
    try:
        vn_in_nv = 1e9 * density_at(freq_hz, vectors["inoise_spectrum"], NOISE_AT_HZ)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return [("vn_in_nv", vn_in_nv), ("idd_ma", read_noise_op(Path(folder) / NOISE_OP_FILE))]


# P1DB

def p1db_levels(folder):
    """Return the p1db_N.raw files of a run folder in the order the deck wrote them."""
    found = {}
    for path in Path(folder).iterdir():
        match = P1DB_FILE.fullmatch(path.name)
        if match:
            found[int(match.group(1))] = path
    if sorted(found) != list(range(len(found))):
        raise PostError(f"{folder}: p1db levels {sorted(found)} are not numbered 0 to {len(found) - 1}")
    if len(found) < P1DB_LEVELS:
        raise PostError(f"{folder}: {len(found)} p1db levels, at least {P1DB_LEVELS} needed")
    return [found[index] for index in range(len(found))]


def p1db_figures(folder):
    inputs, outputs = [], []
    for path in p1db_levels(folder):
        time_s, output, differential_input = port_voltages(path)
        try:
            inputs.append(abs(tone(time_s, differential_input, P1DB_TONE_HZ, 1 / P1DB_TONE_HZ)))
            outputs.append(abs(tone(time_s, output, P1DB_TONE_HZ, 1 / P1DB_TONE_HZ)))
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from None
    try:
        _, output_v = compression_point(inputs, outputs)
    except MeasureError as error:
        raise PostError(f"{folder}: {error}") from None
    return [("op1db_mvppd", 2e3 * output_v)]


# IIP3

def iip3_figures(folder):
    """Return iip3_mvpk, taking each level's input and fundamental as the mean of its two tones."""
    amplitudes, fundamentals, products = [], [], []
    for name in IIP3_FILES:
        path = Path(folder) / name
        time_s, output, differential_input = port_voltages(path)
        try:
            amplitudes.append(np.mean([abs(tone(time_s, differential_input, freq_hz, IIP3_WINDOW_S))
                                       for freq_hz in IIP3_TONES_HZ]))
            fundamentals.append(np.mean([abs(tone(time_s, output, freq_hz, IIP3_WINDOW_S))
                                         for freq_hz in IIP3_TONES_HZ]))
            products.append([abs(tone(time_s, output, freq_hz, IIP3_WINDOW_S)) for freq_hz in IIP3_PRODUCTS_HZ])
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from None
    try:
        return [("iip3_mvpk", 1e3 * intercept_point(amplitudes, fundamentals, products))]
    except MeasureError as error:
        raise PostError(f"{folder}: {error}") from None


# PULSE

def pulse_figures(folder):
    path = Path(folder) / PULSE_FILE
    time_s, output, differential_input = port_voltages(path)
    try:
        residues = settling_residues(time_s, output, pulse_arrivals(time_s, differential_input))
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    if len(residues) < PULSE_RESIDUES:
        raise PostError(f"{path}: {len(residues)} pulses followed by a next one, at least {PULSE_RESIDUES} needed")
    return [("residue_pct", 100 * float(residue)) for residue in residues]


# FIGURES

def figures(bench, folder):
    """Return the (name, value) figures of one bench run folder, in the order they are printed."""
    readers = {
        "ac": lambda folder: ac_figures(ac_codes(folder).values()),
        "codes": codes_figures,
        "noise": noise_figures,
        "p1db": p1db_figures,
        "iip3": iip3_figures,
        "pulse": pulse_figures,
    }
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such folder")
    if bench not in readers:
        raise PostError(f"no bench {bench!r}, expected one of {', '.join(BENCHES)}")
    return readers[bench](folder)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    # argparse exits 2 with a usage block, and signoff expects one error line and exit 1.
    def error(self, message):
        raise PostError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m gemsize.post", description="figures of one bench run, as name = number lines")
    parser.add_argument("bench", help=f"bench whose files are read: {', '.join(BENCHES)}")
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")

    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else list(argv))
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no run folder: give --dir or set SIGNOFF_DIR")
        lines = [f"{name} = {value:.6g}" for name, value in figures(args.bench, folder)]
    except Exception as error:
        kind = "" if isinstance(error, (ValueError, OSError)) else f"{type(error).__name__}: "
        print(" ".join(f"post: error: {kind}{error}".split()), file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
