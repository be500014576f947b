import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, bandwidth_3db, density_at, dnl_lsb, lower, magnitude_at, real_values
from .spice import SpiceError
from .tables import open_raw

BENCHES = ("ac", "codes", "noise")
GAIN_AT_HZ = 10e6
NOISE_AT_HZ = 10e6
AC_FILES = {0: "ac_code0.raw", 31: "ac_code31.raw"}
AC_TRACES = ("v(outp)", "v(outn)", "v(inp)", "v(inn)")
CODES_FILE = "codes.txt"
CODE_COUNT = 32
NOISE_FILE = "noise.raw"
NOISE_OP_FILE = "noise_op.txt"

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


def read_sweep(path, names):
    """Return the frequencies and the named vectors of a raw file whose scale is frequency."""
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
    if next(iter(traces)) != "frequency":
        raise PostError(f"{path}: the scale is {next(iter(traces))}, not frequency")
    missing = [name for name in names if name not in traces]
    if missing:
        raise PostError(f"{path}: no trace {', '.join(missing)} (has {', '.join(traces)})")

    try:
        freq_hz = real_values(raw.get_trace(traces["frequency"]).get_wave(), "frequency")
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return freq_hz, {name: np.asarray(raw.get_trace(traces[name]).get_wave()) for name in names}


def number(text):
    return float(text) if NUMBER.fullmatch(text) else None


# AC

def ac_response(path):
    """Return the frequencies and the differential gain of one ac bench raw file."""
    freq_hz, vectors = read_sweep(path, AC_TRACES)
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
    freq_hz, vectors = read_sweep(path, ("inoise_spectrum",))
    try:
        vn_in_nv = 1e9 * density_at(freq_hz, vectors["inoise_spectrum"], NOISE_AT_HZ)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None
    return [("vn_in_nv", vn_in_nv), ("idd_ma", read_noise_op(Path(folder) / NOISE_OP_FILE))]


# FIGURES

def figures(bench, folder):
    """Return the (name, value) figures of one bench run folder, in the order they are printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such folder")
    if bench == "ac":
        return ac_figures(ac_codes(folder).values())
    if bench == "codes":
        return codes_figures(folder)
    if bench == "noise":
        return noise_figures(folder)
    raise PostError(f"no bench {bench!r}, expected one of {', '.join(BENCHES)}")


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
