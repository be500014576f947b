import json
import os
import zipfile

import numpy as np
from spicelib import RawRead

from .spice import SpiceError


class TableError(ValueError):
    pass


# DECK

def save_lines(saves):
    """Return a .save card of the vectors, six to a line."""
    return [(".save " if index == 0 else "+ ") + " ".join(saves[index:index + 6]) for index in range(0, len(saves), 6)]


# RAW FILE

def open_raw(raw_path):
    """Return spicelib's reader of a raw file, every trace read in one pass."""
    try:
        # Traces read one by one each keep a copy of the whole file.
        return RawRead(str(raw_path), traces_to_read="*", verbose=False)
    except Exception as error:  # spicelib raises bare exceptions on a damaged raw file
        raise SpiceError(f"cannot read raw file {raw_path}: {error}") from None


def read_traces(raw_path):
    """Return {vector name: array} of a raw file, with ngspice's v() and i() wrappers dropped."""
    raw = open_raw(raw_path)
    traces = {}
    for name in raw.get_trace_names():
        key = name[2:-1] if name.startswith(("i(@", "v(@")) else name
        traces[key.lower()] = np.array(raw.get_trace(name).get_wave(), dtype=float)
    return traces


# TABLE FILES

def write_files(npz_path, json_path, arrays, meta):
    """Write a table's arrays and metadata under other names and rename them, so that an
    interrupted build leaves no table."""
    partial_npz = npz_path.with_name(npz_path.stem + ".partial.npz")
    partial_json = json_path.with_name(json_path.stem + ".partial.json")
    with open(partial_npz, "wb") as handle:
        np.savez_compressed(handle, **arrays)
    partial_json.write_text(json.dumps(meta, indent=1, sort_keys=True) + "\n")
    os.replace(partial_npz, npz_path)
    os.replace(partial_json, json_path)
    return npz_path


def read_metadata(npz_path, json_path, table_format, corner, device):
    """Return a table's metadata, refusing a missing or garbled file and another format, corner or device."""
    if not npz_path.is_file():
        raise TableError(f"table {corner}/{device} not found at {npz_path} (run gemsize tables)")
    if not json_path.is_file():
        raise TableError(f"table {npz_path} has no metadata file {json_path}")
    try:
        meta = json.loads(json_path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise TableError(f"table metadata {json_path} is garbled: {error}") from None
    if not isinstance(meta, dict) or meta.get("format") != table_format:
        raise TableError(f"table metadata {json_path} is not a {table_format} file")
    if meta.get("corner") != corner:
        raise TableError(f"table {npz_path} is for corner {meta.get('corner')}, not {corner}")
    if meta.get("device") != device:
        raise TableError(f"table {npz_path} is for device {meta.get('device')}, not {device}")
    return meta


def read_arrays(npz_path, axis_names, quantity_names):
    """Return the axes and the quantities of a table archive as float arrays."""
    try:
        with np.load(npz_path, allow_pickle=False) as archive:
            axes = {name: np.array(archive[name], dtype=float) for name in axis_names}
            data = {name: np.array(archive[name], dtype=float) for name in quantity_names}
    except (zipfile.BadZipFile, ValueError, OSError, EOFError, KeyError) as error:
        raise TableError(f"table {npz_path} is garbled or truncated: {error}") from None
    return axes, data


def check_shapes(npz_path, shape, meta, data):
    """Refuse a table whose axes disagree with its metadata or with any of its quantities."""
    if list(shape) != list(meta.get("shape", [])):
        raise TableError(f"table {npz_path}: axes of shape {shape} against {meta.get('shape')} in its metadata")
    for name, values in data.items():
        if values.shape != shape:
            raise TableError(f"table {npz_path}: {name} has shape {values.shape}, the axes {shape}")
